module case_two (Y, A);
    output Y;
    input A;
    assign Y = A;
endmodule
module case_spare (Y);
    output Y;
    assign Y = 1'b0;
endmodule
