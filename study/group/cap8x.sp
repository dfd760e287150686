* passive: the hold capacitor eight times larger (152 fingers)
.subckt csl_bias VBN VBP VDD VSS
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=1.98u l=2.5u ng=3
XMN1 VBP VBN VSS VSS sg13_lv_nmos w=2.01u l=2.5u ng=3
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMP1 VDD VBP VDD VDD sg13_lv_pmos w=182.4u l=1u ng=152
.ends
.subckt csl_inv_1 A Y VBP VDD VSS
XMP Y VBP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XML Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
.ends
.subckt csl_biascap VBP VDD VSS
rnone VBP VDD 1t
.ends
* gate stand-ins: each series device is as wide as the stack's depth times the inverter's ML,
* so that the stack keeps the inverter's beta
.subckt csl_nand2_1 A B Y VBP VDD VSS
XMP Y VBP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A N1 VSS sg13_lv_nmos w=4.02u l=500n ng=6
XMLB N1 B VSS VSS sg13_lv_nmos w=4.02u l=500n ng=6
.ends
.subckt csl_nand3_1 A B C Y VBP VDD VSS
XMP Y VBP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A N1 VSS sg13_lv_nmos w=6.03u l=500n ng=9
XMLB N1 B N2 VSS sg13_lv_nmos w=6.03u l=500n ng=9
XMLC N2 C VSS VSS sg13_lv_nmos w=6.03u l=500n ng=9
.ends
.subckt csl_nor2_1 A B Y VBP VDD VSS
XMP Y VBP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
XMLB Y B VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
.ends
