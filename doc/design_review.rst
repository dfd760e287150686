Design review findings
======================

The plan of the library was reviewed before any cell was drawn (findings R1 to R9), and a second
review of the plan and the specification followed (cases C1 to C5). The fix of the group supply
was reviewed twice: the plan's amendment (A1 to A4) and the circuit that the library draws (B1
to B5). Each finding is listed with the
case that fails, its severity, the fix or the reason for none, and the test or run that covers it.
Where that test is not built yet, the table says so, and the item stands in signoff/pending.

Runs named below: *signoff run* is ``signoff run signoff/sg13g2_csl.toml`` as CI runs it on a clean
clone (recorded in doc/runtime.md); *drives run* is ``make drives``; *tests* is ``tclsh tests/all.tcl``;
*study run* is ``make study`` (doc/group_study.md).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Liberty thresholds at fixed shares of VDD fall outside the FSCL levels: at ss, 1.08 V and
       125 C the 40% point is 0.432 V, below an FSCL low level of about 0.49 V, so no slew can be
       measured.
     - blocker
     - Each corner's Liberty file takes its thresholds from that corner's simulated levels (delay
       at mid-swing, slew at 20% and 80% of the swing). signoff's arcs check drives an input
       with stated levels between those levels and reads the thresholds as shares of them, so
       the CSL files state shares of the swing (50%, 20% and 80%), not of VDD, and their header
       gives the volts. The input levels are those of a driving csl_inv_1 at each corner, kept
       once in the library's ``levels``, and char/char.tcl refuses levels more than 2 mV from
       the driving gate's.
     - Tests ``liberty-thresholds-typical`` and ``liberty-thresholds-slow`` simulate the driving
       gate at tt, 27 C and ss, 125 C and find every threshold of the committed CSL files at
       least 15% of the swing inside its levels; ``liberty-threshold-past`` (14%) fails and
       ``liberty-threshold-inside`` (16%) passes. signoff's arcs check passes every CSL logic
       cell at tt and ss but three csl_nand3_1 slews, which it takes on the cell's own output
       levels (pending, 'tool:'); ``char-arc-thresholds`` and the ``liberty-nand3-slew-stated``
       tests hold outputs to the stated thresholds. The FSCL library and its arcs at ss come with
       the FSCL cells (pending).
   * - R2
     - A device wider than its row region (about 1 um of NMOS and 1.2 um of PMOS Activ) is either
       refused or drawn as one finger into the well.
     - major
     - Every device is drawn as fingers of one width per role, with the NMOS finger limited to
       0.67 um by the gate contacts above it. Every source is a whole number of 1.2 um by 1 um unit
       fingers of the csl_bias diode (5 uA each). The cell width limit is 64 sites.
     - Tests ``generator-past-width`` (95 uA at Gv = 5.9 and VOH = 0.60 V needs 65 sites and is
       refused, naming I and its range), ``generator-at-width`` (90 uA is drawn),
       ``generator-part-unit``, ``generator-gv-past-width``, ``generator-voh-past-width`` and, for
       the gates, ``generator-nand3-past-width`` and ``generator-nor2-past-width``. The drives run
       takes inverters of 40 uA (4 I0) and 90 uA, the largest NAND3 (10 uA) and a NAND3 of the
       narrowest fingers that the generator accepts through signoff's drc, lvs and lef checks, in
       CI, and csl_inv_4 passes every drawn check of the signoff run. A diode finger under 0.30 um
       broke Act.b and Gat.d (a 5 uA inverter, drawn from the generator in a check of the range
       ends), so such fingers are refused (``generator-voh-past-width``,
       ``generator-unit-current``).
   * - R3
     - The characterisation fixture shares the cell's VDD, so the bias branch adds 10 to 20 uA to
       the gate's own 10 uA and the leakage is 2 to 3 times too high.
     - major
     - The fixture's csl_bias and IREF are fed from their own supply VDDB, in the sign-off
       configuration (``fixture`` of the library, used by the logic check) and in
       benches/bias.sp, benches/levels.sp and benches/margins.sp, where drivers and loads take a
       third supply. Energy follows signoff's rule or is declared under ``differs``.
     - The fixture is built, and the logic and arcs checks run with it (signoff run). char/char.tcl
       takes the same fixture from the configuration. Test ``char-inverter-leakage`` finds the
       leakage of csl_inv_1 in the committed typical Liberty within 5% of I0 x VDD = 12 uW in each
       state (12.23 uW and 12.51 uW), and signoff's arcs check finds every leakage state of every
       logic cell within its factor of 1.35. Energy follows signoff's rule, and its arcs check
       passes it for every logic cell at tt and ss, so nothing is declared under ``differs``.
   * - R4
     - One shared VBP couples every switching output into every current source, so the
       disturbance grows with the square of the group size.
     - major
     - A group bench of 16 csl_inv_1 on one csl_bias against 16 sg13g2_inv_1, with a gated kick
       row of plus or minus 20 mV and a reported charge ratio, and a rule of one csl_bias for at
       most 16 units of I0, checked in the block. csl_bias carries a MOS capacitor on VBP of 19
       fingers of 1.2 um by 1 um, which makes it 63 sites wide: with the 16 fingers of 1.2 um by
       0.5 um drawn first, the kick reached -22.0 mV at ss.
     - benches/group.sp on the extracted cells (signoff run): bias_kick is met, from -14.6 mV to
       +12.8 mV at tt and from -17.3 mV to +14.9 mV at ss over the four temperatures.
       tests/group.test checks the bench's figures against stand-in cells of known response.
       tools/check_domains.tcl, which enforces the 16-unit rule, is not built yet (pending).
   * - R5
     - Yosys removes the FSCL branch of the routed block, whose outputs reach no port.
     - major
     - The structural netlist goes to the flow with synthesis bypassed, and both FSCL outputs go
       to block ports.
     - Not built yet: the routed block is pending (row ``routed``).
   * - R6
     - The FSCL headroom figure needs device operating points, which an extracted netlist cannot
       name.
     - major
     - A replica tail device in the bench gives the knee, and the margin is built from node
       voltages only.
     - Not built yet: the FSCL cells and benches/fscl.sp are pending (row ``fscl_headroom``).
   * - R7
     - A signed figure under a lone maximum fails when it meets the maximum only by being
       negative.
     - major
     - Every signed row has two-sided limits: supply_step, conv_supply_step, bias_accuracy,
       bias_kick, bias_kick_conv, bias_kick_mixed, group_supply and routed_bias_kick.
     - ``signoff validate`` on the spec file (every signoff run) and the bias bench on the
       extracted cells: bias_accuracy is met at both corners, from +1.9% to +4.8% at tt and from
       -4.1% to -0.2% at ss, over -40, 27, 125 and 150 C (signoff run). supply_step is met, from
       +2.1% to +3.9%. The new row group_vdd_step has two-sided limits. The noise bench's binding
       figure, spike_ratio, is a ratio of two peak magnitudes and cannot be negative; it is met
       from 25.4 to 248 over tt and ss and the four temperatures (signoff run of ``make test`` on
       commit 9224011). Its delay can be negative in the Liberty at slow input slews, where the
       output switches before the input reaches mid-swing, and row delay is a reported one.
   * - R8
     - The FSCL swing is below its 0.20 V row at -40 C with xi = 0.8.
     - major
     - xi and beta_D are chosen at -40 C and the PMOS headroom is then checked at ss, 1.08 V
       and 150 C.
     - size/fit.tcl refuses a fit whose Vt at -40 C does not lie 20 mV to 90 mV above Vt at
       27 C, and one whose two temperatures give one curve; tests ``fit-rise-limits`` and
       ``fit-same-curve`` cover both. The fits of ``make fits`` rise by 48 mV at tt and 47 mV at
       ss. The FSCL cells and their bench are not built yet (pending).
   * - R9
     - Table I's VM, as copied, disagrees with its derivation from the currents.
     - minor
     - Each expression is checked at one point against an ngspice DC sweep, and the datasheet
       states the form that holds.
     - tests/table1.test sweeps the extracted csl_inv_1 with its csl_bias at tt, 27 C. VM from
       size/table1.tcl, Vt + (VOH - Vt) / sqrt(1 + Gv), lies 0.3 mV from the sweep
       (``table1-sweep-vm``), and the printed form lies 182 mV away (``table1-sweep-vm-printed``
       asserts more than 100 mV). VOH, VOL and VIL meet 20 mV. VIH misses it by 8 mV and stands
       in tests/misses.

