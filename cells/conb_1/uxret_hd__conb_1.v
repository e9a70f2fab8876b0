`timescale 1ns / 1ps
`celldefine
module uxret_hd__conb_1 (HI, LO);
    output HI;
    output LO;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
