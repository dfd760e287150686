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

.control
op
let nominal = 10e-6
let error_high = (i(vhigh) / nominal - 1) * 100
let error_low = (i(vlow) / nominal - 1) * 100
echo "current_error_pct = $&error_high"
echo "current_error_pct = $&error_low"
echo "voh_v = $&v(yhigh)"
echo "vol_v = $&v(ylow)"
.endc
.end
