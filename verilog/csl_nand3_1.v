// csl_nand3_1, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_nand3_1 (Y, A, B, C, VBP);
    output Y;
    input A, B, C;
    input VBP;

    nand (Y, A, B, C);

    // delays of lib/sg13g2_csl_typ_1p20V_27C.lib at an input slew of 0.3 ns and a load of 0.01 pF
    specify
        (A => Y) = (0.522, 0.326);
        (B => Y) = (0.872, 0.425);
        (C => Y) = (1.145, 0.471);
    endspecify
endmodule
