`timescale 1ns / 1ps

module FILL_1 ();
endmodule
