# sg13g2_csl datasheet

## Cells

| cell | function | bias current | width | area | kit reference | area ratio |
|---|---|---|---|---|---|---|
| csl_inv_1 | Y = !A | I0 = 10 uA | 10 sites (4.80 um) | 18.14 um2 | sg13g2_inv_1, 3 sites, 5.44 um2 | 3.3 |
| csl_inv_2 | Y = !A | 2 I0 = 20 uA | 15 sites (7.20 um) | 27.22 um2 | sg13g2_inv_2, 4 sites, 7.26 um2 | 3.7 |
| csl_inv_4 | Y = !A | 4 I0 = 40 uA | 25 sites (12.00 um) | 45.36 um2 | sg13g2_inv_4, 6 sites, 10.89 um2 | 4.2 |
| csl_nand2_1 | Y = !(A & B) | I0 = 10 uA | 19 sites (9.12 um) | 34.47 um2 | sg13g2_nand2_1, 4 sites, 7.26 um2 | 4.7 |
| csl_nand3_1 | Y = !(A & B & C) | I0 = 10 uA | 31 sites (14.88 um) | 56.25 um2 | sg13g2_nand3_1, 5 sites, 9.07 um2 | 6.2 |
| csl_nor2_1 | Y = !(A \| B) | I0 = 10 uA | 16 sites (7.68 um) | 29.03 um2 | sg13g2_nor2_1, 4 sites, 7.26 um2 | 4.0 |
| csl_bias | IREF into VBN, VBP out | mirrors IREF | 63 sites (30.24 um) | 114.31 um2 | none | |
| csl_biascap | hold capacitor on VBP | none | 64 sites (30.72 um) | 116.12 um2 | none | |

Every cell is 3.78 um high, on the kit's CoreSite, with VDD and VSS rails on Metal1 and the kit's
tap strips under both rails, so no tap cell is needed. An inverter draws its bias current in
both states, so its static power is I times VDD: 12 uW, 24 uW and 48 uW at tt (1.2 V), and
12 uW for each gate. The kit's cells draw leakage only. One csl_bias with its three csl_biascap serves 16 units of
I0, which adds 28.9 um2 to each unit (see Group supply). Every CSL cell's width is set by its
NMOS row, where the logic devices lie side by side in fingers of at most 0.67 um. Each device of a
NAND stack is as wide as the stack is deep times the ML of an inverter at the NAND's Gv (4.5 for
csl_nand2_1, 4.0 for csl_nand3_1), so csl_nand3_1 carries three devices of five fingers and is
the widest gate at 31 sites.

## Pins

| cell | pin | layer | direction | level |
|---|---|---|---|---|
| csl_inv_1, csl_inv_2, csl_inv_4 | A | Metal1 | input | CSL |
| csl_inv_1, csl_inv_2, csl_inv_4 | Y | Metal1 | output | CSL |
| csl_inv_1, csl_inv_2, csl_inv_4 | VBP | Metal2, track at x = 0.24 um | input | bias |
| csl_nand2_1, csl_nor2_1 | A, B | Metal1 | input | CSL |
| csl_nand3_1 | A, B, C | Metal1 | input | CSL |
| csl_nand2_1, csl_nand3_1, csl_nor2_1 | Y | Metal1 | output | CSL |
| csl_nand2_1, csl_nand3_1, csl_nor2_1 | VBP | Metal2, track at x = 0.24 um | input | bias |
| csl_bias | VBN | Metal2, track at x = 0.72 um | input | reference current, 10 uA |
| csl_bias | VBP | Metal2, track at x = 0.24 um | output | bias |
| csl_biascap | VBP | Metal2, track at x = 0.24 um | inout | bias |

## Devices

