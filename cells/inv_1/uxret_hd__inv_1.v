`timescale 1ns / 1ps
`celldefine
module uxret_hd__inv_1 (Y, A);
    output Y;
    input A;

    not (Y, A);
endmodule
`endcelldefine
