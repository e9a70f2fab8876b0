`timescale 1ns / 1ps
module case_cut (Y, A);
    output Y;
    input A;

    not (Y, A);
