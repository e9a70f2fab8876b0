`timescale 1ns / 1ps
module case_one (Y, A);
    output Y;
    input A;

    not (Y, A);
endmodule
