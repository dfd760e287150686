Design review findings
======================

The plan of the library was reviewed before any cell was drawn (findings R1 to R9), and a second
review of the plan and the specification followed (cases C1 to C5). Each finding is listed with the
case that fails, its severity, the fix or the reason for none, and the test or run that covers it.
Where that test is not built yet, the table says so, and the item stands in signoff/pending.

Runs named below: *signoff run* is ``signoff run signoff/sg13g2_csl.toml`` as CI runs it on a clean
clone (recorded in doc/runtime.md); *drives run* is ``make drives``; *tests* is ``tclsh tests/all.tcl``.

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
       at mid-swing, slew at 20% and 80% of the swing).
     - Not built yet: there is no Liberty file. The threshold test and signoff's arcs check on the
       FSCL cells at ss come with characterisation (pending rows ``liberty`` and ``arcs``).
   * - R2
     - A device wider than its row region (about 1 um of NMOS and 1.2 um of PMOS Activ) is either
       refused or drawn as one finger into the well.
     - major
     - Every device is drawn as fingers of one width per role, with the NMOS finger limited to
       0.67 um by the gate contacts above it. Every source is a whole number of 1.2 um by 1 um unit
       fingers of the csl_bias diode (5 uA each). The cell width limit is 64 sites.
     - Tests ``generator-past-width`` (105 uA at Gv = 5 needs 67 sites and is refused, naming I and
       its range), ``generator-at-width`` (100 uA is drawn at 64 sites), ``generator-part-unit`` and
       ``generator-gv-past-width``. The drives run takes inverters of 40 uA (29 sites) and 100 uA
       (64 sites) through signoff's drc, lvs and lef checks, in CI.
   * - R3
     - The characterisation fixture shares the cell's VDD, so the bias branch adds 10 to 20 uA to
       the gate's own 10 uA and the leakage is 2 to 3 times too high.
     - major
     - The fixture's csl_bias and IREF are fed from their own supply VDDB, in the sign-off
       configuration (``fixture`` of the library, used by the logic check) and in
       benches/bias.sp. Energy follows signoff's rule or is declared under ``differs``.
     - The fixture is built and the logic check runs with it (signoff run). The leakage test
       (csl_inv_1 at tt against I0 x VDD within 5%) is not built yet, since there is no Liberty
       (pending row ``liberty``).
   * - R4
     - One shared VBP couples every switching output into every current source, so the
       disturbance grows with the square of the group size.
     - major
     - A group bench of 16 csl_inv_1 on one csl_bias against 16 sg13g2_inv_1, with a gated kick
       row of plus or minus 20 mV and a reported charge ratio, and a rule of one csl_bias for at
       most 16 units of I0, checked in the block. csl_bias carries a 15.4 um2 MOS capacitor on VBP.
     - Rows ``bias_kick`` and ``group_charge`` are written. The group bench and
       tools/check_domains.tcl are not built yet (pending). The schematic study under C2 gives
       the first numbers.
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
       extracted cells: bias_accuracy is met at both corners, from +2.0% to +4.8% at tt and from
       -4.0% to -0.2% at ss, over -40, 27, 125 and 150 C (signoff run).
   * - R8
     - The FSCL swing is below its 0.20 V row at -40 C with xi = 0.8.
     - major
     - xi and beta_D are chosen at -40 C and the PMOS headroom is then checked at ss, 1.08 V
       and 150 C.
     - Not built yet: the FSCL cells, the fit test of Vt over temperature and the FSCL bench are
       pending.
   * - R9
     - Table I's VM, as copied, disagrees with its derivation from the currents.
     - minor
     - Each expression is checked at one point against an ngspice DC sweep, and the datasheet
       states the form that holds.
     - Not built yet: size/table1.tcl and its test come with the fitted sizing.
