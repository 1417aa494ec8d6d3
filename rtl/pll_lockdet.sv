// Lock and loss-of-lock detection from window counts and the vtune window.

module pll_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       vt_lo,        // synchronised
    input  logic       vt_hi,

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
