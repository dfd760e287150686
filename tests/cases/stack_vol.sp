* low level of the NAND stacks against the inverter, schematic cells on csl_bias at tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 {vdd}
iref vdd vbn 10u
xbias vbn vbp vdd 0 csl_bias

* high input level from a like gate
xfirst 0 high vbp vdd 0 csl_inv_1

xinv high yinv vbp vdd 0 csl_inv_1
xnand2 high high ynand2 vbp vdd 0 csl_nand2_1
xnand3 high high high ynand3 vbp vdd 0 csl_nand3_1
xnarrow high high ynarrow vbp vdd 0 nand2_narrow

* a stack whose devices keep the inverter's width
.subckt nand2_narrow A B Y VBP VDD VSS
xmp Y VBP VDD VDD sg13_lv_pmos m=1 w=2.4u l=1u ng=2
xmd Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
xmla Y A n1 VSS sg13_lv_nmos m=1 w=2.01u l=500n ng=3
xmlb n1 B VSS VSS sg13_lv_nmos m=1 w=2.01u l=500n ng=3
.ends

.control
op
foreach gate inv nand2 nand3 narrow
  let level = v(y{$gate})
  echo "vol_{$gate} = $&level"
end
.endc
.end
