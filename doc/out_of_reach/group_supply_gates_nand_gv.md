# group_supply_gates: lower NAND Gv

As the resized gates, with csl_nand2_1 at Gv 4.0 and csl_nand3_1 at Gv 3.5, so that their stacks
are narrower and their inner nodes lighter. The cells were drawn and extracted from the sources
of bc2f110 with cells/cells.tcl changed, and the bench with the foot-input pattern was run at two
points (local runs, not kept).

| point | group_supply_gates (%) |
|---|---|
| ss, -40 C | 5.67 |
| ss, 27 C | 5.21 |

With the NANDs switched on A the same cells gave 4.79% at ss, -40 C against 4.76% at Gv 4.5 and
4.0, so a lower Gv hardly moves the row and costs NMH of the NAND cells.
