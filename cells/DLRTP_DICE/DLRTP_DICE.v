`timescale 1ns / 1ps

module DLRTP_DICE (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  D,
    input  GATE,
    input  RESET_B,
    output Q
);
`ifdef USE_POWER_PINS
    wire powered = VPWR === 1'b1 && VGND === 1'b0;
`else
    wire powered = 1'b1;
`endif

    reg state;

    always @* begin
        if (!RESET_B)
            state = 1'b0;
        else if (GATE)
            state = D;
    end

    assign Q = powered ? state : 1'bx;
endmodule
