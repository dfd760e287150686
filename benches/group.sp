* group switching: 16 csl_inv_1 driven by CSL gates, 16 driven by kit cells and 16 mixed CSL gates, each group on one csl_bias with its hold capacitors, against 16 sg13g2_inv_1

* VBP recovers with a time constant of 35 ns to 48 ns on its hold capacitors. Each state is
* held for 300 ns and its last 10 ns give the settled values; the charge window of 250 ns
* takes in five time constants.
.param hold=300n rise=5n fall={rise+hold} window=250n
.csparam hold={hold}
.csparam rise={rise}
.csparam fall={fall}
.csparam window={window}

* Gear is used because the supply currents ring under the trapezoidal rule. The tight
* tolerances resolve the edges while the 1 ns step carries the holds.
.option method=gear reltol=1e-5 trtol=1

* supplies of the four groups under test, of their biases, and of drivers and loads; the
* bias of the CSL-driven group has a supply of its own, so that its current can be added to
* the group's as on a shared rail
vgroup vgroup 0 {vdd}
vgroupb vgroupb 0 {vdd}
vgroupk vgroupk 0 {vdd}
vgroupg vgroupg 0 {vdd}
vcmos vcmos 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* one csl_bias and its three hold capacitors for each CSL group
iref vddb vbn 10u
xbias vbn vbp vgroupb 0 csl_bias
xcap1 vbp vgroupb 0 csl_biascap
xcap2 vbp vgroupb 0 csl_biascap
xcap3 vbp vgroupb 0 csl_biascap
irefk vddb vbnk 10u
xbiask vbnk vbpk vddb 0 csl_bias
xcapk1 vbpk vddb 0 csl_biascap
xcapk2 vbpk vddb 0 csl_biascap
xcapk3 vbpk vddb 0 csl_biascap
irefg vddb vbng 10u
xbiasg vbng vbpg vddb 0 csl_bias
xcapg1 vbpg vddb 0 csl_biascap
xcapg2 vbpg vddb 0 csl_biascap
xcapg3 vbpg vddb 0 csl_biascap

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
.subckt cmos_unit cin vcmos vddl
xdrive a cin vddl 0 sg13g2_inv_1
xgate y a vcmos 0 sg13g2_inv_1
xload z y vddl 0 sg13g2_inv_1
cload y 0 2f
.ends

* mixed gates at the input pattern that moves the supply of 16 like gates most: a NAND
* switches on A, with its other inputs held high by like gates, and a NOR switches on both
* inputs from one driver
.subckt nand2_unit in enable vbp vgroup vbpl vddl
xdrive in a vbpl vddl 0 csl_inv_1
xholdb enable b vbpl vddl 0 csl_inv_1
xgate a b y vbp vgroup 0 csl_nand2_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt nand3_unit in enable vbp vgroup vbpl vddl
xdrive in a vbpl vddl 0 csl_inv_1
xholdb enable b vbpl vddl 0 csl_inv_1
xholdc enable c vbpl vddl 0 csl_inv_1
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
  * first 10 ns; group 0 is driven by CSL gates, group 1 by kit cells, group 2 is group 0
  * with its bias and hold capacitors on the same rail, and group 3 is the mixed group
  foreach group 0 1 2 3
    if $group eq 1
      let bias = v(vbpk)
      let supply = i(vgroupk)
    else
      let bias = v(vbp)
      let supply = i(vgroup)
    end
    if $group eq 2
      let supply = i(vgroup) + i(vgroupb)
    end
    if $group eq 3
      let bias = v(vbpg)
      let supply = i(vgroupg)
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
.endc
.end
