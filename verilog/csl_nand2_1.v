// csl_nand2_1, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_nand2_1 (Y, A, B, VBP);
    output Y;
    input A, B;
    input VBP;

    nand (Y, A, B);

    // delays of lib/sg13g2_csl_typ_1p20V_27C.lib at an input slew of 0.3 ns and a load of 0.01 pF
    specify
        (A => Y) = (0.447, 0.308);
        (B => Y) = (0.688, 0.354);
    endspecify
endmodule
