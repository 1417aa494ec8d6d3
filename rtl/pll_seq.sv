// Start-up sequencer: bias, oscillator, dividers, band search, lock and relock.

module pll_seq (
    input  logic       clk,
    input  logic       rst_n,

    // control
    input  logic       enable,
    input  logic       start,
    input  logic       manual,
    input  logic       auto_relock,
    input  logic       test_hold,
    input  logic [3:0] band_manual,

    // search and lock detector
    output logic       search_go,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [1:0] search_cause,
    input  logic [3:0] search_band,
    input  logic       search_hold,
    output logic       lock_run,
    input  logic       lock_raw,
    input  logic       lost,

    // analog
    output logic       bias_en,
    output logic       vco_en,
    output logic       div_rst_n,
    output logic       hold,
    output logic [3:0] band,

    // status
    output logic       locked,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [1:0] fail_cause,
    output logic [3:0] state,
    output logic       mask_busy     // from bias to the end of the search
);

    `include "pll_timing.svh"

    localparam logic [1:0] CAUSE_TIMEOUT = 2'd3;

    typedef enum logic [3:0] {
        OFF      = 4'd0,
        BIAS     = 4'd1,
        VCO      = 4'd2,
        DIVIDERS = 4'd3,
        SEARCH   = 4'd4,
        MANUAL   = 4'd5,
        ACQUIRE  = 4'd6,
        LOCKED   = 4'd7,
        FAILED   = 4'd8
    } state_t;

    state_t      now;
    logic [9:0]  timer;
    logic [3:0]  band_kept;
    logic        searching;

    assign state     = now;
    assign searching = now == SEARCH;
    assign lock_run  = now == ACQUIRE || now == LOCKED;
    assign mask_busy = now == BIAS || now == VCO || now == DIVIDERS || now == SEARCH || now == MANUAL;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            now        <= OFF;
            timer      <= '0;
            band_kept  <= '0;
            bias_en    <= 1'b0;
            vco_en     <= 1'b0;
            div_rst_n  <= 1'b0;
            hold       <= 1'b1;
            band       <= '0;
            locked     <= 1'b0;
            search_go  <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            fail_cause <= '0;
        end else begin
            search_go <= 1'b0;

            // OUTPUT FLOPS
            // The search takes its first code one cycle after search_go, so until then the band in
            // use stays. An open loop can count right, so the flag never rises while hold is high.
            band   <= searching && !search_go ? search_band : band_kept;
            hold   <= searching && !search_go ? search_hold : !(lock_run && !test_hold);
            locked <= now == LOCKED && lock_raw && !lost && !test_hold;

            if (!enable) begin
                now       <= OFF;
                bias_en   <= 1'b0;
                vco_en    <= 1'b0;
                div_rst_n <= 1'b0;
                locked    <= 1'b0;
            end else if (start) begin
                now        <= BIAS;
                timer      <= 10'(T_BIAS);
                bias_en    <= 1'b1;
                vco_en     <= 1'b0;
                div_rst_n  <= 1'b0;
                locked     <= 1'b0;
                cal_done   <= 1'b0;
                cal_fail   <= 1'b0;
                fail_cause <= '0;
            end else begin
                if (timer != '0)
                    timer <= timer - 10'd1;

                case (now)
                    // START-UP
                    BIAS:
                        if (timer == '0) begin
                            vco_en <= 1'b1;
                            timer  <= 10'(T_VCO);
                            now    <= VCO;
                        end

                    VCO:
                        if (timer == '0) begin
                            div_rst_n <= 1'b1;
                            timer     <= 10'(T_DIV);
                            now       <= DIVIDERS;
                        end

                    DIVIDERS:
                        if (timer == '0) begin
                            if (manual) begin
                                band_kept <= band_manual;
                                timer     <= 10'(T_STEP);
                                now       <= MANUAL;
                            end else begin
                                search_go <= 1'b1;
                                now       <= SEARCH;
                            end
                        end

                    // SEARCH OR MANUAL BAND
                    SEARCH:
                        if (search_fail) begin
                            band_kept  <= search_band;
                            cal_done   <= 1'b0;
                            cal_fail   <= 1'b1;
                            fail_cause <= search_cause;
                            now        <= FAILED;
                        end else if (search_done) begin
                            band_kept <= search_band;
                            cal_done  <= 1'b1;
                            timer     <= 10'(T_LOCK_WAIT);
                            now       <= ACQUIRE;
                        end

                    MANUAL:
                        if (timer == '0) begin
                            timer <= 10'(T_LOCK_WAIT);
                            now   <= ACQUIRE;
                        end

                    // LOCK
                    ACQUIRE:
                        if (lock_raw) begin
                            now <= LOCKED;
                        end else if (timer == '0 && !test_hold) begin
                            cal_done   <= 1'b0;
                            cal_fail   <= 1'b1;
                            fail_cause <= CAUSE_TIMEOUT;
                            now        <= FAILED;
                        end

                    // The detector drops lock without a loss when it is held in reset by the test bit.
                    LOCKED:
                        if (lost && auto_relock && !manual) begin
                            cal_done  <= 1'b0;
                            search_go <= 1'b1;
                            now       <= SEARCH;
                        end else if (lost || !lock_raw) begin
                            timer <= 10'(T_LOCK_WAIT);
                            now   <= ACQUIRE;
                        end

                    default: ;
                endcase
            end
        end

endmodule
