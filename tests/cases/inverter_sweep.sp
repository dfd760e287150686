* csl_inv_1 transfer curve with its csl_bias, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 1.2
vddb vddb 0 1.2
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias
vin a 0 0
xgate a y vbp vdd 0 csl_inv_1

.control
dc vin 0 0.9 1m
let gain = deriv(v(y))
let difference = v(y) - v(a)
meas dc voh find v(y) at=0
meas dc vm find v(a) when difference=0
meas dc vil find v(a) when gain=-1 cross=1
meas dc vih find v(a) when gain=-1 cross=last
meas dc vol find v(y) at=$&voh
echo "voh = $&voh"
echo "vol = $&vol"
echo "vm = $&vm"
echo "vil = $&vil"
echo "vih = $&vih"
.endc
.end
