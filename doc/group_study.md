# Group supply study

When 16 gates on one csl_bias switch together, every output couples the charge of its source's
gate-drain capacitance into VBP, and the kick on VBP moves all 16 sources at once. The first
part of this study chose three csl_biascap on every VBP net, judged on the gates' own supply. In
a row the gates share VDD and VSS with their csl_bias and its capacitors, and there the charge
that the outputs couple into VBP returns through the capacitors' VDD pins while the outputs are
still moving. The group rows now judge that shared rail, and the section The shared rail below
chooses the sizing that meets them. The sections after it record the first part.

## The shared rail

### What moves the shared supply

At ss, 1.08 V the outputs of the earlier cells fell 1.0 ns (csl_inv_1) to 1.4 ns (csl_nand3_1 on
input A) after the input edge, so most of each edge lay in the first judged window, from 1 ns to
2 ns. Three parts of the supply moved in that window: the charge through the hold capacitors'
VDD pins, the junction and wiring charge of Y to VDD, and the lasting extra current of every
source while VBP recovers from its kick. The waveforms of a copy of the bench on the schematic
with the extracted wiring (not kept), at ss, -40 C after the outputs fall, put them at about
3.0%, 1.9% and 3.3% for 16 csl_inv_1, and 4.6%, 2.7% and 3.3% for the mixed group. Every part is set by the charge at Y
and by how late it moves. A hold referenced to VSS removes the first part but leaves VBP behind
a VDD step, so a hold split between the rails removes at most a tenth of it within the 1% of
group_vdd_step (5% for 10 mV with the whole hold on VSS).

### Method

study/group/run.py runs the bench that signoff runs on each variant, now printing every group
figure on the shared rail and the change of the held groups' supply after a 10 mV step of their
VDD. It also reports, for each PMOS of csl_inv_1, the saturation margin (the model's VSD less
its VDSsat) at ss, 1.08 V at -40 C and 150 C with the gate's output high and low, the
small-signal capacitance of VBP (and VBC) at ss, -40 C from an AC current at 100 MHz, which
counts a hold in depletion at its real capacitance, and the MOS gate area of the bias and its
three csl_biascap per unit of I0 and of csl_inv_1's PMOS devices. `--kit` puts the extracted
sg13g2_inv_1 of make extract in place of the kit's schematic, as signoff simulates it.

Schematics miss the wiring of the layout. With the earlier cells as extracted, the runner gives
the figures of the sign-off run exactly, with the earlier schematic alone it gives 3.66% where
the extracted cells give 6.42%, and with the extracted wiring capacitances of each cell added to
the schematic (the Cw lines of make extract) it gives 8.12%. Every variant below carries that
wiring, so its figures lean to the pessimistic side, and the chosen sizing was judged again on
its own extracted cells.

### Circuits compared

Runs of study/group/run.py with `--kit build/extracted/sg13g2_inv_1.spice` at tt and ss and
the four temperatures, on the sources of bc2f110 (run folders under /tmp, not kept). Each figure
is the worst over the eight points and both edges or steps; the spike ratio takes the least.

| variant | circuit | group_supply (%) | group_supply_kit (%) | group_supply_gates (%) | group_spike_ratio | group_vdd_step (%) | bias_kick (mV) | bias current (uA) |
|---|---|---|---|---|---|---|---|---|
| earlier cells, extracted | three csl_biascap, MP 2 x 1.2u/1u, ML at 0.5 um | 6.42 | -4.12 | 9.14 | 9.00 | 0.49 | -4.33 | 20.25 |
| earlier cells, schematic with wiring | as above | 8.12 | -4.89 | 10.61 | 8.35 | 0.42 | -5.05 | 20.25 |
| cascode_split | PMOS cascode MC 2.4u/0.15u below MP 14.4u/0.5u on a second bias VBC from a replica leg, VBC held about 93% to VSS (3.55 pF) | 4.14 | -2.51 | 5.86 | 14.13 | -1.65 | -0.89 | 23.93 |
| cascode_long | MC 2.4u/0.2u below a long MP 12u/1u, VBC a PMOS diode below VDD held by 2.86 pF to VSS, PMOS-only csl_biascap of 32.4u | 3.21 | -2.07 | 4.82 | 16.00 | -0.86 | -0.44 | 23.85 |
| own | MP and bias diode 2 x 0.9u/1u, ML at 0.3 um, bias and hold as before | -2.82 | -2.88 | 4.23 | 11.13 | 0.45 | -4.18 | 20.18 |
| resized (chosen) | MP and bias diode 2 x 1.05u/1u, ML at 0.4 um, csl_nand2_1 at Gv 4.5 and csl_nand3_1 at Gv 4.0 | 4.02 | -3.78 | 6.75 | 9.65 | 0.41 | -4.63 | 20.22 |
| resized cells, extracted | as drawn by the generator | -3.08 | -3.14 | 4.76 | 10.40 | 0.48 | -3.95 | 20.22 |

