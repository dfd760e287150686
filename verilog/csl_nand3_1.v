// csl_nand3_1, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_nand3_1 (Y, A, B, C, VBP);
    output Y;
    input A, B, C;
    input VBP;

    nand (Y, A, B, C);
endmodule
