# Group supply study

When 16 gates on one csl_bias switch together, every output couples the charge of its source's
gate-drain capacitance into VBP, and the kick on VBP moves all 16 sources at once. In the
sign-off run of 4a99f80 the supply current of 16 extracted csl_inv_1 left its settled value by
up to 10.5% in the 1 ns windows from 1 ns to 10 ns after the edge, against the 5% of row
group_supply. This study compares circuits that act on every gate kind alike and chooses the
fix that the library draws.

## Method

study/group/run.py runs benches/group.sp, the bench that signoff runs, on schematic netlists of
csl_bias, the CSL gates and csl_biascap, at tt (1.2 V) and ss (1.08 V) and at -40, 27, 125 and
150 C. The bench drives 16 csl_inv_1 from 16 CSL inverters, 16 more csl_inv_1 on a second
csl_bias from 16 sg13g2_inv_1, and 16 sg13g2_inv_1 from 16 sg13g2_inv_1, each gate loaded by a
like gate and 2 fF. It also holds the mixed group of the section Mixed gates, which the study's
table leaves out. For a cascode variant, whose cells carry a second bias VBC, the runner gives
every bias, gate and unit of the bench the VBC net of its own bias. The runner also feeds one
more csl_bias from a supply of its own and reports its current. Each variant file in
study/group/ is a complete schematic. Its csl_nand2_1, csl_nand3_1 and csl_nor2_1 have the
source (and cascode) of its csl_inv_1, and each series device is as wide as the stack's depth
times the inverter's ML.

| variant | circuit |
|---|---|
| today | csl_bias as drawn: PMOS diode of 2 unit fingers, hold capacitor of 19 fingers of 1.2 um by 1 um |
| cap4x, cap8x | the hold capacitor made 4 and 8 times larger (76 and 152 fingers) |
| biascap | csl_bias as drawn with three csl_biascap on VBP (the chosen circuit) |
| diode16 | the PMOS diode and its NMOS mirror 16 times larger, carrying 160 uA, no capacitor |
| driver | a push-pull buffer on VBP with a mirror gain of 16, following a quiet replica of the diode, with today's capacitor |
| driver_cap8x | the same buffer with 152 capacitor fingers |
| cascode | a PMOS cascode MC (2 fingers of 1.2 um by 0.2 um) between MP and Y on a second bias VBC, body at VDD, MP shortened to 0.5 um, 38 capacitor fingers on each of VBP and VBC, a 15 uA VBC leg |
| cascode_well | the same with MC's body at its own source, which needs a separate n-well in every gate, and 14 and 24 capacitor fingers |

The run below is `make study` on commit 5370e59, which runs every variant file named in the
Makefile. Every figure is the worst over both corners, both edges and the four temperatures,
the least for the spike ratio and the largest magnitude for the rest. The bias current is the
largest over the same points. The gate area of the bias counts every MOS device of csl_bias
and, for biascap, of its three csl_biascap. The cascode variants also change every gate: MP
drops from 2.4 um2 to 1.2 um2 of gate and MC adds 0.48 um2.

| variant | group_supply (%) | group_supply_kit (%) | bias_kick (mV) | bias_kick_kit (mV) | group_spike_ratio | bias current (uA) | MOS gate area of the bias (um2) |
|---|---|---|---|---|---|---|---|
| today | 11.59 | 10.84 | -16.75 | -18.09 | 16.17 | 20.25 | 35.2 |
| cap4x | 5.36 | 5.18 | -7.59 | -8.00 | 25.09 | 20.25 | 103.6 |
| cap8x | 3.14 | 3.05 | -4.39 | -4.58 | 30.69 | 20.25 | 194.8 |
| biascap | 3.20 | 3.08 | -4.41 | -4.62 | 32.27 | 20.25 | 187.3 |
| diode16 | 3.08 | -2.32 | -11.64 | -16.80 | 18.58 | 174.07 | 123.8 |
| driver | 6.21 | -5.57 | -15.16 | -17.42 | 16.56 | 59.02 | 69.1 |
| driver_cap8x | 2.75 | -2.50 | -4.11 | -4.52 | 30.74 | 59.02 | 228.3 |
| cascode | -2.55 | -2.62 | -1.42 | -1.54 | 31.36 | 43.85 | 141.2 |
| cascode_well | -3.15 | -3.24 | -3.88 | -4.62 | 82.25 | 43.47 | 95.6 |