Second review
-------------

The cases below came from reading the plan and the specification. C1 concerns a check that is not
written yet, so no simulation bears on it. C2 to C5 were first shown with the shortest simulation
that could show each: schematic ngspice runs of csl_inv_1, csl_bias and a
sketched csl2cmos first stage, with an ideal 10 uA IREF, at tt (1.2 V, 27 C) and ss (1.08 V,
125 C). That study used an earlier sizing of the sources (MP 4 um by 1.5 um in four fingers, the
bias mirror 2.7 um by 3 um, no capacitor or capacitors of 100, 300 and 634 fF), so its numbers
show the size of each effect, not the figures of the drawn cells. The study's decks are not kept
in the repository. The figures of the drawn cells come from the benches on the extracted netlists,
as each bench is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The domain check passes an FSCL output that drives a CSL gate or csl2cmos, which cannot read
       an FSCL low level of about 0.45 V. Neither pin belongs to a kit cell, and DRC and LVS pass.
     - major
     - Every signal pin has a level type (CMOS, CSL, FSCL), and tools/check_domains.tcl fails every
       driver and receiver pair that is not on the allowed list of doc/rules.md.
     - tools/check_domains.tcl refuses both pairs by its level table (tests domains-fscl-to-csl
       and domains-fscl-to-csl2cmos of tests/check_domains.test, on stand-in cells) and runs on
       the routed block in CI. No FSCL cell is drawn yet, so the rows
       ``library:domains:fscl_to_csl`` and ``library:domains:fscl_to_csl2cmos`` stay pending.
   * - C2
     - No binding row limits the supply current while a group switches. In the study, 16
       csl_inv_1 switching together moved the supply current, averaged over the first 1 ns
       window after the edge, by +16.6 uA and -16.2 uA on 162 uA at tt without a capacitor
       (about 10%), and by 10 uA with 634 fF. The bias_kick row passed at tt (-16.8 mV and
       +15.2 mV) and the settled step was 1.8%. The integrated charge of the recovery, about
       235 fC at tt, does not shrink with the capacitor, which lowers the kick but lengthens the
       recovery.
     - major
     - A binding row group_supply (plus or minus 5% for the current of 16 gates averaged over each
       1 ns window from 1 ns to 10 ns after an edge, both directions). spike_ratio is binding at a
       minimum of 10. The circuit fix (a lower VBP impedance, or fewer units for each csl_bias) is
       open: no capacitor of the study meets the row.
     - Rows group_supply and spike_ratio are in the specification. benches/group.sp measures
       group_supply on the extracted cells (signoff run). It was missed until every csl_bias got
       three csl_biascap (B1 to B5 below) and is now met. The group charge over 50 ns is
       about that of 16 sg13g2_inv_1 (ratio 1.0 to 1.1 on the edge that charges the CMOS
       outputs, at tt), so the recovery of VBP, not the edge itself, dominates. The noise bench
       for spike_ratio is pending.
   * - C3
     - The first stage of csl2cmos as planned switches its bias current off with the data. In the
       study its current was 10.3 uA with A high and 0.001 uA with A low at tt, a step of 100%,
       and no row covered it.
     - major
     - The first stage keeps I0 flowing in both states: the source feeds a PMOS pair that steers
       I0 into the output node or into a dummy branch, with a weak keeper on the output node. In
       the study this stage changed its supply current by at most 0.54% over -40 to 150 C at tt
       and ss. The rule is in doc/rules.md, and a row conv_supply_step (plus or minus 5%) applies
       the step limit to csl2cmos_1.
     - Not built yet: csl2cmos_1 is pending (``library:cell:csl2cmos_1``), and so is its row
       (``conv_supply_step``).
   * - C4
     - A csl2cmos counts as one bias unit, but its source leaves saturation when its output rises.
       In the study 16 such first stages kicked VBP by -122 mV and +93 mV at tt without a
       capacitor (-73 mV and +61 mV with 634 fF), against -17 mV and +15 mV for 16 csl_inv_1. A
       mixed group of 8 and 8 gave -71 mV and +58 mV.
     - major
     - Rows bias_kick_conv (16 csl2cmos_1) and bias_kick_mixed (8 and 8), each plus or minus 20 mV.
       The steered first stage of C3 keeps its source saturated: in the study 16 of them kicked
       VBP by +13.5 mV and +8.6 mV at tt without a capacitor. check_domains counts a converter by
       its measured kick weight.
     - Not built yet: both rows are pending with csl2cmos_1.
   * - C5
     - VBP is routed like any signal, beside full-swing CMOS nets. In the study 10 fF from a clock
       edge of 1.2 V in 50 ps onto VBP kicked it by 15 mV with 16 gates on the bias, by 51 mV with
       4 gates and by 131 mV with 1 gate (tt, no capacitor). The bias_kick row has no block wiring,
       and the routed check runs only DRC and LVS.
     - major
     - VBP and VBN are routed with a shield or a wide spacing (doc/rules.md), and a row
       routed_bias_kick (plus or minus 20 mV) judges the bias nets of the extracted block with
       the CMOS nets beside them switching.
     - The routed block (doc/block.md) routes VBP and the reference net under a rule of twice the
       minimum spacing, and row routed_bias_kick is met on its OpenRCX parasitics (0.07 mV at tt)
       and, as a second estimate with every parallel run as a plate of the kit's stack, within
       0.96 mV. The router keeps the rule except at pin access, where VBP passes a data net at
       0.235 um, so ``library:domains:bias_routing`` stays pending.

