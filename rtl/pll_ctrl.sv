// PLL control logic: registers, start-up sequencer, band search, counter and lock detector.

module pll_ctrl (
    input  logic        clk_ctl,      // 100 MHz from the reference
    input  logic        rst_n,        // chip reset, asynchronous
    input  logic        fb2,          // 100 MHz from the feedback, may be absent

    // vtune monitor
    input  logic        vt_lo,
    input  logic        vt_hi,
    input  logic        va_lo,
    input  logic        va_hi,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // analog controls
    output logic        bias_en,
    output logic        vco_en,
    output logic        div_rst_n,
    output logic        hold,
    output logic [3:0]  band,
    output logic [15:0] mask,
    output logic [1:0]  icp,
    output logic        locked
);

    `include "pll_timing.svh"

    logic       ctl_rst_n;
    logic [3:0] monitor;
    logic       enable, start, manual, auto_relock, test_hold;
    logic [3:0] band_manual;
    logic       cal_done, cal_fail;
    logic [1:0] fail_cause;
    logic [3:0] state;
    logic       abort;
    logic       locked_ctl;
    logic       clock_stopped;
    logic       mask_busy;

    logic       search_go, search_done, search_fail, search_hold, search_busy;
    logic [1:0] search_cause;
    logic [3:0] search_band;
    logic       lock_run, lock_raw, lost;
    logic       lock_active;

    logic       search_count_start, lock_count_start;
    logic [7:0] lock_count_length;
    logic [8:0] count;
    logic       count_done, count_timeout, count_busy;

    // RESET AND SYNCHRONISERS
    pll_reset_sync ctl_reset (.clk(clk_ctl), .arst_n(rst_n), .rst_n(ctl_rst_n));

    pll_sync #(.WIDTH(4)) monitor_sync (
        .clk(clk_ctl), .rst_n(ctl_rst_n),
        .d({vt_lo, vt_hi, va_lo, va_hi}), .q(monitor)
    );

    // START or enable falling sends the search, the counter and the lock detector to idle
    assign abort = start || !enable;

    // REGISTERS
    pll_regs regs (
        .clk(clk_ctl), .rst_n(ctl_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .start, .manual, .auto_relock, .icp, .test_hold, .band_manual, .mask, .mask_busy,
        .locked(locked_ctl), .lost, .cal_done, .cal_fail, .fail_cause, .state, .band, .count
    );

    // SEQUENCER
    pll_seq seq (
        .clk(clk_ctl), .rst_n(ctl_rst_n),
        .enable, .start, .manual, .auto_relock, .test_hold, .band_manual,
        .search_go, .search_done, .search_fail, .search_cause, .search_band, .search_hold,
        .lock_run, .lock_raw, .lost,
        .bias_en, .vco_en, .div_rst_n, .hold, .band,
        .locked(locked_ctl), .cal_done, .cal_fail, .fail_cause, .state, .mask_busy
    );

    // BAND SEARCH
    pll_search search (
        .clk(clk_ctl), .rst_n(ctl_rst_n),
        .go(search_go), .abort, .test_hold, .va_lo(monitor[1]), .va_hi(monitor[0]),
        .vt_lo(monitor[3]), .vt_hi(monitor[2]),
        .count_start(search_count_start), .count, .count_done, .count_timeout, .count_busy,
        .band(search_band), .hold(search_hold), .busy(search_busy),
        .done(search_done), .fail(search_fail), .cause(search_cause)
    );

    // LOCK DETECTOR
    assign lock_active = lock_run && !hold && !abort;

    pll_lockdet lockdet (
        .clk(clk_ctl), .rst_n(ctl_rst_n), .run(lock_active),
        .vt_lo(monitor[3]), .vt_hi(monitor[2]), .clock_stopped,
        .count_start(lock_count_start), .count_length(lock_count_length),
        .count, .count_done, .count_timeout, .count_busy,
        .locked(lock_raw), .lost
    );

    // COUNTER ON FB2
    pll_count counter (
        .clk(clk_ctl), .rst_n(ctl_rst_n),
        .fb2, .fb2_arst_n(rst_n && div_rst_n), .fb2_reset(!div_rst_n), .abort,
        .start(search_count_start || lock_count_start),
        .length(search_busy ? 8'(WIN) : lock_count_length),
        .count, .done(count_done), .timeout(count_timeout), .busy(count_busy)
    );

    // LOCK PIN ON FB2
    pll_watchdog watchdog (
        .clk(clk_ctl), .rst_n(ctl_rst_n), .fb2, .arst_n(rst_n),
        .locked_ctl, .locked, .stopped(clock_stopped)
    );

endmodule