The charge that 16 outputs couple into VBP is fixed by the sources, so VBP moves by that charge
over its capacitance and recovers at the rate that its driver's transconductance allows. With a
capacitor alone the deviation falls as the capacitance grows: 11.6%, 5.4% and 3.1% for 1, 4 and
8 times today's. The buffer at 39 uA more does little with today's capacitor, and with eight
times the capacitor it gains 0.4% (CSL-driven) and 0.6% (kit-driven) over the capacitor alone.
The sizing runs of the buffer, which are not kept, found it ringing with periods of 3 to 4 ns
when its gain was raised on a smaller capacitor. The larger diode helps the CSL-driven group but
leaves a kick of 17 mV for the kit-driven one at more than eight times the bias current. The
cascode keeps most of the output swing off VBP, and the charge that reaches VBC then sets the
error.

## Choice

The library draws the passive circuit. csl_bias is unchanged, and every csl_bias gets three
csl_biascap on its VBP net. csl_biascap is a 64-site cell holding a PMOS capacitor (gate on VBP,
6 fingers of 1.2 um by 4.52 um) and an NMOS capacitor in the NMOS row (gate on VDD, channel on
VBP, 6 fingers of 0.67 um by 4.52 um). The long fingers put 91% of the Activ's length under gate,
against 72% for the 1 um fingers of csl_bias, and the NMOS half adds 18.2 um2 of gate to the
32.5 um2 of the PMOS half. The gates and the sizing are unchanged, no bias pin is added,
and the circuit acts alike for gates of every kind and every drive, because it only holds VBP.

The cascode reaches 2.6% with three quarters of the capacitor area, but it costs 23.6 uA more in
every bias (13% of the current of a domain of 16 units), a second bias pin on its own Metal2
track in every cell, and a series PMOS stack with two gate nets in the 1.2 um PMOS row. It also
has little headroom: MP and MC share the 0.41 V that ss leaves above VOH, and the sizing runs,
which are not kept, put MC of cascode_well up to 0.12 V short of saturation at ss, 125 C and
150 C. The active driver costs 39 uA and needs the same capacitor. The passive circuit costs
area only.

| domain of 16 units of I0 | today | chosen |
|---|---|---|
| bias cells | csl_bias, 114.31 um2 | csl_bias and three csl_biascap, 462.67 um2 |
| bias area per unit of I0 | 7.14 um2 | 28.92 um2 |
| area per unit of I0 with csl_inv_1 | 25.28 um2 | 47.06 um2 |
| bias current, largest over the study's points | 20.25 uA | 20.25 uA |
| power per unit of I0 at 1.2 V, with csl_inv_1 | 13.5 uW | 13.5 uW |

## The chosen circuit on layout

The signoff run of CI on a clean clone of 5370e59 (doc/runtime.md), on the extracted cells:

| figure | tt | ss | limit |
|---|---|---|---|
| group_supply (%) | -2.74 to 3.01 | -3.04 to 4.69 | -5 to 5 |
| group_supply_kit (%) | -2.75 to 2.48 | -3.09 to 2.94 | -5 to 5 |
| bias_kick (mV) | -3.64 to 3.55 | -4.33 to 4.20 | -20 to 20 |
| bias_kick_kit (mV) | -3.72 to 3.57 | -4.43 to 4.22 | -20 to 20 |
| group_spike_ratio | 26.6 to 147 | 19.7 to 72.5 | at least 10 |
| supply_dev_rail_pct, bias on the gates' rail (%) | -3.33 to 3.85 | -3.88 to 6.65 | no row |
| spike_ratio_rail, bias on the gates' rail | 12.2 to 75.8 | 9.29 to 39.9 | no row |

Before the three csl_biascap were added to the bench, `signoff sim signoff/sg13g2_csl.toml group`
on the same extracted gates gave group_supply from -10.17% to 13.52% and bias_kick from
-16.68 mV to 14.90 mV at ss, and group_supply_kit up to 10.53%.

The least margin is at ss and -40 C, after the inputs rise: 4.69% in the window from 1 ns to
2 ns, against about 2.8% in the later windows. The CSL drivers are slowest there: the same
run's deck, rerun with its waveforms written, shows the outputs of the group falling from 0.6 ns
to 1.2 ns after the edge, so the first window takes in the end of the edge as well as the kick
of VBP. The extracted cells add 0.22 fF of wiring between VBP and Y in each gate, where the
poly bar of MP passes under the output strap.