| cell | device | role | W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| csl_inv_1 | MP | current source, gate on VBP | 2.1 | 1.0 | 2 unit fingers |
| csl_inv_1 | MD | load diode | 0.34 | 0.5 | 1 |
| csl_inv_1 | ML | logic device | 1.59 | 0.4 | 3 |
| csl_inv_2 | MP | current source | 4.2 | 1.0 | 4 unit fingers |
| csl_inv_2 | MD | load diode | 0.68 | 0.5 | 2 |
| csl_inv_2 | ML | logic device | 3.2 | 0.4 | 5 |
| csl_inv_4 | MP | current source | 8.4 | 1.0 | 8 unit fingers |
| csl_inv_4 | MD | load diode | 1.35 | 0.5 | 3 |
| csl_inv_4 | ML | logic device | 6.4 | 0.4 | 10 |
| csl_nand2_1 | MP, MD | as in csl_inv_1 | | | |
| csl_nand2_1 | MLA | stack, gate A, drain on Y | 2.44 | 0.4 | 4 |
| csl_nand2_1 | MLB | stack, gate B, source on VSS | 2.44 | 0.4 | 4 |
| csl_nand3_1 | MP, MD | as in csl_inv_1 | | | |
| csl_nand3_1 | MLA | stack, gate A, drain on Y | 3.25 | 0.4 | 5 |
| csl_nand3_1 | MLB | stack, gate B | 3.25 | 0.4 | 5 |
| csl_nand3_1 | MLC | stack, gate C, source on VSS | 3.25 | 0.4 | 5 |
| csl_nor2_1 | MP, MD | as in csl_inv_1 | | | |
| csl_nor2_1 | MLA, MLB | logic devices, gates A and B | 1.59 each | 0.4 | 3 each |
| csl_bias | MN0 | NMOS diode on VBN | 1.98 | 2.5 | 3 |
| csl_bias | MN1 | NMOS mirror into VBP | 2.01 | 2.5 | 3 |
| csl_bias | MP0 | PMOS diode on VBP | 2.1 | 1.0 | 2 unit fingers |
| csl_bias | MP1 | MOS capacitor, VBP to VDD | 22.8 | 1.0 | 19 |
| csl_biascap | XCP | PMOS capacitor, gate on VBP, channel on VDD | 7.2 | 4.52 | 6 |
| csl_biascap | XCN | NMOS capacitor, gate on VDD, channel on VBP | 4.02 | 4.52 | 6 |

The inner nodes of a NAND stack (N1 between MLA and MLB, N2 between MLB and MLC) run on
Metal2 lines over the NMOS row, which the LEF gives as obstructions. Metal1 cannot carry them
along the row, because the drains that rise to the output strap cross it.

A unit finger is 1.05 um by 1 um and carries 5 uA. Every current source is a whole number of unit
fingers, so its ratio to the csl_bias diode is exact. The mirror output MN1 is 1.5% wider than
MN0, which centres the systematic error of the PMOS mirror between tt and ss.

## Group supply

When many gates on one csl_bias switch together, each output couples the charge of its source's
gate-drain capacitance into VBP, and the kick on VBP moves every source at once. The library
holds VBP with capacitance: every csl_bias gets three csl_biascap on its VBP net, placed beside
it. In a row the gates share VDD and VSS with their bias and its capacitors, and the capacitors
return that charge through their VDD pins while the outputs move, so every output must settle
early in the first judged window. The gates are sized for it: a unit finger of 1.05 um, logic
devices 0.4 um long, and NAND stacks at a lower Gv (doc/group_study.md, The shared rail). On
extracted cells, 16 csl_inv_1 then keep their shared supply within 2.94% and the spike ratio
at 10.40 or more. The mixed group stays within 4.76% when its NANDs switch on input A, but reaches
5.80% at ss, -40 C when they switch on the input at the foot of the stack, whose inner nodes fall
with Y; row group_supply_gates judges that pattern and is pending at ss, -40 C and 27 C
(doc/group_study.md, local runs on the extracted cells).

| cost per unit of I0, domain of 16 units | earlier cells | resized cells |
|---|---|---|
| bias area (csl_bias and three csl_biascap over 16 units) | 28.92 um2 | 28.92 um2 |
| area with csl_inv_1 | 47.06 um2 | 47.06 um2 |
| area with csl_nand2_1, csl_nand3_1, csl_nor2_1 | 79.72, 130.53, 59.77 um2 | 63.39, 85.17, 57.95 um2 |
| bias current | 1.27 uA | 1.26 uA |
| power with csl_inv_1, at 1.2 V | 13.5 uW | 13.5 uW |

