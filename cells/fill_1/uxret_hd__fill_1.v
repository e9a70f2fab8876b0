`timescale 1ns / 1ps
`celldefine
module uxret_hd__fill_1 ();
endmodule
`endcelldefine