| variant | saturation margin at ss, -40 C / 150 C (V) | VBP (and VBC) hold at ss, -40 C (pF) | bias gate area per unit of I0 (um2) | PMOS gate area of csl_inv_1 (um2) | extra pin |
|---|---|---|---|---|---|
| earlier cells | MP 0.187 / 0.082 | 2.20 | 11.7 | 2.40 | none |
| cascode_split | MP 0.010 / 0.002, MC 0.141 / 0.003 | 2.47, VBC 3.55 | 53.0 | 7.56 | VBC |
| cascode_long | MP 0.017 / 0.014, MC 0.103 / -0.051 | 5.17, VBC 2.86 | 55.4 | 12.48 | VBC |
| own | MP 0.163 / 0.054 | 2.20 | 11.7 | 1.80 | none |
| resized (chosen) | MP 0.176 / 0.069 | 2.20 | 11.7 | 2.10 | none |

The cascodes keep MP's drain still, so VBP hardly moves, but MC's own gate-drain charge lands on
VBC. Held to VSS, VBC keeps that charge off the VDD pin, and a VDD step then moves MP's drain
against its source: cascode_split misses group_vdd_step at seven of the eight points and
group_supply_gates at every ss point, and cascode_long meets the figures only with MC 51 mV out
of saturation at ss, 150 C, where MP and MC share about 0.40 V above VOH. Both cost a second
bias pin, about 3.3 uA more in every bias and four to five times the bias area. The sizing
attempts of each with the wiring, the worst over the points run (ss at -40 C and 150 C, all eight
for the last of each; runs not kept):

| attempt | group_supply (%) | group_supply_gates (%) | spike ratio | group_vdd_step (%) | margins MP; MC at -40 C / 150 C (V) |
|---|---|---|---|---|---|
| split: MP 9.6u/0.5u, MC 3.6u/0.13u, VBC diode at 10 uA, 0.45 pF | 11.90 | 13.64 | 7.02 | -1.13 | |
| split: MP 14.4u/0.5u, MC 2.4u/0.2u, VBC diode at 3.3 uA | 4.59 | 6.30 | 13.86 | -1.79 | MC -0.006 at 150 C |
| split: replica leg, VSS hold 100u/2u | 5.66 | 7.34 | 12.27 | -1.65 | |
| split: a quarter of the hold to VDD | 4.79 | 7.09 | 10.73 | -1.31 | |
| split: chosen of its direction | 4.14 | 5.86 | 14.13 | -1.65 | 0.010 / 0.002; 0.141 / 0.003 |
| long: MC 18u/0.2u, 1.08 pF VBC hold | 29.74 | 27.43 | 4.94 | -1.38 | 0.004 / 0.025; 0.166 / 0.000 |
| long: MP 24u/1u, MC 2.4u/0.13u | 9.11 | 10.49 | 9.98 | -2.22 | -0.012 / 0.007; 0.167 / 0.002 |
| long: MC 2.4u/0.2u, PMOS-only csl_biascap | 4.71 | 6.55 | 13.57 | -1.05 | 0.023 / 0.017; 0.118 / -0.028 |
| long: MP 12u/2u | 3.81 | 5.67 | 14.68 | -0.85 | 0.008 / 0.007; 0.084 / -0.083 |
| long: chosen of its direction | 3.21 | 4.82 | 16.00 | -0.86 | 0.017 / 0.014; 0.103 / -0.051 |

The third direction acts on the charge at Y itself. A shorter ML carries the same W/L with less
gate area, so a driving gate's output rises sooner and the outputs fall before or early in the
first window, and a narrower source couples less charge into VBP and has less drain junction on
Y. It needs no pin and no current.

### Sizing on extracted cells

The schematic own variant met every group row with room, so the sizings below were drawn by the
generator, extracted, and run with the level, margin, bias and group benches of signoff (signoff
run --only spec with a configuration of those four benches, on the cells built from each sizing
from the sources of bc2f110; run folders not kept). Each figure is the worst over the eight
points (NMH and bias_accuracy over every cell and input).