The bias current is the largest of csl_bias over tt and ss and the four temperatures in the
study's runs, 20.25 uA before and 20.18 uA now, shared by 16 units.

## Routed block

![csl_block](block.png)

The library is placed and routed with kit cells by OpenROAD-flow-scripts in block/ (doc/block.md).
Eight sg13g2_dfrbpq_1 drive 12 CSL gates of every kind and drive, 16 units of I0 on one
csl_bias with its three csl_biascap: 27 logic instances of 1217 um2 (798 um2 of them the
library's) in a core of 3948 um2, on a die of 104.64 um by 98.28 um. signoff's routed check
passes its DRC and LVS, and VBP moves by at most 0.068 mV when every neighbouring net switches
at full swing on OpenRCX's coupling, and by 0.96 mV on a parallel-plate estimate of its runs
(doc/block.md).

## Sizing

MD and ML are sized by Table I of "Digital circuit techniques for mixed analog/digital circuits
applications" (Saez, Kayal, Declercq and Schneider, Section II). The diode's beta follows from
the bias current I and the target VOH, beta_D = 2 n I / (VOH - Vt)^2, and the logic device's from
the ratio Gv = beta_L / beta_D. Widths are rounded to whole 10 nm fingers of at most 0.67 um,
so the drawn Gv of csl_inv_1 is 5.85. The library's inverters and csl_nor2_1 are drawn at
VOH = 0.60 V and Gv = 5.9 at tt, 27 C, csl_nand2_1 at Gv = 4.5 and csl_nand3_1 at Gv = 4.0. The
logic devices are 0.4 um long and the diode 0.5 um, and Table I takes one fit of sg13_lv_nmos at
0.5 um for both, although the threshold is about 16 mV higher at 0.4 um (design review T3). The high noise margin is least at -40 C, where Vt is highest, and a higher
VOH would raise the supply step at ss, which is 3.8% at 0.60 V. Gv = 5.9 is the largest ratio
whose ML fits three fingers in the NMOS row of csl_inv_1, which keeps that cell at 10 sites. The
generator refuses a diode finger narrower than 0.30 um, a contact and its Activ enclosure,
because the kit's device generator gives a narrower finger dog-bone ends that break Act.b and
Gat.d beside the gate bar. At VOH = 0.60 V that sets the least current at 10 uA: one unit
source of 5 uA would need a 0.17 um diode. `make drives` checks both ends of the range.

A NAND's logic devices are in series, and the stack must have the beta that Gv asks for. In
the bulk-referenced square law, k equal devices in series with one gate voltage act as one
device of 1/k their beta, so each device is drawn k times as wide as the ML of an inverter at
the NAND's Gv. The
upper devices' sources sit above VSS, which raises their threshold, and size/stack.tcl
measures that rather than assuming the law holds. It runs ngspice at tt, 27 C on a stack of
two and of three devices, each k times as wide as the Table I ML, with the gates at VOH and the
drain at the Table I VOL, and gives the width factor that makes the stack carry the current of
one ML. The result, size/fits/stack.tcl, is read by the generator.

| stack | inner nodes (mV) | vth from the top device down (V) | threshold rise of the top device | width factor |
|---|---|---|---|---|
| NAND2 | 12.9 | 0.2898, 0.2882 | 1.59 mV | 0.99987 |
| NAND3 | 17.3, 8.5 | 0.2903, 0.2893, 0.2882 | 2.14 mV | 0.99987 |

The rise of 1.59 mV agrees with (n - 1) Vx = 0.115 x 12.9 mV = 1.48 mV from the fit, and the
factor is 1 within 0.02%, as the square law predicts, so the stacks are drawn at 4.02 um and
6.03 um. In a DC run of the schematics on csl_bias at tt, 27 C (tests/stack.test), csl_nand2_1
and csl_nand3_1 with every input high sit at 26.37 mV, as csl_inv_1 does, and a NAND2 stack
that keeps the inverter's width sits at 56.5 mV. A NOR2 is two inverter MLs in parallel.

Vt, n and beta of sg13_lv_nmos come from size/fit.tcl (`make fits`), which sweeps a
diode-connected device of 1 um by 0.5 um with its source at 0, 0.2 and 0.4 V, and fits sqrt(I)
against VG between 1.5 uA and 15 uA per square. The shift of the intercept with the source
voltage gives n, so n is separated from beta. kp is the beta of one square.

| corner | temperature | Vt (V) | n | kp (uA/V2) |
|---|---|---|---|---|
| tt | -40 C | 0.3146 | 1.109 | 404.4 |
| tt | 27 C | 0.2665 | 1.115 | 294.1 |
| tt | 125 C | 0.1852 | 1.126 | 183.8 |
| tt | 150 C | 0.1624 | 1.131 | 164.2 |
| ss | -40 C | 0.3653 | 1.110 | 389.3 |
| ss | 27 C | 0.3184 | 1.113 | 284.8 |
| ss | 125 C | 0.2371 | 1.125 | 178.1 |
| ss | 150 C | 0.2148 | 1.127 | 159.1 |

### Table I against simulation

Each level of size/table1.tcl was compared with an ngspice DC sweep of the extracted csl_inv_1
with its csl_bias at tt, 27 C (tests/table1.test, deck tests/cases/inverter_sweep.sp), with
I = 10 uA and the drawn MD and ML. The table below is from the earlier cells, whose ML was 0.5 um
long like the fit; tests/table1.test makes the same comparison on the resized cells in every run
of the suite, within its tolerances, and has not been written into this table again.

| level | Table I, derived form (V) | Table I, printed form (V) | sweep (V) | error of the derived form |
|---|---|---|---|---|
| VOH | 0.6004 | same | 0.6003 | +0.1 mV |
| VOL | 0.0265 | 0.0295 | 0.0264 | +0.1 mV |
| VM | 0.3935 | 0.5753 | 0.3938 | -0.3 mV |
| VIL | 0.3187 | 0.3913 | 0.3188 | -0.1 mV |
| VIH | 0.4224 | 0.4281 | 0.4505 | -28.1 mV |

The derived forms follow from the square law I = beta / (2 n) (VG - Vt - n VS)^2 with both
devices named. VM = Vt + (VOH - Vt) / sqrt(1 + Gv) holds. The form in the copy of the paper,
with Gv^-1 under the root, is 182 mV high and does not hold. The printed VOL lacks the factor
1/n of the triode current, and the printed VIL is 73 mV high. VIH, taken with ML in triode and
MD off, is 28 mV below the sweep in either form, past the 20 mV that the other levels meet. The
test of VIH stands in tests/misses.

Row voh_table1 reports the same comparison at every corner and temperature, with the fit of
that corner and the measured source current: from -2.26% to +2.14% of VOH in the sign-off run
below.

## Measured rows

Figures from the benches on the extracted cells of the resized library, at tt (1.2 V) and ss
(1.08 V), each at -40, 27, 125 and 150 C, in the sign-off run of commit 2f28c69 (`make
run-signoff` on 6 cores, whose benches and cells are those of this release). The mismatch rows
run 30 seeded samples at tt at each temperature. Each level and margin row measures csl_inv_1,
csl_inv_2, csl_inv_4 and every input of csl_nand2_1, csl_nand3_1 and csl_nor2_1, each gate driven
by a like gate and loading a like gate, with csl_bias on a supply of its own. The inputs that are
not swept sit at their enabling level (high for a NAND, low for a NOR), taken from a like gate.
The group rows judge the VDD and VSS shared by the gates, their csl_bias and its three
csl_biascap. The rows spike, delay and max_rate give the CSL cells only. doc/levels.md and
doc/noise.md are written from the same run.

| row | limit | tt | ss | status |
|---|---|---|---|---|
| voh (V) | at least 0.55 | 0.600 to 0.611 | 0.658 to 0.666 | met |
| vol (V) | at most 0.15 | 0.026 to 0.058 | 0.025 to 0.057 | met |
| swing (V) | at least 0.45 | 0.545 to 0.578 | 0.607 to 0.638 | met |
| supply_step (%) | -5 to 5 | 1.97 to 2.49 | 3.51 to 3.81 | met |
| nmh (V) | at least 0.10 | 0.105 to 0.248 | 0.107 to 0.250 | met |
| nml (V) | at least 0.12 | 0.147 to 0.352 | 0.207 to 0.408 | met |
| nmh_mismatch (V) | at least 0.05 | 0.077 to 0.273 | not run | met |
| nml_mismatch (V) | at least 0.06 | 0.137 to 0.366 | not run | met |
| voh_table1 (%) | reported | -0.23 to 2.14 | -2.26 to -0.47 | stretch |
| bias_accuracy (%) | -5 to 5 | 1.44 to 4.26 | -4.57 to -0.90 | met |
| bias_kick (mV) | -20 to 20 | -3.29 to 3.23 | -3.95 to 3.85 | met |
| bias_kick_kit (mV) | -20 to 20 | -3.34 to 3.24 | -4.03 to 3.87 | met |
| bias_kick_gates (mV) | -20 to 20 | -3.29 to 3.22 | -3.95 to 3.83 | met |
| group_supply (%) | -5 to 5 | -2.59 to 2.15 | -3.08 to 2.94 | met |
| group_supply_kit (%) | -5 to 5 | -2.73 to 1.99 | -3.14 to 2.37 | met |
| group_supply_gates (%) | -5 to 5 | -3.56 to 3.99 | -4.19 to 5.80 | missed at ss, -40 C and 27 C, pending |
| group_spike_ratio | at least 10 | 13.8 to 102 | 10.5 to 52.0 | met |
| group_vdd_step (%) | -1 to 1 | -0.39 to 0.39 | -0.48 to 0.48 | met |
| group_charge | reported | -1.21 to -0.04 | -1.02 to -0.02 | stretch |
| spike (uA) | reported | 0.55 to 4.39 | 0.63 to 4.33 | stretch |
| spike_ratio | at least 10 | 43.6 to 308 | 25.1 to 164 | met |
| delay (ps) | reported | 306 to 625 | 377 to 707 | stretch |
| max_rate (MHz) | reported | 429 to 676 | 470 to 700 | stretch |

### Gates, worst input

The worst value over each gate's inputs, from doc/levels.md. The levels agree between inputs to
within 1 mV, so the table names the input only for the margins. Table I's VOH error of the
gates lies between -2.26% (ss, -40 C) and +2.14% (tt).

| cell | voh (V) | vol (V) | swing (V) | supply_step (%) | nmh (V), input | nml (V), input | nmh_mismatch (V), input | nml_mismatch (V), input |
|---|---|---|---|---|---|---|---|---|
| csl_nand2_1 | 0.5996, tt 27 C | 0.0509, tt 150 C | 0.5536, tt 150 C | 3.78, ss -40 C | 0.117, A, tt -40 C | 0.173, B, tt 150 C | 0.091, A, sample 21 | 0.163, B, sample 3 |
| csl_nand3_1 | 0.5996, tt 27 C | 0.0580, tt 150 C | 0.5450, tt 150 C | 3.77, ss -40 C | 0.125, A, tt -40 C | 0.147, C, tt 150 C | 0.106, A, sample 2 | 0.137, C, sample 3 |
| csl_nor2_1 | 0.5996, tt 27 C | 0.0382, tt 150 C | 0.5662, tt 150 C | 3.81, ss -40 C | 0.105, A, tt -40 C | 0.212, A, tt 150 C | 0.082, A, sample 12 | 0.199, B, sample 4 |
| csl_inv_1, for comparison | 0.5996, tt 27 C | 0.0382, tt 150 C | 0.5676, tt 150 C | 3.81, ss -40 C | 0.105, tt -40 C | 0.212, tt 150 C | 0.077, sample 30 | 0.198, sample 7 |

The mismatch samples run at tt, the high margin's at -40 C and the low margin's at 150 C. A NOR
input behaves as an inverter, since its other device is off. A NAND has the inverter's VOH and,
with every input high, a VOL of an inverter at its own Gv, 4.5 or 4.0, which is higher than the
inverter's. Its low margin is smaller than the inverter's, because each stack device is as wide
as the stack is deep times the ML of its Gv: with the other devices fully on, the swept device
alone is that much stronger, and the output starts to fall at a lower input. csl_nand3_1 keeps
27 mV above row nml at tt, 150 C on input C, the device at VSS. Its high margin is larger than
the inverter's for the same reason.

![Transfer curves of csl_inv_1](transfer.png)

The curves above are DC sweeps of the extracted csl_inv_1 with its csl_bias, made by
tools/plot_transfer.py after `make extract`; the dashed lines are the limits of rows voh and
vol. The curves move to lower inputs as Vt falls with temperature, so the high noise margin is
least at -40 C and the low one at 150 C.
csl_inv_1 and csl_inv_2 have the same levels, since every device of csl_inv_2 is exactly twice
that of csl_inv_1. The supply step is the change of the settled current from the high to the
low output state: in the low state MP sees more drain-source voltage and carries more current.
The group rows run 16 csl_inv_1 on one csl_bias with its three csl_biascap, all on one VDD
and VSS, driven by CSL inverters (group_supply, bias_kick) or by sg13g2_inv_1 (the _kit rows),
against 16 sg13g2_inv_1 driven by sg13g2_inv_1, each gate loaded by a like gate and 2 fF. The
_gates rows run 4 csl_inv_1, 4 csl_nand2_1, 4 csl_nand3_1 and 4 csl_nor2_1 on a csl_bias and
three csl_biascap of their own, each at its worst input pattern: a NAND switches on the input at
the foot of its stack with its other inputs held high, a NOR on both inputs from one driver
(doc/group_study.md). The mixed group misses group_supply_gates at ss after its inputs rise,
5.80% at -40 C and 5.33% at 27 C, because a NAND's inner nodes fall with its output and hold the
edge in the first window. group_vdd_step steps the shared VDD of two more groups of 16
csl_inv_1, inputs held low and high, by 10 mV. group_charge is the excess charge of 16
sg13g2_inv_1 over that of 16 csl_inv_1 over 250 ns after the edge, signed.

After the supply ramps up in 10 ns, a gate's current settles within 1% in 192 ns to 248 ns with
one gate and the three csl_biascap on its bias, against 29 ns to 37 ns for a csl_bias alone
(benches/bias.sp, same run, over tt and ss and the four temperatures). A full domain of 16 units
on one csl_bias adds its VBP pins to the load and settles later. Every other row of the
specification is pending, as listed in signoff/pending.

## Timing and power

Both Liberty files, lib/sg13g2_csl_typ_1p20V_27C.lib and lib/sg13g2_csl_slow_1p08V_125C.lib, are
written by `make liberty` from ngspice runs on the netlists of `signoff extract`, with csl_bias
and its 10 uA reference on a supply of their own, as in signoff's fixture. An input swings as a
straight ramp between the levels of a driving csl_inv_1 at that corner, 0.0298 V and 0.5996 V at
tt, 27 C and 0.0359 V and 0.6634 V at ss, 125 C. Delays are taken at 50% and slews between 20%
and 80% of that swing, on inputs and outputs alike, at the same fixed voltages whatever levels a
cell's own output settles at. The files state their thresholds as such shares, since signoff's
arcs check reads them so for an input with stated levels. Each arc has 7 by 7 tables, input
slews of 20 ps to 4 ns by loads of 1 fF to 96 fF for each unit of I0.

A NAND's output settles at a low level above the driving gate's (0.045 V at tt and 0.054 V at ss),
and signoff's arcs check takes an output slew between 20% and 80% of the cell's own levels, which
gives a NAND slew up to 10% shorter than the stated thresholds do (csl_nand3_1 falling at ss, 20
ps and 1 fF). On these files its arcs check (`signoff run signoff/sg13g2_csl.toml --only arcs` on
f92e314) passed 192 of its 195 delay, slew, capacitance, leakage and energy items of the six logic
cells at both corners. The other three are slews of csl_nand3_1, which stand in signoff/pending
with the runs of both scales, and tests liberty-nand3-slew-stated and
liberty-nand3-slew-stated-typical simulate them again at the stated thresholds.

Each cell's slowest input, at an input slew of 0.3 ns and a load of 10 fF (the point of the
Verilog delays), from the committed Liberty:

