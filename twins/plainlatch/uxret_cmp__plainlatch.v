`timescale 1ns / 1ps
`celldefine
module uxret_cmp__plainlatch (Q, Q_N, D, D_N, GATE);
    output Q;
    output Q_N;
    input D;
    input D_N;
    input GATE;

    reg state;

    // D_N is the complement of D whenever the latch is written
    always @(GATE or D)
        if (GATE)
            state = D;

    assign Q = state;
    assign Q_N = !state;
endmodule
`endcelldefine
