`timescale 1ns / 1ps

module INV_1 (
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB,
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