| cell | corner | input | rise (ps) | fall (ps) | output slew rise / fall (ps) | input capacitance (fF) | static power (uW) |
|---|---|---|---|---|---|---|---|
| csl_inv_1 | tt | A | 376 | 273 | 557 / 161 | 6.13 | 12.31 |
| csl_inv_2 | tt | A | 222 | 236 | 361 / 123 | 11.75 | 24.62 |
| csl_inv_4 | tt | A | 139 | 214 | 264 / 109 | 23.21 | 49.24 |
| csl_nand2_1 | tt | B | 688 | 354 | 736 / 221 | 8.78 (A), 8.42 (B) | 12.24 |
| csl_nand3_1 | tt | C | 1145 | 471 | 1038 / 298 | 11.33 (A), 10.91 (B), 11.21 (C) | 12.21 |
| csl_nor2_1 | tt | A | 428 | 285 | 624 / 175 | 6.13 (A), 6.12 (B) | 12.38 |
| csl_inv_1 | ss | A | 484 | 270 | 670 / 183 | 6.24 | 10.51 |
| csl_inv_2 | ss | A | 307 | 227 | 435 / 143 | 12.01 | 21.01 |
| csl_inv_4 | ss | A | 217 | 201 | 319 / 129 | 23.70 | 42.02 |
| csl_nand2_1 | ss | B | 871 | 355 | 943 / 252 | 8.95 (A), 8.65 (B) | 10.41 |
| csl_nand3_1 | ss | C | 1447 | 481 | 1381 / 345 | 11.56 (A), 11.21 (B), 11.49 (C) | 10.37 |
| csl_nor2_1 | ss | A | 547 | 283 | 753 / 199 | 6.24 (A), 6.23 (B) | 10.60 |

