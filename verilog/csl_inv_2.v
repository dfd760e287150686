// csl_inv_2, written by gen/build.tcl
`timescale 1ns / 1ps
module csl_inv_2 (Y, A, VBP);
    output Y;
    input A;
    input VBP;

    not (Y, A);

    // delays of lib/sg13g2_csl_typ_1p20V_27C.lib at an input slew of 0.3 ns and a load of 0.01 pF
    specify
        (A => Y) = (0.222, 0.236);
    endspecify
endmodule
