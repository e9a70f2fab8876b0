`timescale 1ns / 1ps
`celldefine
module uxret_hd__maj3_1 (Y, A, B, C);
    output Y;
    input A;
    input B;
    input C;

    assign Y = (A & B) | (C & (A | B));
endmodule
`endcelldefine
