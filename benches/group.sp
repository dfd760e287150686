* group switching: 16 csl_inv_1 driven by CSL gates, 16 driven by kit cells and 16 mixed CSL gates, each group on one csl_bias with its hold capacitors, against 16 sg13g2_inv_1; and 16 csl_inv_1 held in each state under a 10 mV step of their VDD

* VBP recovers with a time constant of 35 ns to 48 ns on its hold capacitors. Each state is
* held for 300 ns and its last 10 ns give the settled values; the charge window of 250 ns
* takes in five time constants.
.param hold=300n rise=5n fall={rise+hold} window=250n
.csparam hold={hold}
.csparam rise={rise}
.csparam fall={fall}
.csparam window={window}

* the held groups' VDD steps up by 10 mV at 100 ns and back at 400 ns, each after more
* than five time constants of VBP
.param up=100n down=400n
.csparam up={up}
.csparam down={down}

* Gear is used because the supply currents ring under the trapezoidal rule. The tight
* tolerances resolve the edges while the 1 ns step carries the holds.
.option method=gear reltol=1e-5 trtol=1

* supplies of the groups under test, of their biases, and of drivers and loads; the bias
* and hold capacitors of each switching group have a supply of their own, so that their
* current can be added to the gates' as on the rail that they share in a row
vgroup vgroup 0 {vdd}
vgroupb vgroupb 0 {vdd}
vgroupk vgroupk 0 {vdd}
vgroupkb vgroupkb 0 {vdd}
vgroupg vgroupg 0 {vdd}
vgroupgb vgroupgb 0 {vdd}
vcmos vcmos 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* one shared rail for each held group, gates, bias and hold capacitors together
vheld0 vheldb0 0 {vdd}
vstep0 vheld0 vheldb0 pwl(0 0 {up} 0 {up+100p} 10m {down} 10m {down+100p} 0)
vheld1 vheldb1 0 {vdd}
vstep1 vheld1 vheldb1 pwl(0 0 {up} 0 {up+100p} 10m {down} 10m {down+100p} 0)

* one csl_bias and its three hold capacitors for each CSL group
iref vddb vbn 10u
xbias vbn vbp vgroupb 0 csl_bias
xcap1 vbp vgroupb 0 csl_biascap
xcap2 vbp vgroupb 0 csl_biascap
xcap3 vbp vgroupb 0 csl_biascap
irefk vddb vbnk 10u
xbiask vbnk vbpk vgroupkb 0 csl_bias
xcapk1 vbpk vgroupkb 0 csl_biascap
xcapk2 vbpk vgroupkb 0 csl_biascap
xcapk3 vbpk vgroupkb 0 csl_biascap
irefg vddb vbng 10u
xbiasg vbng vbpg vgroupgb 0 csl_bias
xcapg1 vbpg vgroupgb 0 csl_biascap
xcapg2 vbpg vgroupgb 0 csl_biascap
xcapg3 vbpg vgroupgb 0 csl_biascap
iref0 vddb vbn0 10u
xbias0 vbn0 vbph0 vheld0 0 csl_bias
xcap01 vbph0 vheld0 0 csl_biascap
xcap02 vbph0 vheld0 0 csl_biascap
xcap03 vbph0 vheld0 0 csl_biascap
iref1 vddb vbn1 10u
xbias1 vbn1 vbph1 vheld1 0 csl_bias
xcap11 vbph1 vheld1 0 csl_biascap
xcap12 vbph1 vheld1 0 csl_biascap
xcap13 vbph1 vheld1 0 csl_biascap

* bias of the drivers, the loads and the level chain
irefl vddl vbnl 10u
xbiasl vbnl vbpl vddl 0 csl_bias

* CSL levels from a chain of like gates
xlevel1 0 high1 vbpl vddl 0 csl_inv_1
xlevel2 high1 low vbpl vddl 0 csl_inv_1
xlevel3 low high vbpl vddl 0 csl_inv_1

* one edge each way, at CSL levels and at full swing; every gate under test has a driver of
* its own kind, so its input falls at the rise edge and rises at the fall edge
vedge edge 0 pwl(0 0 {rise} 0 {rise+100p} 1 {fall} 1 {fall+100p} 0)
bin in 0 v = v(low) + (v(high) - v(low)) * v(edge)
ecmos cin 0 edge 0 {vdd}

* The mixed group has its own bias, level chain and input for its drivers, loads and
* holding gates. On the shared ones its edges would move the inputs of the other groups.
irefgl vddl vbngl 10u
xbiasgl vbngl vbpgl vddl 0 csl_bias
xlevelg1 0 highg1 vbpgl vddl 0 csl_inv_1
xlevelg2 highg1 lowg vbpgl vddl 0 csl_inv_1
xlevelg3 lowg highg vbpgl vddl 0 csl_inv_1
bing ing 0 v = v(lowg) + (v(highg) - v(lowg)) * v(edge)