Group supply fix
----------------

A1 to A4 are the findings of the review of the plan's amendment, which proposed a PMOS
capacitor in every gate from A to VBP. The study of doc/group_study.md then compared circuits
that act on VBP or on the source, and the library draws the passive one: csl_bias unchanged, with
three csl_biascap (64 sites each, PMOS and NMOS capacitors of 4.52 um fingers) on its VBP net.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - 16 csl_inv_1 fed by kit cells: their 1.2 V input swing over-corrects a neutraliser sized
       for a CSL swing, about 10% deviation and a 27 mV to 34 mV kick.
     - blocker
     - No neutraliser. The hold capacitors act on VBP whatever drives the gates, and the
       kit-driven group has rows of its own.
     - Rows group_supply_kit and bias_kick_kit on the extracted cells (signoff run): met, at most
       3.04% and 4.11 mV.
   * - A2
     - NAND and NOR outputs move for one input or for all, so no neutraliser size passes (at best
       5.2% at ss for nand2, 6.9% for nand3).
     - blocker
     - The hold capacitors act on VBP for every gate kind.
     - Rows bias_kick_gates and group_supply_gates on 4 of each extracted gate kind at its
       worst input pattern (signoff run of CI of 62a07fa): the kick is met at 4.31 mV, the
       supply is missed at 5.75% at ss, -40 C and stays pending. With four to six hold
       capacitors it still reaches 5.18% to 4.52% (doc/group_study.md).
   * - A3
     - A csl2cmos first stage that swings rail to rail couples at least 3.4 times a gate's charge
       into VBP.
     - blocker for the converter
     - The converter's first stage steers I0 between two branches (doc/rules.md).
     - Not built yet: csl2cmos_1 and rows bias_kick_conv, bias_kick_mixed and group_supply_conv
       are pending.
   * - A4
     - One figure for several groups lets a group that is never simulated pass.
     - major
     - benches/group.sp prints each group's figures under their own names, and a figure that is
       not printed fails its row.
     - Signoff run: the _conv and _mixed figures are reported as not measured and stand in
       signoff/pending; tests/group.test checks every figure that the bench prints against
       stand-ins with hand-worked values.