The input next to the output is the fastest of a NAND: csl_nand2_1 rises from A in 447 ps and
csl_nand3_1 in 522 ps at tt. The slow rise from the input at VSS comes from the inner nodes of
the stack, which the source must charge with the output. VBP presents 19.2 fF for each unit of
I0, csl_bias's VBN 74.9 fF and csl_biascap's VBP 630 fF at tt.

A CSL gate draws its bias current in every state, so its leakage in Liberty is that current
times VDD, and the states of a cell lie within 4% of each other. Its internal energy is
the supply's energy less the standing current and less the load's C VDD^2 / 2, as signoff's
arcs check takes it, so it is negative: a CSL output charges its load from the bias current
that the supply delivers in every state, so the supply draws no extra charge for it, and STA's
switching power plus this internal energy gives the small remainder that the supply really
draws. A slow input gives a negative delay, since the
output switches when the input crosses a level above mid-swing. Every cell is dont_use in
both files, so that synthesis never maps CMOS logic onto CSL levels.

The tables assume a linear load. They also assume an input that swings between CSL levels and
other inputs held by ideal sources. A NAND switched on a lower input while CSL gates hold its
other inputs falls later than STA gives: as the inner nodes of the stack fall, they pull the held
gates down through their gate capacitance, and a CSL output holds an input only through its diode.
An input driven at full swing by a kit cell has another delay than the tables give. Paths through
such arcs need margin beyond STA.

