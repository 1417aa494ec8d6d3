// Lock and loss-of-lock detection from window counts and the vtune window.

module pll_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       vt_lo,        // synchronised
    input  logic       vt_hi,
    input  logic       clock_stopped, // synchronised from the watchdog

    // counter
    output logic       count_start,
    output logic [7:0] count_length,
    input  logic [8:0] count,
    input  logic       count_done,
    input  logic       count_timeout,
    input  logic       count_busy,

    output logic       locked,
    output logic       lost          // one cycle
);

    `include "pll_timing.svh"

    logic [2:0] good_windows;
    logic [4:0] sample_timer;
    logic [1:0] outside_run;
    logic       waiting;
    logic       in_window;
    logic       count_good;

    assign in_window    = !vt_lo && !vt_hi;
    assign count_length = locked ? 8'(WIN_TRACK) : 8'(WIN_LOCK);
    assign count_good   = locked
        ? (count < 9'(WIN_TRACK + TRACK_TOL) && count > 9'(WIN_TRACK - TRACK_TOL))
        : (count <= 9'(WIN_LOCK + LOCK_TOL) && count >= 9'(WIN_LOCK - LOCK_TOL));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            good_windows <= '0;
            sample_timer <= '0;
            outside_run  <= '0;
            waiting      <= 1'b0;
            count_start  <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
        end else if (!run) begin
            good_windows <= '0;
            sample_timer <= '0;
            outside_run  <= '0;
            waiting      <= 1'b0;
            count_start  <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
        end else begin
            count_start <= 1'b0;
            lost        <= 1'b0;

            // WINDOW COUNTS
            if (!waiting && !count_busy) begin
                count_start <= 1'b1;
                waiting     <= 1'b1;
            end else if (count_timeout || count_done) begin
                waiting <= 1'b0;
                if (locked && (count_timeout || !count_good)) begin
                    locked       <= 1'b0;
                    lost         <= 1'b1;
                    good_windows <= '0;
                end else if (!locked) begin
                    if (count_done && count_good && in_window)
                        good_windows <= good_windows + 3'd1;
                    else
                        good_windows <= '0;
                    if (count_done && count_good && in_window && good_windows == 3'(LOCK_RUN - 1))
                        locked <= 1'b1;
                end
            end

            // CLK_CTL STOPPED WHILE LOCKED
            if (locked && clock_stopped) begin
                locked       <= 1'b0;
                lost         <= 1'b1;
                good_windows <= '0;
            end

            // VTUNE WINDOW SAMPLES
            if (sample_timer == 5'(T_SAMPLE - 1)) begin
                sample_timer <= '0;
                if (in_window) begin
                    outside_run <= '0;
                end else begin
                    outside_run <= outside_run == 2'(VT_RUN) ? outside_run : outside_run + 2'd1;
                    if (locked && outside_run == 2'(VT_RUN - 1)) begin
                        locked       <= 1'b0;
                        lost         <= 1'b1;
                        good_windows <= '0;
                    end
                end
            end else begin
                sample_timer <= sample_timer + 5'd1;
            end
        end

endmodule

// Watchdog in the fb2 domain that drives the lock pin and clears it when clk_ctl stops.

module pll_watchdog (
    input  logic clk,            // clk_ctl
    input  logic rst_n,          // clk_ctl domain
    input  logic fb2,
    input  logic arst_n,         // chip reset, asynchronous
    input  logic locked_ctl,     // lock flag in the clk_ctl domain
    output logic locked,         // pin
    output logic stopped         // clk_ctl domain, clk_ctl was seen stopped while locked
);

    `include "pll_timing.svh"

    // HEARTBEAT ON CLK_CTL
    logic [7:0] beat_timer;
    logic       heartbeat;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            beat_timer <= '0;
            heartbeat  <= 1'b0;
        end else if (beat_timer == 8'(BEAT - 1)) begin
            beat_timer <= '0;
            heartbeat  <= !heartbeat;
        end else begin
            beat_timer <= beat_timer + 8'd1;
        end

    // WATCHDOG ON FB2
    logic       clear_n;
    logic       armed_meta, armed;
    logic       beat_meta, beat_sync, beat_last;
    logic [7:0] quiet;           // fb2 cycles since the last heartbeat edge
    logic       expired;

    // Every flop here clears as soon as the clk_ctl flag falls, so the pin falls without an fb2 edge.
    assign clear_n = arst_n && locked_ctl;

    always_ff @(posedge fb2 or negedge clear_n)
        if (!clear_n) begin
            armed_meta <= 1'b0;
            armed      <= 1'b0;
            beat_meta  <= 1'b0;
            beat_sync  <= 1'b0;
            beat_last  <= 1'b0;
            quiet      <= '0;
            expired    <= 1'b0;
            locked     <= 1'b0;
        end else begin
            armed_meta <= 1'b1;
            armed      <= armed_meta;
            beat_meta  <= heartbeat;
            beat_sync  <= beat_meta;
            beat_last  <= beat_sync;
            if (armed) begin
                if (beat_sync != beat_last)
                    quiet <= '0;
                else if (quiet != 8'(T_WATCHDOG))
                    quiet <= quiet + 8'd1;
                if (quiet == 8'(T_WATCHDOG))
                    expired <= 1'b1;
                locked <= !expired;
            end
        end

    pll_sync stopped_sync (.clk(clk), .rst_n(rst_n), .d(expired), .q(stopped));

endmodule
