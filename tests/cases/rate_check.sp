* csl_inv_1 of benches/noise.sp toggled by a square wave of rate {rate} for 8 periods, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
.param rate=500e6 period={1/rate} ramp={min(100p, period/10)}
.csparam rate={rate}

vdd dut 0 1.2
vddb vddb 0 1.2
vddl vddl 0 1.2

iinv1 vddb bninv1 10u
xbinv1 bninv1 bpinv1 vddb 0 csl_bias
iload vddl bnload 10u
xbload bnload vbpl vddl 0 csl_bias

xlevel1 0 high1 vbpl vddl 0 csl_inv_1
xlevel2 high1 low vbpl vddl 0 csl_inv_1
xlevel3 low high vbpl vddl 0 csl_inv_1

vcsl csl 0 pulse(0 1 0 {ramp} {ramp} {period/2-ramp} {period})
bin in 0 v = v(high) - (v(high) - v(low)) * v(csl)
xsinv1 in sinv1 vbpl vddl 0 csl_inv_1
xdinv1 sinv1 ainv1 vbpl vddl 0 csl_inv_1
xcinv1 ainv1 yinv1 bpinv1 dut 0 csl_inv_1
xlinv1 yinv1 zinv1 vbpl vddl 0 csl_inv_1
clinv1 yinv1 0 2f

.option method=gear reltol=1e-4
.control
let period = 1 / rate
let stop = 8 * period
let from = 7 * period
let smallest = period / 400
let largest = period / 40
tran $&smallest $&stop 0 $&largest
meas tran top max v(yinv1) from=$&from to=$&stop
meas tran bottom min v(yinv1) from=$&from to=$&stop
let swing = top - bottom
echo "swing_v = $&swing"
.endc
.end
