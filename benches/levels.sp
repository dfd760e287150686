* CSL gate levels and supply step: each cell in both output states, driven and loaded by like gates

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}

* reference, on its own supply
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias

* csl_inv_1
xfirst1 0 high1 vbp vdda 0 csl_inv_1
xsecond1 high1 low1 vbp vdda 0 csl_inv_1
vhigh1 vdd dhigh1 0
xhigh1 low1 yhigh1 vbp dhigh1 0 csl_inv_1
xloadh1 yhigh1 ohigh1 vbp vdda 0 csl_inv_1
vlow1 vdd dlow1 0
xlow1 high1 ylow1 vbp dlow1 0 csl_inv_1
xloadl1 ylow1 olow1 vbp vdda 0 csl_inv_1

* csl_inv_2
xfirst2 0 high2 vbp vdda 0 csl_inv_2
xsecond2 high2 low2 vbp vdda 0 csl_inv_2
vhigh2 vdd dhigh2 0
xhigh2 low2 yhigh2 vbp dhigh2 0 csl_inv_2
xloadh2 yhigh2 ohigh2 vbp vdda 0 csl_inv_2
vlow2 vdd dlow2 0
xlow2 high2 ylow2 vbp dlow2 0 csl_inv_2
xloadl2 ylow2 olow2 vbp vdda 0 csl_inv_2

* csl_inv_4
xfirst4 0 high4 vbp vdda 0 csl_inv_4
xsecond4 high4 low4 vbp vdda 0 csl_inv_4
vhigh4 vdd dhigh4 0
xhigh4 low4 yhigh4 vbp dhigh4 0 csl_inv_4
xloadh4 yhigh4 ohigh4 vbp vdda 0 csl_inv_4
vlow4 vdd dlow4 0
xlow4 high4 ylow4 vbp dlow4 0 csl_inv_4
xloadl4 ylow4 olow4 vbp vdda 0 csl_inv_4

.control
op
foreach drive 1 2 4
  let voh = v(yhigh{$drive})
  let vol = v(ylow{$drive})
  let swing = voh - vol
  let ioh = i(vhigh{$drive})
  let step = (i(vlow{$drive}) - ioh) / ioh * 100
  echo "voh_v = $&voh"
  echo "vol_v = $&vol"
  echo "swing_v = $&swing"
  echo "supply_step_pct = $&step"
  echo "voh_csl_inv_{$drive}_v = $&voh"
  echo "ioh_csl_inv_{$drive}_a = $&ioh"
end
.endc
.end
