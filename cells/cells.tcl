# library sizing, um and A; every source is a whole number of unit fingers.
# The mirror output is 1.5% wider than its diode to centre the systematic error
# of the PMOS mirror, whose sources see 0.4 V to 1.2 V across the corners. The VBP
# capacitor is sized for the kick of 16 switching units at ss, not for area.
set sizing {
    unit_source {w 1.2 l 1.0 current 5e-6}
    diode {w 0.36 l 0.5 current 10e-6}
    logic {l 0.5}
    iref 10e-6
    bias_mirror {w 0.66 w_out 0.67 l 2.5 nf 3}
    bias_cap {w 1.2 l 1.0 nf 19}
}

# name, generator, parameters
set cells {
    csl_inv_1 {inv {current 10e-6 gv 5}}
    csl_bias {bias {}}
}
