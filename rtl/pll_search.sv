// Counting band search with vtune at vmid, then the accept-window check and its retries.

module pll_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,           // one cycle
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

    typedef enum logic [2:0] {IDLE, STEP, COUNT, SETTLE, READ, RETURN} state_t;
    state_t     state;
    logic [1:0] bit_index;
    logic       trial_phase;      // counting trials, not yet accepting
    logic [8:0] first_count;
    logic [1:0] trials;
    logic [1:0] retries;
    logic       moved_up;         // direction of the last retry
    logic [3:0] last_band;        // neighbour tried before the present band
    logic       last_inside;      // last_band read inside the wide window
    logic [8:0] timer;
    logic [3:0] kept;

    // from 128 up the band is not slow, so the bit stays and adds capacitance
    assign kept = count >= 9'(WIN) ? band : band & ~(4'b0001 << bit_index);

    function automatic logic [8:0] distance(input logic [8:0] a, input logic [8:0] b);
        return a > b ? a - b : b - a;
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            bit_index   <= 2'd3;
            trial_phase <= 1'b0;
            first_count <= '0;
            trials      <= '0;
            retries     <= '0;
            moved_up    <= 1'b0;
            last_band   <= '0;
            last_inside <= 1'b0;
            timer       <= '0;
            band        <= '0;
            hold        <= 1'b1;
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            cause       <= '0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;

            case (state)
                IDLE:
                    if (go) begin
                        bit_index   <= 2'd3;
                        band        <= 4'b1000;
                        hold        <= 1'b1;
                        trial_phase <= 1'b1;
                        trials      <= '0;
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
                        trials <= trials + 2'd1;
                        if (trials == 2'd0)
                            first_count <= count;

                        // a dead tank leaves a free-running divider that no band moves
                        if (trials == 2'd1 && distance(count, first_count) < 9'(DEAD_DIFF)) begin
                            cause <= CAUSE_NO_TUNING;
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            if (bit_index == 2'd0) begin
                                band        <= kept;
                                trial_phase <= 1'b0;
                            end else begin
                                band      <= kept | (4'b0001 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                            end
                            timer <= 9'(T_STEP);
                            state <= STEP;
                        end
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
