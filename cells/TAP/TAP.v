`timescale 1ns / 1ps

module TAP (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB
`endif
);
endmodule
