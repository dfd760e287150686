* CSL gate levels and supply step: each cell in both output states, each input of a gate in turn, driven and loaded by like gates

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

* A gate's levels come from a chain of two like gates, with every input of the first at 0 V.
* The second gate of the NOR chain has one input high and the other at 0 V, because the low
* of a NOR with a single device on is the higher one.

* csl_nand2_1
xfirstnand2 0 0 highnand2 vbp vdda 0 csl_nand2_1
xsecondnand2 highnand2 highnand2 lownand2 vbp vdda 0 csl_nand2_1

* csl_nand2_1 input A
vhighnand2a vdd dhighnand2a 0
xhighnand2a lownand2 highnand2 yhighnand2a vbp dhighnand2a 0 csl_nand2_1
xloadhnand2a yhighnand2a highnand2 ohighnand2a vbp vdda 0 csl_nand2_1
vlownand2a vdd dlownand2a 0
xlownand2a highnand2 highnand2 ylownand2a vbp dlownand2a 0 csl_nand2_1
xloadlnand2a ylownand2a highnand2 olownand2a vbp vdda 0 csl_nand2_1

* csl_nand2_1 input B
vhighnand2b vdd dhighnand2b 0
xhighnand2b highnand2 lownand2 yhighnand2b vbp dhighnand2b 0 csl_nand2_1
xloadhnand2b highnand2 yhighnand2b ohighnand2b vbp vdda 0 csl_nand2_1
vlownand2b vdd dlownand2b 0
xlownand2b highnand2 highnand2 ylownand2b vbp dlownand2b 0 csl_nand2_1
xloadlnand2b highnand2 ylownand2b olownand2b vbp vdda 0 csl_nand2_1

* csl_nand3_1
xfirstnand3 0 0 0 highnand3 vbp vdda 0 csl_nand3_1
xsecondnand3 highnand3 highnand3 highnand3 lownand3 vbp vdda 0 csl_nand3_1

* csl_nand3_1 input A
vhighnand3a vdd dhighnand3a 0
xhighnand3a lownand3 highnand3 highnand3 yhighnand3a vbp dhighnand3a 0 csl_nand3_1
xloadhnand3a yhighnand3a highnand3 highnand3 ohighnand3a vbp vdda 0 csl_nand3_1
vlownand3a vdd dlownand3a 0
xlownand3a highnand3 highnand3 highnand3 ylownand3a vbp dlownand3a 0 csl_nand3_1
xloadlnand3a ylownand3a highnand3 highnand3 olownand3a vbp vdda 0 csl_nand3_1

* csl_nand3_1 input B
vhighnand3b vdd dhighnand3b 0
xhighnand3b highnand3 lownand3 highnand3 yhighnand3b vbp dhighnand3b 0 csl_nand3_1
xloadhnand3b highnand3 yhighnand3b highnand3 ohighnand3b vbp vdda 0 csl_nand3_1
vlownand3b vdd dlownand3b 0
xlownand3b highnand3 highnand3 highnand3 ylownand3b vbp dlownand3b 0 csl_nand3_1
xloadlnand3b highnand3 ylownand3b highnand3 olownand3b vbp vdda 0 csl_nand3_1

* csl_nand3_1 input C
vhighnand3c vdd dhighnand3c 0
xhighnand3c highnand3 highnand3 lownand3 yhighnand3c vbp dhighnand3c 0 csl_nand3_1
xloadhnand3c highnand3 highnand3 yhighnand3c ohighnand3c vbp vdda 0 csl_nand3_1
vlownand3c vdd dlownand3c 0
xlownand3c highnand3 highnand3 highnand3 ylownand3c vbp dlownand3c 0 csl_nand3_1
xloadlnand3c highnand3 highnand3 ylownand3c olownand3c vbp vdda 0 csl_nand3_1

* csl_nor2_1
xfirstnor2 0 0 highnor2 vbp vdda 0 csl_nor2_1
xsecondnor2 highnor2 0 lownor2 vbp vdda 0 csl_nor2_1

* csl_nor2_1 input A
vhighnor2a vdd dhighnor2a 0
xhighnor2a lownor2 lownor2 yhighnor2a vbp dhighnor2a 0 csl_nor2_1
xloadhnor2a yhighnor2a lownor2 ohighnor2a vbp vdda 0 csl_nor2_1
vlownor2a vdd dlownor2a 0
xlownor2a highnor2 lownor2 ylownor2a vbp dlownor2a 0 csl_nor2_1
xloadlnor2a ylownor2a lownor2 olownor2a vbp vdda 0 csl_nor2_1

* csl_nor2_1 input B
vhighnor2b vdd dhighnor2b 0
xhighnor2b lownor2 lownor2 yhighnor2b vbp dhighnor2b 0 csl_nor2_1
xloadhnor2b lownor2 yhighnor2b ohighnor2b vbp vdda 0 csl_nor2_1
vlownor2b vdd dlownor2b 0
xlownor2b lownor2 highnor2 ylownor2b vbp dlownor2b 0 csl_nor2_1
xloadlnor2b lownor2 ylownor2b olownor2b vbp vdda 0 csl_nor2_1

.control
op
foreach case 1 2 4 nand2a nand2b nand3a nand3b nand3c nor2a nor2b
  let voh = v(yhigh{$case})
  let vol = v(ylow{$case})
  let swing = voh - vol
  let ioh = i(vhigh{$case})
  let step = (i(vlow{$case}) - ioh) / ioh * 100
  echo "voh_v = $&voh"
  echo "vol_v = $&vol"
  echo "swing_v = $&swing"
  echo "supply_step_pct = $&step"
end

* one VOH and source current of each cell for levels_post.tcl; a gate's logic network is off
* in its high state, so the first input's case serves
set cells = ( csl_inv_1 csl_inv_2 csl_inv_4 csl_nand2_1 csl_nand3_1 csl_nor2_1 )
let index = 0
foreach case 1 2 4 nand2a nand3a nor2a
  let index = index + 1
  let voh = v(yhigh{$case})
  let ioh = i(vhigh{$case})
  echo "voh_$cells[$&index]_v = $&voh"
  echo "ioh_$cells[$&index]_a = $&ioh"
end
.endc
.end
