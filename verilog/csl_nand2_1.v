// csl_nand2_1, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_nand2_1 (Y, A, B, VBP);
    output Y;
    input A, B;
    input VBP;

    nand (Y, A, B);
endmodule
