# sg13g2_csl datasheet

## Cells

| cell | function | width | area | kit reference |
|---|---|---|---|---|
| csl_inv_1 | Y = !A, I0 = 10 uA | 10 sites (4.80 um) | 18.14 um2 | sg13g2_inv_1, 3 sites, 5.44 um2 |
| csl_bias | IREF into VBN, VBP out | 63 sites (30.24 um) | 114.31 um2 | none |

Every cell is 3.78 um high, on the kit's CoreSite, with VDD and VSS rails on Metal1 and the kit's
tap strips under both rails, so no tap cell is needed. csl_inv_1 is 3.3 times the area of
sg13g2_inv_1. One csl_bias serves 16 units of I0, which adds 7.1 um2 to each unit.

## Pins

| cell | pin | layer | direction | level |
|---|---|---|---|---|
| csl_inv_1 | A | Metal1 | input | CSL |
| csl_inv_1 | Y | Metal1 | output | CSL |
| csl_inv_1 | VBP | Metal2, track at x = 0.24 um | input | bias |
| csl_bias | VBN | Metal2, track at x = 0.72 um | input | reference current, 10 uA |
| csl_bias | VBP | Metal2, track at x = 0.24 um | output | bias |

## Devices

| cell | device | role | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| csl_inv_1 | MP | current source, gate on VBP | 2.4 | 1.0 | 2 unit fingers |
| csl_inv_1 | MD | load diode | 0.36 | 0.5 | 1 |
| csl_inv_1 | ML | logic device (Gv = 5) | 1.8 | 0.5 | 3 |
| csl_bias | MN0 | NMOS diode on VBN | 1.98 | 2.5 | 3 |
| csl_bias | MN1 | NMOS mirror into VBP | 2.01 | 2.5 | 3 |
| csl_bias | MP0 | PMOS diode on VBP | 2.4 | 1.0 | 2 unit fingers |
| csl_bias | MP1 | MOS capacitor, VBP to VDD | 22.8 | 1.0 | 19 |

A unit finger is 1.2 um by 1 um and carries 5 uA. Every current source is a whole number of unit
fingers, so its ratio to the csl_bias diode is exact. The mirror output MN1 is 1.5% wider than
MN0, which centres the systematic error of the PMOS mirror between tt and ss.

## Measured rows

Figures from benches/bias.sp and benches/group.sp on the extracted cells, at tt (1.2 V) and ss
(1.08 V), each at -40, 27, 125 and 150 C, in the signoff run recorded in doc/runtime.md.

| row | limit | tt | ss | status |
|---|---|---|---|---|
| bias_accuracy (%) | -5 to 5 | 1.96 to 4.79 | -3.98 to -0.25 | met |
| bias_kick (mV) | -20 to 20 | -14.1 to 12.6 | -16.7 to 14.6 | met |
| group_supply (%) | -5 to 5 | -8.7 to 8.7 | -10.0 to 10.3 | missed, pending |
| group_charge | reported | -1.10 to -0.04 | -0.89 to -0.03 | stretch |

The output levels printed by the bias bench are VOH 0.59 V and VOL 0.03 V to 0.04 V at tt, and
VOH 0.65 V at ss. group_charge is the excess charge of 16 sg13g2_inv_1 over that of 16 csl_inv_1
over 50 ns after the edge, signed. Near -1 on the edge that charges the CMOS outputs, it shows
that the recovery of VBP after a group edge moves as much charge as the CMOS group does. Every
other row of the specification is pending, as listed in signoff/pending.
