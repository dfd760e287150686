* group switching: 16 csl_inv_1 on one csl_bias against 16 sg13g2_inv_1, one edge each way

* Each state is held for 150 ns, many VBP time constants, and its last 10 ns give the
* settled values. The charge window of 50 ns takes in the recovery of VBP.
.param hold=150n rise=5n fall={rise+hold} window=50n
.csparam hold={hold}
.csparam rise={rise}
.csparam fall={fall}
.csparam window={window}

* Gear is used because the supply currents ring under the trapezoidal rule. The tight
* tolerances resolve the edges while the 1 ns step carries the holds.
.option method=gear reltol=1e-5 trtol=1

vgroup vgroup 0 {vdd}
vcmos vcmos 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* bias of the group, on its own supply
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias

* bias of the loads and of the level chain
irefl vddl vbnl 10u
xbiasl vbnl vbpl vddl 0 csl_bias

* CSL levels from a chain of like gates
xlevel1 0 high1 vbpl vddl 0 csl_inv_1
xlevel2 high1 low vbpl vddl 0 csl_inv_1
xlevel3 low high vbpl vddl 0 csl_inv_1

* inputs
vedge edge 0 pwl(0 0 {rise} 0 {rise+100p} 1 {fall} 1 {fall+100p} 0)
bin in 0 v = v(low) + (v(high) - v(low)) * v(edge)
ecmos cin 0 edge 0 {vdd}

* one gate of each group with its load
.subckt csl_unit in vbp vgroup vbpl vddl
xgate in y vbp vgroup 0 csl_inv_1
xload y z vbpl vddl 0 csl_inv_1
cload y 0 2f
.ends
.subckt cmos_unit in vcmos vddl
xgate y in vcmos 0 sg13g2_inv_1
xload z y vddl 0 sg13g2_inv_1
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

.control
let stop = fall + hold
tran 1n $&stop

* meas avg misreads windows that hold few time points, so each average is an integral over its span
foreach edge rise fall
  let start = $edge
  let settle_from = start + hold - 10n
  let settle_to = start + hold

  * VBP kick
  meas tran vbp_area integ v(vbp) from=$&settle_from to=$&settle_to
  meas tran vbp_top max v(vbp) from=$&start to=$&settle_to
  meas tran vbp_bottom min v(vbp) from=$&start to=$&settle_to
  let vbp_settled = vbp_area / 10n
  let above = vbp_top - vbp_settled
  let below = vbp_bottom - vbp_settled
  if abs(above) gt abs(below)
    let kick = above * 1000
  else
    let kick = below * 1000
  end
  echo "vbp_kick_mv = $&kick"

  * supply deviation over 1 ns windows
  meas tran settled_charge integ i(vgroup) from=$&settle_from to=$&settle_to
  let settled = settled_charge / 10n
  let worst = 0
  let count = 1
  while count le 9
    let window_from = start + count * 1n
    let window_to = window_from + 1n
    meas tran window_charge integ i(vgroup) from=$&window_from to=$&window_to
    let deviation = (window_charge / 1n / settled - 1) * 100
    if abs(deviation) gt abs(worst)
      let worst = deviation
    end
    let count = count + 1
  end
  echo "supply_dev_pct = $&worst"

  * charge above the settled current
  let charge_to = start + window
  meas tran cmos_settled_charge integ i(vcmos) from=$&settle_from to=$&settle_to
  meas tran csl_charge integ i(vgroup) from=$&start to=$&charge_to
  meas tran cmos_charge integ i(vcmos) from=$&start to=$&charge_to
  let csl_excess = csl_charge - settled * window
  let cmos_excess = cmos_charge - cmos_settled_charge / 10n * window
  let ratio = cmos_excess / csl_excess
  echo "charge_ratio = $&ratio"
end
.endc
.end
