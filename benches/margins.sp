* CSL gate noise margins at the unity-gain points, each input of each cell swept in turn, driven and loaded by like gates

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

* A gate's chain gives its low and high as the inverters' does, and the inputs that are not
* swept sit at the enabling level of that chain (NAND high, NOR low). The low of the NOR chain
* has one input high and the other at 0 V, because a single device on gives the higher low.

* csl_nand2_1
xfirstnand2 0 0 firstnand2 vbp vdda 0 csl_nand2_1
xlownand2 firstnand2 firstnand2 lownand2 vbp vdda 0 csl_nand2_1
xhighnand2 lownand2 firstnand2 highnand2 vbp vdda 0 csl_nand2_1
xreceivenand2a in highnand2 ynand2a vbp vdd 0 csl_nand2_1
xloadnand2a ynand2a highnand2 outnand2a vbp vdda 0 csl_nand2_1
xreceivenand2b highnand2 in ynand2b vbp vdd 0 csl_nand2_1
xloadnand2b highnand2 ynand2b outnand2b vbp vdda 0 csl_nand2_1

* csl_nand3_1
xfirstnand3 0 0 0 firstnand3 vbp vdda 0 csl_nand3_1
xlownand3 firstnand3 firstnand3 firstnand3 lownand3 vbp vdda 0 csl_nand3_1
xhighnand3 lownand3 firstnand3 firstnand3 highnand3 vbp vdda 0 csl_nand3_1
xreceivenand3a in highnand3 highnand3 ynand3a vbp vdd 0 csl_nand3_1
xloadnand3a ynand3a highnand3 highnand3 outnand3a vbp vdda 0 csl_nand3_1
xreceivenand3b highnand3 in highnand3 ynand3b vbp vdd 0 csl_nand3_1
xloadnand3b highnand3 ynand3b highnand3 outnand3b vbp vdda 0 csl_nand3_1
xreceivenand3c highnand3 highnand3 in ynand3c vbp vdd 0 csl_nand3_1
xloadnand3c highnand3 highnand3 ynand3c outnand3c vbp vdda 0 csl_nand3_1

* csl_nor2_1
xfirstnor2 0 0 firstnor2 vbp vdda 0 csl_nor2_1
xlownor2 firstnor2 0 lownor2 vbp vdda 0 csl_nor2_1
xhighnor2 lownor2 lownor2 highnor2 vbp vdda 0 csl_nor2_1
xreceivenor2a in lownor2 ynor2a vbp vdd 0 csl_nor2_1
xloadnor2a ynor2a lownor2 outnor2a vbp vdda 0 csl_nor2_1
xreceivenor2b lownor2 in ynor2b vbp vdd 0 csl_nor2_1
xloadnor2b lownor2 ynor2b outnor2b vbp vdda 0 csl_nor2_1

.control
* 2 mV steps halve the time of each mismatch sample and move no margin by more than 0.6 mV
dc vin 0 0.9 2m

* A failed meas or let leaves an earlier vector of the same name in place, so each case's
* points get their own names, found is cleared first, and the deck stops before it prints
* if a point is missing. The upper point is the gain's last rise through -1, so a curve
* that crosses only once fails too.
set cells = ( csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand2_1 csl_nand3_1 csl_nand3_1 csl_nand3_1 csl_nor2_1 csl_nor2_1 )
set inputs = ( a a a a b a b c a b )
set chains = ( 1 2 4 nand2 nand2 nand3 nand3 nand3 nor2 nor2 )
let index = 0
foreach case 1 2 4 nand2a nand2b nand3a nand3b nand3c nor2a nor2b
  let index = index + 1
  let gain = deriv(v(y{$case}))
  meas dc vil{$case} when gain=-1 fall=1
  meas dc vih{$case} when gain=-1 rise=last
  let found = 0
  let found = length(vil{$case}) + length(vih{$case})
  if found ne 2
    echo "error: $cells[$&index] input $inputs[$&index] has no unity-gain point on one side"
    quit 1
  end
end

let index = 0
foreach case 1 2 4 nand2a nand2b nand3a nand3b nand3c nor2a nor2b
  let index = index + 1
  let nmh = v(high{$chains[$&index]})[0] - vih{$case}
  let nml = vil{$case} - v(low{$chains[$&index]})[0]
  echo "nmh_v = $&nmh"
  echo "nml_v = $&nml"
end
.endc
.end
