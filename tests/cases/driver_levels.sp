* levels of a csl_inv_1 driving a like gate, on a csl_bias of its own, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
.param supply=1.2

vdd vdd 0 {supply}
vddb vddb 0 {supply}
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias
xfirst 0 high vbp vdd 0 csl_inv_1
xsecond high low vbp vdd 0 csl_inv_1
xload low out vbp vdd 0 csl_inv_1

.control
op
let vol = v(low)
let voh = v(high)
echo "vol_v = $&vol"
echo "voh_v = $&voh"
.endc
.end