One reviewer, given the requirements and the chosen circuit, worked the cases B1 to B5 with
schematic ngspice runs that are not kept. The numbers in the failing cases are the reviewer's;
the last column names what this project ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Nothing makes a user place the three capacitors. With two, 16 csl_inv_1 deviated by 4.15%
       at ss, -40 C (schematic), about 4.9% when scaled to the extracted cells; with one, 6.11%;
       with none, 11.56%.
     - major
     - doc/rules.md requires three csl_biascap on the VBP net of every csl_bias, and
       tools/check_domains.tcl will count them. The group bench places them.
     - Planted fault ``biascap_missing`` (two of the three capacitors dropped from the bench) must
       fail row group_supply (signoff run). The count in tools/check_domains.tcl is not written
       yet (pending row ``library:domains:biascap_count``).
   * - B2
     - The bench feeds csl_bias and its capacitors from their own supply, so the charge that the
       outputs couple into VBP returns through the capacitors' VDD pins and is not seen. On one
       rail with the gates, the spike ratio at ss, -40 C fell from 31.1 to 11.8 (schematic).
     - major
     - Not fixed: the charge is set by each source's gate-drain capacitance and reaches the rail
       through whatever holds VBP, so no circuit of the study removes it. The rows judge the
       gates' own supply, as the bench did before; the shared rail is reported beside them.
     - benches/group.sp prints supply_dev_rail_pct and spike_ratio_rail. tests/group_rail.test
       runs the extracted cells at ss, -40 C: 6.65% and a ratio of 9.29 on the shared rail, two
       listed misses (``group-rail-supply``, ``group-rail-spike``).
   * - B3
     - VBP now recovers with a time constant of 34 ns to 48 ns, so the 50 ns charge window of
       group_charge took in only 62% to 75% of the excess charge.
     - minor
     - Holds of 300 ns and a charge window of 250 ns, five time constants.
     - benches/group.sp; tests/group.test checks the charge ratio against stand-ins.
   * - B4
     - After power-up, a gate's current settles within 1% in 215 ns to 275 ns instead of 62 ns to
       78 ns. No row covers it.
     - minor
     - Stated in the datasheet.
     - benches/bias.sp prints startup_ns_caps and startup_ns_bare at every corner and
       temperature (signoff run); tests/bench.test checks both against a stand-in with a known
       time constant.
   * - B5
     - The three capacitors take 348 um2 per csl_bias whatever the number of units it serves: 21.8
       um2 for each of 16 units, 87 um2 for each of 4.
     - minor
     - Stated in the datasheet. A smaller domain could carry fewer capacitors, which was not
       simulated, so the rule asks for three.
     - doc/datasheet.md, Group supply.


