// APB3 register block on clk_ctl: control, status, band, mask, count and ID.

module pll_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control
    output logic        enable,
    output logic        start,        // one cycle
    output logic        manual,
    output logic        auto_relock,
    output logic [1:0]  icp,
    output logic        test_hold,
    output logic [3:0]  band_manual,
    output logic [15:0] mask,
    input  logic        mask_busy,    // from bias to the end of the search

    // status
    input  logic        locked,
    input  logic        lost,         // one cycle
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [1:0]  fail_cause,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [8:0]  count
);

    `include "pll_timing.svh"

    localparam logic [7:0]  ADDR_CTRL   = 8'h00;
    localparam logic [7:0]  ADDR_STATUS = 8'h04;
    localparam logic [7:0]  ADDR_BAND   = 8'h08;
    localparam logic [7:0]  ADDR_MASK   = 8'h0c;
    localparam logic [7:0]  ADDR_COUNT  = 8'h10;
    localparam logic [7:0]  ADDR_ID     = 8'h14;
    localparam logic [31:0] ID          = 32'h6417_0001;

    logic loss_sticky;
    logic mask_error;
    logic access;
    logic mask_ok;
    logic mask_taken;
    logic known;
    logic read_only;

    function automatic logic [4:0] ones(input logic [15:0] value);
        logic [4:0] total;
        total = '0;
        for (int k = 0; k < 16; k++)
            total = total + 5'(value[k]);
        return total;
    endfunction

    assign access    = psel && penable;
    assign mask_ok   = ones(pwdata[15:0]) == 5'(K_SEL);
    assign known     = paddr == ADDR_CTRL || paddr == ADDR_STATUS || paddr == ADDR_BAND ||
                       paddr == ADDR_MASK || paddr == ADDR_COUNT || paddr == ADDR_ID;
    assign read_only = paddr == ADDR_COUNT || paddr == ADDR_ID;
    assign pready    = 1'b1;
    assign pslverr   = access && (!known || (pwrite && (read_only || (paddr == ADDR_MASK && !mask_taken))));

    // Production test swaps masks with hold high, so the test bit lets a write through in any state.
    assign mask_taken = mask_ok && (!mask_busy || test_hold);

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable      <= 1'b0;
            start       <= 1'b0;
            manual      <= 1'b0;
            auto_relock <= 1'b0;
            icp         <= 2'd1;
            test_hold   <= 1'b0;
            band_manual <= '0;
            mask        <= MASK_RESET;
            loss_sticky <= 1'b0;
            mask_error  <= 1'b0;
        end else begin
            start <= 1'b0;
            if (lost)
                loss_sticky <= 1'b1;

            if (access && pwrite)
                case (paddr)
                    ADDR_CTRL: begin
                        enable      <= pwdata[0];
                        start       <= pwdata[1] && pwdata[0];
                        manual      <= pwdata[2];
                        auto_relock <= pwdata[3];
                        icp         <= pwdata[5:4];
                        test_hold   <= pwdata[6];
                    end
                    ADDR_STATUS: begin
                        if (pwdata[1] && !lost)
                            loss_sticky <= 1'b0;
                        if (pwdata[12])
                            mask_error <= 1'b0;
                    end
                    ADDR_BAND:
                        band_manual <= pwdata[3:0];
                    ADDR_MASK:
                        if (mask_taken)
                            mask <= pwdata[15:0];
                        else
                            mask_error <= 1'b1;
                    default: ;
                endcase
        end

    // READS
    always_comb begin
        prdata = '0;
        if (psel && !pwrite)
            case (paddr)
                ADDR_CTRL:   prdata = {25'd0, test_hold, icp, auto_relock, manual, 1'b0, enable};
                ADDR_STATUS: prdata = {19'd0, mask_error, state, 2'd0, fail_cause, cal_fail, cal_done,
                                       loss_sticky, locked};
                ADDR_BAND:   prdata = {28'd0, band};
                ADDR_MASK:   prdata = {16'd0, mask};
                ADDR_COUNT:  prdata = {23'd0, count};
                ADDR_ID:     prdata = ID;
                default:     prdata = '0;
            endcase
    end

endmodule
