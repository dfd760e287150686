// csl_inv_2, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_inv_2 (Y, A, VBP);
    output Y;
    input A;
    input VBP;

    not (Y, A);
endmodule
