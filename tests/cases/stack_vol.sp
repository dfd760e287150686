* low level of the NAND stacks against inverters of the same Gv, schematic cells on csl_bias at tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

vdd vdd 0 {vdd}
iref vdd vbn 10u
xbias vbn vbp vdd 0 csl_bias

* high input level from a like gate
xfirst 0 high vbp vdd 0 csl_inv_1

xinv45 high yinv45 vbp vdd 0 inverter_gv45
xinv40 high yinv40 vbp vdd 0 inverter_gv40
xnand2 high high ynand2 vbp vdd 0 csl_nand2_1
xnand3 high high high ynand3 vbp vdd 0 csl_nand3_1
xnarrow high high ynarrow vbp vdd 0 nand2_narrow

* inverters at the Gv of csl_nand2_1 (4.5) and of csl_nand3_1 (4.0): ML is Gv times MD's
* 0.34 um, scaled from MD's 0.5 um to ML's 0.4 um
.subckt inverter_gv45 A Y VBP VDD VSS
xmp Y VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
xmd Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
xml Y A VSS VSS sg13_lv_nmos m=1 w=1.224u l=400n ng=2
.ends
.subckt inverter_gv40 A Y VBP VDD VSS
xmp Y VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
xmd Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
xml Y A VSS VSS sg13_lv_nmos m=1 w=1.088u l=400n ng=2
.ends

* a NAND2 stack whose devices keep the width of the Gv 4.5 inverter
.subckt nand2_narrow A B Y VBP VDD VSS
xmp Y VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
xmd Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
xmla Y A n1 VSS sg13_lv_nmos m=1 w=1.224u l=400n ng=2
xmlb n1 B VSS VSS sg13_lv_nmos m=1 w=1.224u l=400n ng=2
.ends

.control
op
foreach gate inv45 inv40 nand2 nand3 narrow
  let level = v(y{$gate})
  echo "vol_{$gate} = $&level"
end
.endc
.end