As a load, a CSL input's capacitance is small below Vt and large above it, so a CSL gate loaded by
another reaches mid-swing sooner on a rising output, and later on a falling one, than the Liberty
says. In the noise bench, csl_inv_1 at tt, 27 C loaded by csl_inv_1 and 2 fF rises in 257 ps and
falls in 365 ps, where its typical tables give 350 ps and 284 ps at the same input slews and a
load of 2 fF plus the Liberty's 6.13 fF. Over a path of alternate edges the two errors partly
cancel (622 ps against 634 ps). The test of this comparison is a listed miss
(noise-delay-liberty).

## Switching noise

benches/noise.sp runs every CSL logic cell beside sg13g2_inv_1 and sg13g2_nand2_1, each on a
VDD of its own, driven by its family's inverter and loading another and 2 fF; a NAND switches on
A with its other inputs held high, a NOR on A with B held low, and each CSL cell has a csl_bias
of its own. The spike is the largest deviation of the cell's VDD current from its settled value
after either edge, and the spike ratio the quieter kit cell's spike over the CSL cell's. doc/noise.md
(`make noise`) gives every figure at tt, 27 C and at its worst over tt and ss and the four
temperatures, from the sign-off run of commit 2f28c69 (`make run-signoff` on 6 cores):

| cell | spike, tt 27 C (uA) | spike ratio, tt 27 C | least spike ratio | delay, tt 27 C (ps) | largest delay | max rate, tt 27 C (MHz) | least max rate |
|---|---|---|---|---|---|---|---|
| csl_inv_1 | 0.967 | 187 | 95.5 (ss, 27 C) | 365 | 431 (ss, -40 C) | 614 | 482 (tt, 150 C) |
| csl_inv_2 | 1.83 | 98.5 | 50.8 (ss, -40 C) | 406 | 496 (ss, -40 C) | 645 | 581 (tt, 150 C) |
| csl_inv_4 | 3.98 | 45.4 | 25.1 (ss, -40 C) | 557 | 707 (ss, -40 C) | 634 | 580 (tt, 150 C) |
| csl_nand2_1 | 0.743 | 243 | 125 (ss, 27 C) | 424 | 502 (ss, -40 C) | 600 | 450 (tt, 150 C) |
| csl_nand3_1 | 0.699 | 258 | 133 (ss, 27 C) | 465 | 557 (ss, -40 C) | 574 | 429 (tt, 150 C) |
| csl_nor2_1 | 1.09 | 165 | 87.6 (ss, 27 C) | 383 | 453 (ss, -40 C) | 595 | 437 (tt, 150 C) |
| sg13g2_inv_1 | 184 | | | 29.9 | 47.5 (ss, 27 C) | 14108 | 8464 (ss, 27 C) |
| sg13g2_nand2_1 | 181 | | | 46.3 | 75.5 (ss, 150 C) | 13697 | 8267 (ss, 27 C) |

