// Window counter of fb2 edges, with its request and acknowledge across from clk_ctl.

module pll_count (
    input  logic       clk,          // clk_ctl
    input  logic       rst_n,        // clk_ctl domain, released synchronously
    input  logic       fb2,
    input  logic       fb2_arst_n,   // counter domain, asserted asynchronously
    input  logic       fb2_reset,    // clk_ctl domain, high while the counter domain is held in reset
    input  logic       abort,
    input  logic       start,
    input  logic [7:0] length,       // window, clk_ctl cycles
    output logic [8:0] count,
    output logic       done,         // one cycle, count valid
    output logic       timeout,      // one cycle, fb2 absent, stopped or reset
    output logic       busy
);

    `include "pll_timing.svh"

    // FB2 DOMAIN
    logic       fb2_rst_n;
    logic       req;
    logic       req_meta, req_sync, req_last;
    logic [8:0] edges;

    pll_reset_sync fb2_reset_bridge (.clk(fb2), .arst_n(fb2_arst_n), .rst_n(fb2_rst_n));

    // The count is frozen one fb2 edge before req_last falls, and clk_ctl reads it only after
    // req_last has crossed back, so the bus is stable when sampled.
    always_ff @(posedge fb2 or negedge fb2_rst_n)
        if (!fb2_rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            req_last <= 1'b0;
            edges    <= '0;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
            req_last <= req_sync;
            if (req_sync && !req_last)
                edges <= 9'd1;
            else if (req_sync && edges != '1)
                edges <= edges + 9'd1;
        end

    // CLK_CTL DOMAIN
    logic ack;
    logic cut;

    pll_sync ack_sync (.clk(clk), .rst_n(rst_n), .d(req_last), .q(ack));

    typedef enum logic [1:0] {IDLE, CLEAR, WINDOW, DRAIN} phase_t;
    phase_t     phase;
    logic [7:0] timer;
    logic       ack_seen;

    // A reset of the counter domain during a window leaves a partial or zero count behind it, so the
    // window ends as a timeout.
    assign cut = abort || fb2_reset;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase    <= IDLE;
            req      <= 1'b0;
            timer    <= '0;
            ack_seen <= 1'b0;
            count    <= '0;
            done     <= 1'b0;
            timeout  <= 1'b0;
        end else begin
            done    <= 1'b0;
            timeout <= 1'b0;
            if (cut) begin
                req     <= 1'b0;
                timeout <= phase != IDLE;
                phase   <= IDLE;
            end else
                case (phase)
                    IDLE:
                        if (start) begin
                            ack_seen <= 1'b0;
                            if (ack) begin
                                timer <= 8'(T_ACK);
                                phase <= CLEAR;
                            end else begin
                                req   <= 1'b1;
                                timer <= length - 8'd1;
                                phase <= WINDOW;
                            end
                        end

                    // the last handshake has not drained, as after a cut window
                    CLEAR:
                        if (!ack) begin
                            req   <= 1'b1;
                            timer <= length - 8'd1;
                            phase <= WINDOW;
                        end else if (timer == '0) begin
                            timeout <= 1'b1;
                            phase   <= IDLE;
                        end else begin
                            timer <= timer - 8'd1;
                        end

                    WINDOW: begin
                        if (ack)
                            ack_seen <= 1'b1;
                        if (timer == '0) begin
                            req   <= 1'b0;
                            timer <= 8'(T_ACK);
                            phase <= DRAIN;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end

                    DRAIN:
                        // no acknowledge within the window means no fb2 at all
                        if (!(ack_seen || ack) || timer == '0) begin
                            timeout <= 1'b1;
                            phase   <= IDLE;
                        end else if (!ack) begin
                            count <= edges;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            timer <= timer - 8'd1;
                        end

                    default:
                        phase <= IDLE;
                endcase
        end

    assign busy = phase != IDLE;

endmodule
