* CSL gate noise margins at the unity-gain points, each cell driven and loaded by like gates

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdda vdda 0 {vdd}

* reference, on its own supply
iref vddb vbn 10u
xbias vbn vbp vddb 0 csl_bias

* swept input of the receiving cells
vin in 0 0

* csl_inv_1
xfirst1 0 first1 vbp vdda 0 csl_inv_1
xlow1 first1 low1 vbp vdda 0 csl_inv_1
xhigh1 low1 high1 vbp vdda 0 csl_inv_1
xreceive1 in y1 vbp vdd 0 csl_inv_1
xload1 y1 out1 vbp vdda 0 csl_inv_1

* csl_inv_2
xfirst2 0 first2 vbp vdda 0 csl_inv_2
xlow2 first2 low2 vbp vdda 0 csl_inv_2
xhigh2 low2 high2 vbp vdda 0 csl_inv_2
xreceive2 in y2 vbp vdd 0 csl_inv_2
xload2 y2 out2 vbp vdda 0 csl_inv_2

* csl_inv_4
xfirst4 0 first4 vbp vdda 0 csl_inv_4
xlow4 first4 low4 vbp vdda 0 csl_inv_4
xhigh4 low4 high4 vbp vdda 0 csl_inv_4
xreceive4 in y4 vbp vdd 0 csl_inv_4
xload4 y4 out4 vbp vdda 0 csl_inv_4

.control
dc vin 0 0.9 1m

* A failed meas or let leaves an earlier vector of the same name in place, so each cell's
* points get their own names, found is cleared first, and the deck stops before it prints
* if a point is missing. The upper point is the gain's last rise through -1, so a curve
* that crosses only once fails too.
foreach drive 1 2 4
  let gain = deriv(v(y{$drive}))
  meas dc vil{$drive} when gain=-1 fall=1
  meas dc vih{$drive} when gain=-1 rise=last
  let found = 0
  let found = length(vil{$drive}) + length(vih{$drive})
  if found ne 2
    echo "error: csl_inv_{$drive} has no unity-gain point on one side"
    quit 1
  end
end

foreach drive 1 2 4
  let nmh = v(high{$drive})[0] - vih{$drive}
  let nml = vil{$drive} - v(low{$drive})[0]
  echo "nmh_v = $&nmh"
  echo "nml_v = $&nml"
end
.endc
.end