* one gate of each group with its driver and its load
.subckt csl_unit in vbp vgroup vbpl vddl
xdrive in a vbpl vddl 0 csl_inv_1
xgate a y vbp vgroup 0 csl_inv_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt kit_unit cin vbp vgroup vbpl vddl
xdrive a cin vddl 0 sg13g2_inv_1
xgate a y vbp vgroup 0 csl_inv_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt held_unit a vbp vgroup vbpl vddl
xgate a y vbp vgroup 0 csl_inv_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt cmos_unit cin vcmos vddl
xdrive a cin vddl 0 sg13g2_inv_1
xgate y a vcmos 0 sg13g2_inv_1
xload z y vddl 0 sg13g2_inv_1
cload y 0 2f
.ends

* mixed gates at the input pattern that moves the supply of 16 like gates most: a NAND
* switches on the input at the foot of its stack (B of csl_nand2_1, C of csl_nand3_1), with
* its other inputs held high by like gates, because its inner nodes then fall with Y and delay
* it; a NOR switches on both inputs from one driver
.subckt nand2_unit in enable vbp vgroup vbpl vddl
xdrive in b vbpl vddl 0 csl_inv_1
xholda enable a vbpl vddl 0 csl_inv_1
xgate a b y vbp vgroup 0 csl_nand2_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt nand3_unit in enable vbp vgroup vbpl vddl
xdrive in c vbpl vddl 0 csl_inv_1
xholda enable a vbpl vddl 0 csl_inv_1
xholdb enable b vbpl vddl 0 csl_inv_1
xgate a b c y vbp vgroup 0 csl_nand3_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt nor2_unit in vbp vgroup vbpl vddl
xdrive in a vbpl vddl 0 csl_inv_1
xgate a a y vbp vgroup 0 csl_nor2_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends

xcsl1 in vbp vgroup vbpl vddl csl_unit
xcsl2 in vbp vgroup vbpl vddl csl_unit
xcsl3 in vbp vgroup vbpl vddl csl_unit
xcsl4 in vbp vgroup vbpl vddl csl_unit
xcsl5 in vbp vgroup vbpl vddl csl_unit
xcsl6 in vbp vgroup vbpl vddl csl_unit
xcsl7 in vbp vgroup vbpl vddl csl_unit
xcsl8 in vbp vgroup vbpl vddl csl_unit
xcsl9 in vbp vgroup vbpl vddl csl_unit
xcsl10 in vbp vgroup vbpl vddl csl_unit
xcsl11 in vbp vgroup vbpl vddl csl_unit
xcsl12 in vbp vgroup vbpl vddl csl_unit
xcsl13 in vbp vgroup vbpl vddl csl_unit
xcsl14 in vbp vgroup vbpl vddl csl_unit
xcsl15 in vbp vgroup vbpl vddl csl_unit
xcsl16 in vbp vgroup vbpl vddl csl_unit

xkit1 cin vbpk vgroupk vbpl vddl kit_unit
xkit2 cin vbpk vgroupk vbpl vddl kit_unit
xkit3 cin vbpk vgroupk vbpl vddl kit_unit
xkit4 cin vbpk vgroupk vbpl vddl kit_unit
xkit5 cin vbpk vgroupk vbpl vddl kit_unit
xkit6 cin vbpk vgroupk vbpl vddl kit_unit
xkit7 cin vbpk vgroupk vbpl vddl kit_unit
xkit8 cin vbpk vgroupk vbpl vddl kit_unit
xkit9 cin vbpk vgroupk vbpl vddl kit_unit
xkit10 cin vbpk vgroupk vbpl vddl kit_unit
xkit11 cin vbpk vgroupk vbpl vddl kit_unit
xkit12 cin vbpk vgroupk vbpl vddl kit_unit
xkit13 cin vbpk vgroupk vbpl vddl kit_unit
xkit14 cin vbpk vgroupk vbpl vddl kit_unit
xkit15 cin vbpk vgroupk vbpl vddl kit_unit
xkit16 cin vbpk vgroupk vbpl vddl kit_unit

xcmos1 cin vcmos vddl cmos_unit
xcmos2 cin vcmos vddl cmos_unit
xcmos3 cin vcmos vddl cmos_unit
xcmos4 cin vcmos vddl cmos_unit
xcmos5 cin vcmos vddl cmos_unit
xcmos6 cin vcmos vddl cmos_unit
xcmos7 cin vcmos vddl cmos_unit
xcmos8 cin vcmos vddl cmos_unit
xcmos9 cin vcmos vddl cmos_unit
xcmos10 cin vcmos vddl cmos_unit
xcmos11 cin vcmos vddl cmos_unit
xcmos12 cin vcmos vddl cmos_unit
xcmos13 cin vcmos vddl cmos_unit
xcmos14 cin vcmos vddl cmos_unit
xcmos15 cin vcmos vddl cmos_unit
xcmos16 cin vcmos vddl cmos_unit

