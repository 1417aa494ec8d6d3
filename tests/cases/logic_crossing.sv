// Band search's window placement and dead-tank test for every pair of counts of codes 0 and 15.

module logic_crossing;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [8:0] count = '0;
    logic       count_start, busy, done, fail, hold;
    logic [3:0] band;
    logic [1:0] cause;

    pll_search search (
        .clk, .rst_n, .go(1'b0), .abort(1'b0), .test_hold(1'b0),
        .va_lo(1'b0), .va_hi(1'b0), .vt_lo(1'b0), .vt_hi(1'b0),
        .count_start, .count, .count_done(1'b0), .count_timeout(1'b0), .count_busy(1'b0),
        .band, .hold, .busy, .done, .fail, .cause
    );

    initial begin
        for (int fast = 96; fast <= 168; fast++)
            for (int slow = 96; slow <= 168; slow++)
                $display("%0d %0d %0d %0d", fast, slow, search.crossing(9'(fast), 9'(slow)),
                         search.apart(9'(fast), 9'(slow)));
        $display("%0d %0d %0d %0d", 511, 0, search.crossing(9'd511, 9'd0), search.apart(9'd511, 9'd0));
        $display("%0d %0d %0d %0d", 0, 511, search.crossing(9'd0, 9'd511), search.apart(9'd0, 9'd511));
        $finish;
    end

endmodule
