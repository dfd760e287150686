* csl_bias source accuracy: unit gate current at VOH and at VOL against I0

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}

* reference, on its own supply
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias

* drivers give the gates under test a CSL low and a CSL high
xd1 0 n1 vbp vdda 0 csl_inv_1
xd2 n1 n2 vbp vdda 0 csl_inv_1

* gates under test, each on its own supply branch, each loaded by a like gate
vhigh vdd dhigh 0
xhigh n2 yhigh vbp dhigh 0 csl_inv_1
xloadh yhigh ohigh vbp vdda 0 csl_inv_1
vlow vdd dlow 0
xlow n1 ylow vbp dlow 0 csl_inv_1
xloadl ylow olow vbp vdda 0 csl_inv_1

* power-up: a csl_bias with its three csl_biascap and a bare csl_bias, each with a unit gate,
* on supplies that ramp up in 10 ns
vup up 0 pwl(0 0 10n {vdd})
iupc up vbnc 10u
xbiasc vbnc vbpc up 0 csl_bias
xcap1 vbpc up 0 csl_biascap
xcap2 vbpc up 0 csl_biascap
xcap3 vbpc up 0 csl_biascap
vcaps up dcaps 0
xgatec 0 ygatec vbpc dcaps 0 csl_inv_1
iupn up vbnn 10u
xbiasn vbnn vbpn up 0 csl_bias
vbare up dbare 0
xgaten 0 ygaten vbpn dbare 0 csl_inv_1

.control
op
let nominal = 10e-6
let error_high = (i(vhigh) / nominal - 1) * 100
let error_low = (i(vlow) / nominal - 1) * 100
echo "current_error_pct = $&error_high"
echo "current_error_pct = $&error_low"
echo "voh_v = $&v(yhigh)"
echo "vol_v = $&v(ylow)"

* time after the start of the ramp from which each gate stays within 1% of its final current
tran 1n 2u
foreach gate caps bare
  let current = i(v$gate)
  meas tran final_charge integ current from=1.9u to=2u
  let error = abs(current / (final_charge / 100n) - 1)
  meas tran settled when error=0.01 cross=last
  let settled_ns = settled * 1e9
  echo "startup_ns_$gate = $&settled_ns"
end
.endc
.end
