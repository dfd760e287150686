// csl_nor2_1, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_nor2_1 (Y, A, B, VBP);
    output Y;
    input A, B;
    input VBP;

    nor (Y, A, B);

    // delays of lib/sg13g2_csl_typ_1p20V_27C.lib at an input slew of 0.3 ns and a load of 0.01 pF
    specify
        (A => Y) = (0.428, 0.285);
        (B => Y) = (0.428, 0.285);
    endspecify
endmodule