Shared rail
-----------

S1 to S5 are the findings of the review of the shared-rail rows, which had taken a PMOS cascode
with its VBC hold to VSS as the leading candidate. The study of doc/group_study.md compared two
cascodes and a resizing of the gates on the shared rail with the VDD step, and the library draws
the resizing: a unit finger of 1.05 um, logic devices 0.4 um long and NAND stacks at Gv 4.5 and
4.0, with csl_bias and its three csl_biascap unchanged and no pin added.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The rows kept the old figure names, so a bench that summed only the gates' current still
       passed them.
     - major
     - The shared-rail rows read their own figures, and the bench prints them for the
       CSL-driven, kit-driven and mixed groups with the bias and hold current in each sum.
     - benches/group.sp; tests/group.test checks each new figure against stand-ins with
       hand-worked values, and ``group-supply-rail-gates-only`` shows that a sum without the bias
       and hold current misses them.
   * - S2
     - A VBC that follows VSS moves the current by 1.0% to 1.2% for 10 mV of VDD.
     - major
     - The bench steps the shared VDD of two held groups; the chosen circuit has no VBC. The
       cascode with VBC held 93% to VSS missed the step at seven of eight points (1.65%).
     - row group_vdd_step, benches/group.sp (vdd_step_pct); tests/group.test with stand-ins;
       doc/group_study.md.
   * - S3
     - With VBC held to VDD the cascode does not raise the shared-rail spike ratio.
     - major
     - No cascode was chosen. The resizing moves the charge at Y earlier and lowers it.
     - row group_spike_ratio (signoff run); doc/group_study.md.
   * - S4
     - A MOS hold on a VSS-referenced VBC works in depletion.
     - major
     - study/group/run.py reports each hold's small-signal capacitance at ss, -40 C, and the
       cascode variants' areas count their depletion holds (2.86 pF and 3.55 pF measured).
     - tests/study.test ``study-hold-second-run`` checks the reported capacitance against a
       second run with 3 pF more.
   * - S5
     - A cascode well tied to its source breaks the template.
     - major
     - Every variant of the study keeps its wells on VDD.
     - study/group/cascode_split.sp, cascode_long.sp.

