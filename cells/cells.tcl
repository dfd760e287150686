# library sizing, um and A; every source is a whole number of unit fingers.
# The mirror output is 1.5% wider than its diode to centre the systematic error
# of the PMOS mirror, whose sources see 0.4 V to 1.2 V across the corners. The VBP
# capacitor is sized for the kick of 16 switching units at ss, not for area.
# MD and ML are sized through Table I with the fit of the design corner.
set sizing {
    unit_source {w 1.2 l 1.0 current 5e-6}
    diode {l 0.5}
    logic {l 0.5}
    design {corner tt temp 27}
    voh 0.60
    iref 10e-6
    bias_mirror {w 0.66 w_out 0.67 l 2.5 nf 3}
    bias_cap {w 1.2 l 1.0 nf 19}
}

# name, generator, parameters.
# VOH 0.60 V at tt, 27 C and Gv = 6 hold the margins at the worst corner: NMH is least at
# -40 C, where Vt is highest, and a higher VOH would push the supply step at ss past 4%.
set cells {
    csl_inv_1 {inv {current 10e-6 gv 5.9 voh 0.60}}
    csl_inv_2 {inv {current 20e-6 gv 5.9 voh 0.60}}
    csl_inv_4 {inv {current 40e-6 gv 5.9 voh 0.60}}
    csl_nand2_1 {nand2 {current 10e-6 gv 5.9 voh 0.60}}
    csl_nand3_1 {nand3 {current 10e-6 gv 5.9 voh 0.60}}
    csl_nor2_1 {nor2 {current 10e-6 gv 5.9 voh 0.60}}
    csl_bias {bias {}}
    csl_biascap {cap {sites 64 fingers 6}}
}