## Mixed gates

Rows bias_kick_gates and group_supply_gates judge 16 gates on one csl_bias with three
csl_biascap: 4 csl_inv_1, 4 csl_nand2_1, 4 csl_nand3_1 and 4 csl_nor2_1, each at its worst input
pattern. The group has its own supply, and its drivers, loads, level chain and holding gates
have a csl_bias of their own, so that its edges reach none of the other groups of the bench.

### Worst input pattern

The patterns were compared on the extracted gates, each pattern as a group of 16 gates of one
kind on csl_bias and three csl_biascap, with the drivers, loads and 2 fF of the bench. An input
that does not switch is held at its enabling level by a csl_inv_1 of its own (high for a NAND,
low for a NOR). The comparison decks are not kept. The table gives the larger magnitude of the
two edges at tt, 27 C and at ss, -40 C, and the largest over both corners and the four
temperatures.

| gate | pattern | supply, tt 27 C (%) | supply, ss -40 C (%) | largest supply (%) | kick, tt 27 C (mV) | kick, ss -40 C (mV) | largest kick (mV) |
|---|---|---|---|---|---|---|---|
| csl_inv_1 | A from its driver | 2.75 | 4.57 | 4.57 (ss, -40 C) | -3.61 | -4.16 | -4.33 (ss, 150 C) |
| csl_nand2_1 | every input on one driver | -3.02 | 4.16 | 4.16 (ss, -40 C) | -3.51 | -4.04 | -4.19 (ss, 150 C) |
| csl_nand2_1 | A alone | 4.16 | 5.88 | 5.88 (ss, -40 C) | -3.57 | -4.12 | -4.27 (ss, 150 C) |
| csl_nand2_1 | B alone | 4.68 | 5.82 | 5.82 (ss, -40 C) | -3.72 | -4.28 | -4.43 (ss, 150 C) |
| csl_nand2_1 | every input on its own driver | 4.43 | 5.59 | 5.59 (ss, -40 C) | -3.56 | -4.09 | -4.26 (ss, 150 C) |
| csl_nand2_1 | A falls as B rises | -0.19 | -0.17 | -0.21 (tt, 150 C) | -0.42 | -0.49 | -0.57 (ss, 150 C) |
| csl_nand3_1 | every input on one driver | -3.79 | -5.11 | -5.11 (ss, -40 C) | 3.48 | 3.99 | 4.13 (ss, 150 C) |
| csl_nand3_1 | A alone | 5.05 | 6.30 | 6.30 (ss, -40 C) | -3.54 | -4.10 | -4.23 (ss, 150 C) |
| csl_nand3_1 | B alone | 5.12 | 5.14 | 5.25 (tt, -40 C) | -3.67 | -4.23 | -4.37 (ss, 150 C) |
| csl_nand3_1 | C alone | 4.62 | 4.26 | 4.74 (tt, -40 C) | -3.66 | -4.22 | -4.35 (ss, 150 C) |
| csl_nand3_1 | A and B on one driver | 4.06 | 5.52 | 5.52 (ss, -40 C) | 3.49 | -4.01 | 4.15 (ss, 150 C) |
| csl_nand3_1 | A and C on one driver | 4.04 | 5.49 | 5.49 (ss, -40 C) | 3.50 | -4.01 | 4.14 (ss, 150 C) |
| csl_nand3_1 | B and C on one driver | 4.50 | 5.30 | 5.30 (ss, -40 C) | -3.61 | -4.17 | -4.30 (ss, 150 C) |
| csl_nand3_1 | every input on its own driver | 4.28 | -4.30 | 4.58 (tt, -40 C) | -3.50 | -4.03 | -4.18 (ss, 150 C) |
| csl_nand3_1 | A falls as C rises | 0.81 | 1.86 | 2.06 (ss, 150 C) | -0.85 | -0.79 | -1.39 (ss, 150 C) |
| csl_nor2_1 | every input on one driver | 4.18 | 6.39 | 6.39 (ss, -40 C) | -3.69 | -4.23 | -4.44 (ss, 150 C) |
| csl_nor2_1 | A alone | 3.12 | 5.19 | 5.19 (ss, -40 C) | -3.62 | -4.17 | -4.33 (ss, 150 C) |
| csl_nor2_1 | B alone | 3.18 | 5.28 | 5.28 (ss, -40 C) | -3.73 | -4.30 | -4.46 (ss, 150 C) |
| csl_nor2_1 | every input on its own driver | -2.80 | -3.44 | -3.44 (ss, -40 C) | -3.72 | -4.26 | -4.47 (ss, 150 C) |
| csl_nor2_1 | A falls as B rises | 0.14 | 0.22 | 0.37 (ss, 150 C) | 1.33 | 1.77 | 1.77 (ss, -40 C) |

