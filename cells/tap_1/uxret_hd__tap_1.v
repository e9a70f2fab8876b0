`timescale 1ns / 1ps
`celldefine
module uxret_hd__tap_1 ();
endmodule
`endcelldefine
