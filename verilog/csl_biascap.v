// csl_biascap, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_biascap (VBP);
    inout VBP;
endmodule
