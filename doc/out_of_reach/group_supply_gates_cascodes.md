# group_supply_gates: the cascodes

Two PMOS cascodes, each with a second bias VBC, were studied as schematics with the extracted
wiring of the earlier cells (study/group/cascode_split.sp and cascode_long.sp; runs of
study/group/run.py on the sources of bc2f110 at tt and ss and -40, 27, 125 and 150 C, run folders
not kept). The mixed group switched its NANDs on input A.

| circuit | group_supply_gates, worst (%) | why it is not the answer |
|---|---|---|
| cascode_split: MC 2.4u/0.15u below MP 14.4u/0.5u, VBC held about 93% to VSS | 5.86 (ss) | misses the row at every ss point, and group_vdd_step at seven of eight points (1.65%) |
| cascode_long: MC 2.4u/0.2u below MP 12u/1u, VBC a PMOS diode below VDD held to VSS | 4.82 (ss, -40 C) | MC is 51 mV out of saturation at ss, 1.08 V, 150 C; the sizing closest to saturating both devices gave 8.91% |

Both cost a second bias pin, about 3.3 uA more in every csl_bias and four to five times the bias
area. Neither was run with the NANDs switched on the input at the foot of the stack, the
pattern that the bench now uses.
