`timescale 1ns / 1ps

module INV_1 (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
`endif
    input  A,
    output Y
);
`ifdef USE_POWER_PINS
    wire powered = VPWR === 1'b1 && VGND === 1'b0;
`else
    wire powered = 1'b1;
`endif

    assign Y = powered ? ~A : 1'bx;
endmodule
