// Counting band search with vtune at vmid, then the accept-window check and its retries.

module pll_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,           // one cycle
    input  logic       abort,        // back to idle at once
    input  logic       test_hold,    // stop after the count, hold stays high
    input  logic       va_lo,        // synchronised
    input  logic       va_hi,
    input  logic       vt_lo,
    input  logic       vt_hi,

    // counter
    output logic       count_start,
    input  logic [8:0] count,
    input  logic       count_done,
    input  logic       count_timeout,
    input  logic       count_busy,

    output logic [3:0] band,
    output logic       hold,
    output logic       busy,
    output logic       done,         // one cycle, band accepted or kept
    output logic       fail,         // one cycle, with cause
    output logic [1:0] cause
);

    `include "pll_timing.svh"

    localparam logic [1:0] CAUSE_NO_TUNING = 2'd1;
    localparam logic [1:0] CAUSE_RANGE_END = 2'd2;
    localparam logic [1:0] CAUSE_TIMEOUT   = 2'd3;

    typedef enum logic [2:0] {IDLE, STEP, COUNT, PLACE, SETTLE, READ, RETURN} state_t;
    state_t     state;
    logic [1:0] trial;            // codes 0 and 15, then two codes of the placed window
    logic       trial_phase;      // counting trials, not yet accepting
    logic [8:0] fast_count;       // count of code 0
    logic [1:0] retries;
    logic       moved_up;         // direction of the last retry
    logic [3:0] last_band;        // neighbour tried before the present band
    logic       last_inside;      // last_band read inside the wide window
    logic [8:0] timer;
    logic       not_slow;
    logic [3:0] placement;        // crossing() of codes 0 and 15, registered

    // from 128 up the band is not slow, so the next code adds capacitance
    assign not_slow = count >= 9'(WIN);

    // WINDOW PLACEMENT
    // A straight line through the counts of codes 0 and 15 gives the code where the count crosses WIN.
    // The two remaining trials search the four codes from one below it, as the last two bits of a
    // binary search would.
    function automatic logic [3:0] crossing(input logic [8:0] fast, input logic [8:0] slow);
        logic [14:0] remainder;
        logic [14:0] divisor;
        logic [3:0]  code;
        if (fast <= 9'(WIN))
            return 4'd0;
        if (slow >= 9'(WIN))
            return 4'd15;

        // 15 (fast - WIN) / (fast - slow) rounded, below 15.5 because slow < WIN < fast
        remainder = 15'(30 * (fast - 9'(WIN)) + (fast - slow));
        divisor   = 15'(2 * (fast - slow));
        code      = '0;
        for (int i = 3; i >= 0; i--)
            if (remainder >= divisor << i) begin
                remainder = remainder - (divisor << i);
                code[i]   = 1'b1;
            end
        return code;
    endfunction

    function automatic logic [3:0] window_base(input logic [3:0] code);
        if (code == 4'd0)
            return 4'd0;
        if (code > 4'd12)
            return 4'd12;
        return code - 4'd1;
    endfunction

    // a dead tank leaves a free-running divider that no band moves
    function automatic logic apart(input logic [8:0] fast, input logic [8:0] slow);
        return {1'b0, fast} >= {1'b0, slow} + 10'(DEAD_DIFF);
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            trial       <= '0;
            trial_phase <= 1'b0;
            fast_count  <= '0;
            retries     <= '0;
            moved_up    <= 1'b0;
            last_band   <= '0;
            last_inside <= 1'b0;
            timer       <= '0;
            placement   <= '0;
            band        <= '0;
            hold        <= 1'b1;
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            cause       <= '0;
        end else if (abort) begin
            state       <= IDLE;
            hold        <= 1'b1;
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;

            case (state)
                IDLE:
                    if (go) begin
                        trial       <= '0;
                        band        <= 4'd0;
                        hold        <= 1'b1;
                        trial_phase <= 1'b1;
                        retries     <= '0;
                        cause       <= '0;
                        timer       <= 9'(T_STEP);
                        state       <= STEP;
                    end

                // TRIAL COUNTS, VTUNE AT VMID
                STEP:
                    if (timer != '0) begin
                        timer <= timer - 9'd1;
                    end else if (trial_phase) begin
                        count_start <= !count_busy;
                        if (!count_busy)
                            state <= COUNT;
                    end else begin
                        hold  <= test_hold;
                        timer <= 9'(T_SETTLE);
                        done  <= test_hold;
                        if (test_hold)
                            state <= IDLE;
                        else
                            state <= SETTLE;
                    end

                COUNT:
                    if (count_timeout) begin
                        cause <= CAUSE_TIMEOUT;
                        fail  <= 1'b1;
                        state <= IDLE;
                    end else if (count_done) begin
                        trial <= trial + 2'd1;
                        timer <= 9'(T_STEP);
                        state <= STEP;
                        case (trial)
                            2'd0: begin
                                fast_count <= count;
                                band       <= 4'd15;
                            end
                            2'd1:
                                if (!apart(fast_count, count)) begin
                                    cause <= CAUSE_NO_TUNING;
                                    fail  <= 1'b1;
                                    state <= IDLE;
                                end else begin
                                    placement <= crossing(fast_count, count);
                                    state     <= PLACE;
                                end
                            2'd2:
                                band <= not_slow ? band + 4'd1 : band - 4'd1;
                            default: begin
                                band        <= not_slow ? band : band - 4'd1;
                                trial_phase <= 1'b0;
                            end
                        endcase
                    end

                // The division has a cycle of its own, for setup at the slow corner. The cycle is taken
                // from the T_STEP wait, so every count keeps its time.
                PLACE: begin
                    band  <= window_base(placement) + 4'd2;
                    timer <= timer - 9'd1;
                    state <= STEP;
                end

                // LOOP CLOSED, ACCEPT WINDOW
                SETTLE:
                    if (timer != '0)
                        timer <= timer - 9'd1;
                    else
                        state <= READ;

                READ:
                    if (!va_lo && !va_hi) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (retries != '0 && (va_hi == moved_up)) begin
                        // Neighbours on opposite sides: go back to the one tried first, unless it
                        // railed outside the wide window and this one did not.
                        if (last_inside || vt_lo || vt_hi) begin
                            hold  <= 1'b1;
                            band  <= last_band;
                            timer <= 9'(T_STEP);
                            state <= RETURN;
                        end else begin
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end else if (retries == 2'(RETRY_MAX)) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if ((va_lo && band == 4'd15) || (va_hi && band == 4'd0)) begin
                        cause <= CAUSE_RANGE_END;
                        fail  <= 1'b1;
                        hold  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        // vtune high means the band is too slow: step to less capacitance
                        retries     <= retries + 2'd1;
                        moved_up    <= va_lo;
                        last_band   <= band;
                        last_inside <= !vt_lo && !vt_hi;
                        band        <= va_lo ? band + 4'd1 : band - 4'd1;
                        hold        <= 1'b1;
                        timer       <= 9'(T_STEP);
                        state       <= STEP;
                    end

                RETURN:
                    if (timer != '0) begin
                        timer <= timer - 9'd1;
                    end else begin
                        hold  <= 1'b0;
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                default:
                    state <= IDLE;
            endcase
        end

    assign busy = state != IDLE;

endmodule