| unit finger | ML length | NAND Gv | group_supply (%) | group_supply_gates (%) | group_spike_ratio | NMH (V) | bias_accuracy (%) |
|---|---|---|---|---|---|---|---|
| 1.2 um | 0.5 um | 5.9 | 6.42 | 9.14 | 9.00 | 0.128 | -4.08 to 4.81 |
| 0.9 um | 0.3 um | 5.9 | 1.94 | 2.58 | 12.64 | 0.069 | -5.87 to 3.61 |
| 1.2 um | 0.4 um | 5.9 | 3.53 | 6.21 | 9.48 | 0.105 | -4.08 |
| 1.05 um | 0.4 um | 5.9 | 2.94 | 5.36 | 10.41 | 0.105 | -4.56 |
| 0.95 um | 0.4 um | 4.5, 4.0 | 2.57 | 4.25 | 11.22 | 0.105 | -5.36 |
| 1.05 um | 0.4 um | 4.5, 4.0 (chosen) | 2.94 | 4.76 | 10.40 | 0.105 | -4.56 to 4.26 |
| 1.05 um | 0.4 um | 4.0, 3.5 | 2.94 | 4.79 | 10.42 | 0.105 | -4.56 |

The threshold of sg13_lv_nmos rises as its length falls below 0.5 um (the stack measurement of
size/stack.tcl gives about 0.29 V at 0.5 um, 0.30 V at 0.4 um and 0.33 V at 0.3 um), so VIH rises
and NMH falls: 0.069 V at 0.3 um, and 0.091 V and 0.097 V at 0.35 um with VOH raised to 0.62 V
or Gv raised to 6.5. A narrower source loses bias accuracy at ss, where its VDSsat is higher:
-5.87% at 0.9 um and -5.36% at 0.95 um. The chosen sizing keeps ML at 0.4 um and the unit finger
at 1.05 um, and lowers the Gv of the NAND stacks, whose NMH has room (0.161 V and 0.179 V in the
earlier cells), so that their inputs load the driving gate less. Its margins are thin:
group_supply_gates 4.76% at ss, -40 C, the spike ratio 10.40 at ss, 27 C, and bias_accuracy
-4.56% at ss, 150 C. A layout that keeps the output strap away from MP's gate bar would add
margin to the first two, because the extracted cells carry 0.22 fF from Y to VBP where the bar
passes under the strap. With the schematic and the earlier wiring the resized gates miss
group_supply_gates and the spike ratio (6.75% and 9.65), which shows how much of the margin
rests on the drawn wiring.

The sizings above switch each NAND on input A. The design review of the chosen sizing (T1 in
doc/design_review.rst) found a worse pattern: a NAND switched on the input at the foot of its
stack, its other inputs high, falls later, because its inner nodes fall with Y. The bench now
switches the NANDs that way. Local runs of it on the resized extracted cells gave the mixed group
5.80%, 5.33%, 4.86% and 3.99% at ss -40, 27 and 125 C and tt -40 C, and with NAND stacks at
Gv 4.0 and 3.5 5.67% and 5.21% at ss -40 and 27 C (run folders not kept). Row
group_supply_gates therefore misses at ss, -40 C and 27 C and stands in signoff/pending with
these attempts: the earlier cells (9.14%), the two cascodes (5.86% and 4.82%, the latter with MC
out of saturation), the resized cells and the lower NAND Gv.

A domain of 32 csl_inv_1 on one csl_bias with three csl_biascap, twice the rule's 16 units, gave
on the shared rail 5.00% at ss, -40 C, 4.54% at ss, 27 C and 3.88% at tt, 27 C, with kicks of up
to 6.7 mV, in local runs of the bench with 16 more gates in the CSL-driven group on the resized
extracted cells (not kept). The 16-unit rule holds that row at 2.94%.

### Cost

| per unit of I0 | earlier cells | chosen |
|---|---|---|
| csl_inv_1 | 10 sites, 18.14 um2 | 10 sites, 18.14 um2 |
| csl_nand2_1 | 28 sites, 50.80 um2 | 19 sites, 34.47 um2 |
| csl_nand3_1 | 56 sites, 101.61 um2 | 31 sites, 56.25 um2 |
| csl_nor2_1 | 17 sites, 30.85 um2 | 16 sites, 29.03 um2 |
| bias share (csl_bias and three csl_biascap over 16 units) | 28.92 um2 | 28.92 um2 |
| bias current of a csl_bias | 20.25 uA | 20.18 uA |
| power of csl_inv_1 with its bias share at 1.2 V | 13.5 uW | 13.5 uW |

The sizing costs no area, current or pin; the NAND cells shrink, because their stacks are both
shorter and at a lower Gv.

## The gates' own rail

The rest of this document is the first part of the study, on the gates' own supply.

## Method of the first part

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

## Shared rail in the first part

In the first part the rows judged the gates' own supply, with csl_bias and its capacitors on a
supply of their own. The bench also printed the group's current with its bias on the same rail,
which moved by 6.65% at ss, -40 C with a peak only 9.29 times below the kit group's. The section
The shared rail above is the study that followed, now that the rows judge that rail.
