* driver: push-pull buffer around a quiet replica VR, mirror gain 16 (39 uA more), today's 19-finger capacitor
.subckt csl_bias VBN VBP VDD VSS
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=1.98u l=2.5u ng=3
XMNR VR VBN VSS VSS sg13_lv_nmos w=2.01u l=2.5u ng=3
XMPR VR VR VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMCR VDD VR VDD VDD sg13_lv_pmos w=22.8u l=1u ng=19
* pair
XMT T VR VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMA DA VR T VDD sg13_lv_pmos w=9.6u l=0.15u ng=8
XMB DB VBP T VDD sg13_lv_pmos w=9.6u l=0.15u ng=8
XMSA DA VBN VSS VSS sg13_lv_nmos w=0.755u l=2.5u ng=1
XMSB DB VBN VSS VSS sg13_lv_nmos w=0.755u l=2.5u ng=1
XMNA DA DA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB DB DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNC PC DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPC PC PC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* output
XMNO VBP DA VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=4
XMPO VBP PC VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8
XMCB VDD VBP VDD VDD sg13_lv_pmos w=22.8u l=1u ng=19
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