xgates1 ing vbpg vgroupg vbpgl vddl csl_unit
xgates2 ing vbpg vgroupg vbpgl vddl csl_unit
xgates3 ing vbpg vgroupg vbpgl vddl csl_unit
xgates4 ing vbpg vgroupg vbpgl vddl csl_unit
xgates5 ing lowg vbpg vgroupg vbpgl vddl nand2_unit
xgates6 ing lowg vbpg vgroupg vbpgl vddl nand2_unit
xgates7 ing lowg vbpg vgroupg vbpgl vddl nand2_unit
xgates8 ing lowg vbpg vgroupg vbpgl vddl nand2_unit
xgates9 ing lowg vbpg vgroupg vbpgl vddl nand3_unit
xgates10 ing lowg vbpg vgroupg vbpgl vddl nand3_unit
xgates11 ing lowg vbpg vgroupg vbpgl vddl nand3_unit
xgates12 ing lowg vbpg vgroupg vbpgl vddl nand3_unit
xgates13 ing vbpg vgroupg vbpgl vddl nor2_unit
xgates14 ing vbpg vgroupg vbpgl vddl nor2_unit
xgates15 ing vbpg vgroupg vbpgl vddl nor2_unit
xgates16 ing vbpg vgroupg vbpgl vddl nor2_unit

* the held groups, inputs low and inputs high
xheld0_1 low vbph0 vheld0 vbpl vddl held_unit
xheld0_2 low vbph0 vheld0 vbpl vddl held_unit
xheld0_3 low vbph0 vheld0 vbpl vddl held_unit
xheld0_4 low vbph0 vheld0 vbpl vddl held_unit
xheld0_5 low vbph0 vheld0 vbpl vddl held_unit
xheld0_6 low vbph0 vheld0 vbpl vddl held_unit
xheld0_7 low vbph0 vheld0 vbpl vddl held_unit
xheld0_8 low vbph0 vheld0 vbpl vddl held_unit
xheld0_9 low vbph0 vheld0 vbpl vddl held_unit
xheld0_10 low vbph0 vheld0 vbpl vddl held_unit
xheld0_11 low vbph0 vheld0 vbpl vddl held_unit
xheld0_12 low vbph0 vheld0 vbpl vddl held_unit
xheld0_13 low vbph0 vheld0 vbpl vddl held_unit
xheld0_14 low vbph0 vheld0 vbpl vddl held_unit
xheld0_15 low vbph0 vheld0 vbpl vddl held_unit
xheld0_16 low vbph0 vheld0 vbpl vddl held_unit

xheld1_1 high vbph1 vheld1 vbpl vddl held_unit
xheld1_2 high vbph1 vheld1 vbpl vddl held_unit
xheld1_3 high vbph1 vheld1 vbpl vddl held_unit
xheld1_4 high vbph1 vheld1 vbpl vddl held_unit
xheld1_5 high vbph1 vheld1 vbpl vddl held_unit
xheld1_6 high vbph1 vheld1 vbpl vddl held_unit
xheld1_7 high vbph1 vheld1 vbpl vddl held_unit
xheld1_8 high vbph1 vheld1 vbpl vddl held_unit
xheld1_9 high vbph1 vheld1 vbpl vddl held_unit
xheld1_10 high vbph1 vheld1 vbpl vddl held_unit
xheld1_11 high vbph1 vheld1 vbpl vddl held_unit
xheld1_12 high vbph1 vheld1 vbpl vddl held_unit
xheld1_13 high vbph1 vheld1 vbpl vddl held_unit
xheld1_14 high vbph1 vheld1 vbpl vddl held_unit
xheld1_15 high vbph1 vheld1 vbpl vddl held_unit
xheld1_16 high vbph1 vheld1 vbpl vddl held_unit

.control
let stop = fall + hold
tran 1n $&stop