Row spike_ratio is met at every corner and temperature, least 25.1 for csl_inv_4 at ss, -40 C.
"Digital circuit techniques for mixed analog/digital circuits applications" (Section II) finds
CSL spikes about a factor of 10 below those of static CMOS; here the unit gates' spikes lie 165
to 258 times below at tt, 27 C and at least 87 times below anywhere, and csl_inv_4, which steers
four times the current, at least 25 times. The delay is the larger of the two edges. csl_inv_4
is slower than csl_inv_1 here because its 23 fF input is driven by csl_inv_1. The highest toggle
rate is that of a square wave at the drivers' input at which the output still swings 0.45 V. At
tt, 27 C csl_inv_1 swings 0.478 V at 5% below its rate and 0.457 V at 5% above it over 8 periods
in a separate run, and 0.430 V at 15% above, so the bench's rate lies about 9% low for the
resized cells (test noise-rate-second, a listed miss).

The spike of csl_inv_1 is carried by the drain junction of its current source and the wiring
from Y to VDD, 0.536 fF in all at a reverse bias of 0.89 V, times the output's steepest slope,
and the source's channel, whose current rises while the falling output pulls VBP low through its
gate-drain capacitance (test noise-inverter-hand compares the simulated spike with that hand
figure within 20%).

![VDD current of csl_inv_1 and sg13g2_inv_1 at one rising output](noise.png)

The plot, drawn by tools/plot_noise.py from the same run at tt, 27 C, shows each cell's VDD
current through one rising output. The CSL current moves by about 0.7 uA around its 10.4 uA and
steps down by the supply step as the output settles high; the kit inverter draws a spike of 184
uA and nothing before or after.

The power-delay product of csl_inv_1 at tt, 27 C under this load is its static power times its
delay, 12.31 uW x 365 ps = 4.5 fJ, with 0.06 fJ of switching energy above that for each output
edge; sg13g2_inv_1 draws 5.44 fJ from its supply for each output edge under the same load and
switches in 29.9 ps. For each switching event at its fastest rate the CSL gate spends about the
energy of the kit's, but it spends it whether it switches or not: at an activity of 10 MHz of
output edges the kit inverter averages 0.05 uW against the CSL gate's 12.3 uW. The kit figure is
within 7% of the kit's own Liberty (internal energy and C VDD^2 / 2 at the same slew and load,
test noise-energy-kit).

