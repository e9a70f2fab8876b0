`timescale 1ns / 1ps
module case_other (Y, A);
    output Y;
    input A;

    not (Y, A);
endmodule
