// csl_bias, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_bias (VBP, VBN);
    output VBP;
    input VBN;
endmodule