The kick hardly depends on the pattern (4.0 mV to 4.5 mV at ss whenever the output switches),
because every output moves by the same swing. The supply deviation depends on where the output
edge falls against the first window. At ss and -40 C the outputs of the worst patterns cross
0.3 V from 1.16 ns (NOR2 on one driver) to 1.43 ns (NAND3 on A) after their inputs rise, so most
of the edge lies in the window from 1 ns to 2 ns. An edge that ends before 1 ns (NOR2 on two
drivers, 0.87 ns) or lies mostly past 2 ns (NAND3 on one driver, 3.34 ns) deviates less. The
figure therefore depends on the drive of the inputs as well as on the gate. The bench switches a
NAND on A with the other inputs held high, and a NOR on both inputs from one driver. For
csl_nand2_1, B alone comes within 0.06% of A alone at ss and -40 C and is larger at the other
points. In the whole mixed group B alone gave 5.73% against 5.75% at ss and -40 C and kicked
VBP by up to 0.03 mV more, so the choice moves neither row.

### Results

`signoff sim signoff/sg13g2_csl.toml group --corner tt` and `--corner ss` on the extracted
cells gave:

| corner | temperature (C) | kick, inputs fall (mV) | kick, inputs rise (mV) | supply, inputs fall (%) | supply, inputs rise (%) |
|---|---|---|---|---|---|
| tt | -40 | 3.52 | -3.60 | -3.06 | 4.39 |
| tt | 27 | 3.53 | -3.60 | -2.82 | 4.02 |
| tt | 125 | 3.55 | -3.62 | -2.55 | 3.66 |
| tt | 150 | 3.55 | -3.62 | -2.47 | 3.58 |
| ss | -40 | 4.03 | -4.14 | -3.44 | 5.75 |
| ss | 27 | 4.06 | -4.16 | -3.05 | 5.40 |
| ss | 125 | 4.16 | -4.27 | -2.44 | 5.00 |
| ss | 150 | 4.20 | -4.31 | -2.25 | 4.90 |

Row bias_kick_gates is met at every point, at most 4.31 mV against 20 mV. Row
group_supply_gates is missed at ss after the inputs rise: 5.75% at -40 C and 5.40% at 27 C, and
4.996% at 125 C lies within 0.004% of the limit. The same bench on the schematic gates of the
biascap variant gives at most 3.93% for this group, so the extracted gates add about 1.8%.

More capacitance does not mend the miss. Copies of the bench with four, five and six
csl_biascap on the mixed group's bias, run by `signoff sim` at ss, -40 C on the extracted cells
of commit 62a07fa, gave 5.18%, 4.80% and 4.52% after the inputs rise, against 5.75% with three,
while the kick fell from 4.14 mV to 3.32 mV, 2.76 mV and 2.35 mV. Most of the deviation is
therefore not carried by VBP. It comes with the late output edges of the NAND and NOR gates at
ss, which fall inside the first window. These copies are not kept.

Before the gates were drawn, a study run replaced the CSL-driven group of the bench by schematic
stand-ins of the mixed group with every input of a gate on its driver (today_gates.sp and
biascap_gates.sp):

| variant | mixed group supply (%) | mixed group kick (mV) |
|---|---|---|
| today_gates | 9.83 | 14.61 |
| biascap_gates | 3.08 | 4.25 |

## Shared rail

The rows judge the gates' own supply, with csl_bias and its capacitors on a supply of their own,
as the bench has done since the group rows were written. On silicon the bias shares the gates'
VDD, and the capacitors return through their VDD pins the charge that the outputs couple into
VBP, about 0.6 fC a gate. The bench therefore also prints the group's current with its bias on
the same rail. At ss and -40 C, where the CSL drivers are slowest and the outputs are still
falling in the first window, that rail moves by 6.65% and its peak stands only 9.29 times below
the kit group's. No circuit of the study removes that charge, since it is set by each source's
gate-drain capacitance. Holding VBP to VSS instead would put the difference between the bounce
of the two rails onto every source's gate drive, which was not simulated. tests/group_rail.test
holds both cases as listed misses.