One reviewer, given the requirements and the chosen sizing, worked the cases T1 to T5 with
ngspice runs on the extracted cells that are not kept. The numbers in the failing cases are the
reviewer's; the last column names what this project ran.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A NAND switched on the input at the foot of its stack, its other inputs high, falls later,
       because its inner nodes fall with Y: the mixed group reached 5.80% at ss, -40 C and 5.33%
       at 27 C, where switching on A gave 4.77% and 4.21%.
     - major
     - The bench now switches each NAND on its foot input, the worst pattern. Row
       group_supply_gates misses at ss, -40 C and 27 C and stands in signoff/pending.
     - benches/group.sp (signoff run); the local run of the bench on the extracted cells gave
       5.80%, 5.33%, 4.86% and 3.99% at ss -40, 27, 125 C and tt -40 C.
   * - T2
     - The Liberty and Verilog views were not rebuilt with the change.
     - major
     - Rebuilt (make liberty) before the review's runs ended; the rebuilt check compares them.
     - signoff run, check rebuilt; tests/char.test ``char-vbp-capacitance``.
   * - T3
     - Table I sizes ML from a fit of sg13_lv_nmos at 0.5 um, but ML is drawn at 0.4 um, where
       the reviewer's sweep put Vt 16 mV higher and the current at VGS = 0.6 V 13% lower, so the
       stated Gv is not the ratio built and NMH fell 23 mV where Table I predicts no change.
     - minor
     - Not fixed: a fit at the logic length and a check of it in the generator are owed. The
       levels and margins are judged on the extracted cells, not on Table I.
     - rows nmh and nml (signoff run); the stretch row voh_table1.
   * - T4
     - At ff, 1.2 V, -40 C, outside the specification's corners, NMH of csl_inv_2 is 0.0996 V.
     - minor
     - Not fixed: ff is not a corner of the specification. Stated in the datasheet.
     - none; the reviewer's run only.
   * - T5
     - bias_accuracy holds at the nominal corners only: +6.60% at ff, -40 C, and 4 of 12 seeded
       mismatch samples at tt, 27 C past +5%.
     - minor
     - Not fixed: the row judges tt and ss without mismatch. A longer source would cut the
       mismatch.
     - row bias_accuracy (signoff run); the reviewer's runs only for ff and mismatch.
