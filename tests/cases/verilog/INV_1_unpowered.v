`timescale 1ns / 1ps

module INV_1 (
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
