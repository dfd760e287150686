* csl_nand3_1 at tt, 1.2 V, 27 C: output slews at fixed thresholds after A rises (20 ps, 48 fF) and after C falls (120 ps, 3 fF)
.lib cornerMOSlv.lib mos_tt
.temp 27

* levels of a driving csl_inv_1 at 1.2 V, as the sign-off configuration gives them
.param supply=1.2
.param low={0.0298 + 0.0508 * (1.2 - supply)}
.param high={0.5996 + 0.5317 * (1.2 - supply)}
.param lower={low + 0.2 * (high - low)}
.param upper={low + 0.8 * (high - low)}

* straight ramps with 20 ps and 120 ps from 20% to 80%
.param ramp={20p / 0.6}
.param slowramp={120p / 0.6}

vdd vdd 0 {supply}
vddb vddb 0 {supply}
vlower lower 0 {lower}
vupper upper 0 {upper}

* each gate on a csl_bias of its own, with its reference on the bias supply
.subckt fixture vbp vddb
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias
.ends

vheld held 0 {high}

xbiasa vbpa vddb fixture
va a 0 pwl(0 {low} 1n {low} {1n + ramp} {high})
xa a held held ya vbpa vdd 0 csl_nand3_1
cya ya 0 48f

xbiasc vbpc vddb fixture
vc c 0 pwl(0 {high} 1n {high} {1n + slowramp} {low})
xc held held c yc vbpc vdd 0 csl_nand3_1
cyc yc 0 3f

.option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-10
.control
tran 0.5p 6n 0 2p
let lower = v(lower)[0]
let upper = v(upper)[0]
echo "lower_v = $&lower"
echo "upper_v = $&upper"
meas tran fallhigh when v(ya)=$&upper fall=1 from=1n
meas tran falllow when v(ya)=$&lower fall=1 from=1n
meas tran riselow when v(yc)=$&lower rise=1 from=1n
meas tran risehigh when v(yc)=$&upper rise=1 from=1n
let fall = falllow - fallhigh
let rise = risehigh - riselow
echo "a_fall_transition_s = $&fall"
echo "c_rise_transition_s = $&rise"
.endc
.end
