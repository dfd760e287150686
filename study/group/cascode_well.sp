* cascode with MC's body at its own source X (a separate n-well in every gate); 14 capacitor fingers on VBP and 24 on VBC
.subckt csl_bias VBN VBP VBC VDD VSS
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=1.98u l=2.5u ng=3
XMN1 VBP VBN VSS VSS sg13_lv_nmos w=1.975u l=2.5u ng=3
XMP0 X0 VBP VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMC0 VBP VBC X0 X0 sg13_lv_pmos w=2.4u l=0.2u ng=2
* vbc sink at low density
XMPA VBN2 VBP VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1
XMN3 VBN2 VBN2 VSS VSS sg13_lv_nmos w=6u l=1.5u ng=6
XMN2 VBC VBN2 VSS VSS sg13_lv_nmos w=18u l=1.5u ng=18
XMB VBC VBC VDD VDD sg13_lv_pmos w=1.8u l=1u ng=2
XCP VDD VBP VDD VDD sg13_lv_pmos w=16.8u l=1u ng=14
XCC VDD VBC VDD VDD sg13_lv_pmos w=28.8u l=1u ng=24
.ends
.subckt csl_inv_1 A Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMC Y VBC X X sg13_lv_pmos w=2.4u l=0.2u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XML Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
.ends
.subckt csl_biascap VBP VDD VSS
rnone VBP VDD 1t
.ends
* gate stand-ins with the inverter's source and cascode; each series device is as wide as the
* stack's depth times the inverter's ML, so that the stack keeps the inverter's beta
.subckt csl_nand2_1 A B Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMC Y VBC X X sg13_lv_pmos w=2.4u l=0.2u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A N1 VSS sg13_lv_nmos w=4.02u l=500n ng=6
XMLB N1 B VSS VSS sg13_lv_nmos w=4.02u l=500n ng=6
.ends
.subckt csl_nand3_1 A B C Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMC Y VBC X X sg13_lv_pmos w=2.4u l=0.2u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A N1 VSS sg13_lv_nmos w=6.03u l=500n ng=9
XMLB N1 B N2 VSS sg13_lv_nmos w=6.03u l=500n ng=9
XMLC N2 C VSS VSS sg13_lv_nmos w=6.03u l=500n ng=9
.ends
.subckt csl_nor2_1 A B Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMC Y VBC X X sg13_lv_pmos w=2.4u l=0.2u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
XMLB Y B VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
.ends