* meas avg misreads windows that hold few time points, so each average is an integral over its span
foreach edge rise fall
  let start = $edge
  let settle_from = start + hold - 10n
  let settle_to = start + hold
  let peak_to = start + 10n

  * each CSL group: VBP kick, the 1 ns window averages of its supply and its peak over the
  * first 10 ns. Groups 0, 1 and 3 are driven by CSL gates, by kit cells and mixed, on the
  * gates' own supply; groups 2, 4 and 5 are the same groups on the rail that the gates share
  * with their bias and its hold capacitors.
  foreach group 0 1 2 3 4 5
    let bias = v(vbp)
    let supply = i(vgroup)
    if $group eq 1
      let bias = v(vbpk)
      let supply = i(vgroupk)
    end
    if $group eq 2
      let supply = i(vgroup) + i(vgroupb)
    end
    if $group eq 3
      let bias = v(vbpg)
      let supply = i(vgroupg)
    end
    if $group eq 4
      let bias = v(vbpk)
      let supply = i(vgroupk) + i(vgroupkb)
    end
    if $group eq 5
      let bias = v(vbpg)
      let supply = i(vgroupg) + i(vgroupgb)
    end

    meas tran vbp_area integ bias from=$&settle_from to=$&settle_to
    meas tran vbp_top max bias from=$&start to=$&settle_to
    meas tran vbp_bottom min bias from=$&start to=$&settle_to
    let vbp_settled = vbp_area / 10n
    let above = vbp_top - vbp_settled
    let below = vbp_bottom - vbp_settled
    if abs(above) gt abs(below)
      let kick = above * 1000
    else
      let kick = below * 1000
    end

    meas tran settled_charge integ supply from=$&settle_from to=$&settle_to
    let settled = settled_charge / 10n
    let worst = 0
    let count = 1
    while count le 9
      let window_from = start + count * 1n
      let window_to = window_from + 1n
      meas tran window_charge integ supply from=$&window_from to=$&window_to
      let deviation = (window_charge / 1n / settled - 1) * 100
      if abs(deviation) gt abs(worst)
        let worst = deviation
      end
      let count = count + 1
    end

    meas tran top max supply from=$&start to=$&peak_to
    meas tran bottom min supply from=$&start to=$&peak_to
    let peak = max(abs(top - settled), abs(bottom - settled))

    if $group eq 0
      echo "vbp_kick_mv = $&kick"
      echo "supply_dev_pct = $&worst"
      let csl_settled = settled
      let csl_peak = peak
    end
    if $group eq 1
      echo "vbp_kick_kit_mv = $&kick"
      echo "supply_dev_kit_pct = $&worst"
    end
    if $group eq 2
      echo "supply_dev_rail_pct = $&worst"
      let rail_peak = peak
    end
    if $group eq 3
      echo "vbp_kick_gates_mv = $&kick"
      echo "supply_dev_gates_pct = $&worst"
    end
    if $group eq 4
      echo "supply_dev_rail_kit_pct = $&worst"
    end
    if $group eq 5
      echo "supply_dev_rail_gates_pct = $&worst"
    end
  end

  * peak deviation of the kit group's supply, over each CSL peak
  meas tran cmos_settled_charge integ i(vcmos) from=$&settle_from to=$&settle_to
  let cmos_settled = cmos_settled_charge / 10n
  meas tran cmos_top max i(vcmos) from=$&start to=$&peak_to
  meas tran cmos_bottom min i(vcmos) from=$&start to=$&peak_to
  let cmos_peak = max(abs(cmos_top - cmos_settled), abs(cmos_bottom - cmos_settled))
  let spike = cmos_peak / csl_peak
  echo "spike_ratio = $&spike"
  let spike = cmos_peak / rail_peak
  echo "spike_ratio_rail = $&spike"

  * charge above the settled current
  let charge_to = start + window
  meas tran csl_charge integ i(vgroup) from=$&start to=$&charge_to
  meas tran cmos_charge integ i(vcmos) from=$&start to=$&charge_to
  let csl_excess = csl_charge - csl_settled * window
  let cmos_excess = cmos_charge - cmos_settled * window
  let ratio = cmos_excess / csl_excess
  echo "charge_ratio = $&ratio"
end

* each held group, inputs low and then high: the largest change of its shared supply in the
* 1 ns windows from 1 ns to 10 ns after each step of its VDD, up and then down, from the
* settled value over the 10 ns before the step
foreach state 0 1
  if $state eq 0
    let supply = i(vstep0)
  else
    let supply = i(vstep1)
  end
  foreach step up down
    let start = $step
    let settle_from = start - 10n
    meas tran settled_charge integ supply from=$&settle_from to=$&start
    let settled = settled_charge / 10n
    let worst = 0
    let count = 1
    while count le 9
      let window_from = start + count * 1n
      let window_to = window_from + 1n
      meas tran window_charge integ supply from=$&window_from to=$&window_to
      let deviation = (window_charge / 1n / settled - 1) * 100
      if abs(deviation) gt abs(worst)
        let worst = deviation
      end
      let count = count + 1
    end
    echo "vdd_step_pct = $&worst"
  end
end
.endc
.end
