* cascode_long: pmos cascode MC on VBC between a 12u/1u MP and Y; VBC sits a pmos diode below VDD and is held by a MOS capacitor to VSS
.subckt csl_bias VBN VBP VBC VDD VSS
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=1.98u l=2.5u ng=3
XMN1 VBP VBN VSS VSS sg13_lv_nmos w=2.01u l=2.5u ng=3
XMP0 X0 VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=10
XMC0 VBP VBC X0 VDD sg13_lv_pmos w=2.4u l=200n ng=2
XMP1 VDD VBP VDD VDD sg13_lv_pmos w=22.8u l=1u ng=19
* vbc below vdd by a pmos diode
* VBC takes its level from VDD so that MP's margin tracks temperature; the diode restores it
* in about 150 ns, so the charge of fast edges returns through the capacitor to VSS.
XMN2 VBC VBN VSS VSS sg13_lv_nmos w=660n l=2.5u ng=1
XMB VBC VBC VDD VDD sg13_lv_pmos w=170n l=350n ng=1
* vbc held to vss
XMXC VSS VBC VSS VSS sg13_lv_nmos w=40u l=10u ng=8
* extracted wiring of the earlier cells
Cw0 VBN VBP 1.47346e-15
Cw1 VBN VDD 4.9199e-16
Cw2 VBN VSS 3.91806e-15
Cw3 VBP VDD 7.79008e-15
Cw4 VBP VSS 2.18208e-15
.ends
.subckt csl_inv_1 A Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=10
XMC Y VBC X VDD sg13_lv_pmos w=2.4u l=200n ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XML Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
* extracted wiring of the earlier cells, its vbp to y coupling moved to vbc
Cw0 A VBP 3.376e-17
Cw1 A VDD 3.59e-17
Cw2 A VSS 5.4272e-16
Cw3 A Y 2.3669e-16
Cw4 VBP VDD 6.5299e-16
Cw5 VBP VSS 2.7043e-16
Cw6 VBC Y 2.2255e-16
Cw7 VDD VSS 2.0381e-16
Cw8 VDD Y 2.367e-16
Cw9 VSS Y 6.7771e-16
.ends
.subckt csl_biascap VBP VDD VSS
* pmos only: an nmos capacitor's channel also couples VBP to the substrate
XMXCP VDD VBP VDD VDD sg13_lv_pmos w=32.4u l=4.52u ng=27
* extracted wiring of the earlier cells
Cw0 VBP VDD 9.75032e-15
Cw1 VBP VSS 2.29416e-15
Cw2 VDD VSS 5.86415e-15
.ends
* gate stand-ins: each series device is as wide as the stack's depth times the inverter's ML
.subckt csl_nand2_1 A B Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=10
XMC Y VBC X VDD sg13_lv_pmos w=2.4u l=200n ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A N1 VSS sg13_lv_nmos w=4.02u l=500n ng=6
XMLB N1 B VSS VSS sg13_lv_nmos w=4.02u l=500n ng=6
* extracted wiring of the earlier cells, its vbp to y coupling moved to vbc
Cw0 A B 6.44e-18
Cw1 A VBP 3.49e-17
Cw2 A VDD 1.0139e-16
Cw3 A VSS 8.4893e-16
Cw4 A Y 3.4845e-16
Cw5 A N1 1.8342e-16
Cw6 B VDD 1.4373e-16
Cw7 B VSS 1.04058e-15
Cw8 B Y 4.72e-18
Cw9 B N1 1.2337e-16
Cw10 VBP VDD 6.5908e-16
Cw11 VBP VSS 2.6011e-16
Cw12 VBC Y 2.2342e-16
Cw13 VBP N1 1.225e-17
Cw14 VDD VSS 6.2471e-16
Cw15 VDD Y 3.2089e-16
Cw16 VDD N1 1.4404e-16
Cw17 VSS Y 5.417e-16
Cw18 VSS N1 1.18041e-15
Cw19 Y N1 3.6355e-16
.ends
.subckt csl_nand3_1 A B C Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=10
XMC Y VBC X VDD sg13_lv_pmos w=2.4u l=200n ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A N1 VSS sg13_lv_nmos w=6.03u l=500n ng=9
XMLB N1 B N2 VSS sg13_lv_nmos w=6.03u l=500n ng=9
XMLC N2 C VSS VSS sg13_lv_nmos w=6.03u l=500n ng=9
* extracted wiring of the earlier cells, its vbp to y coupling moved to vbc
Cw0 A B 5.93e-18
Cw1 A VBP 3.52e-17
Cw2 A VDD 1.6382e-16
Cw3 A VSS 1.26862e-15
Cw4 A Y 4.8904e-16
Cw5 A N1 2.4938e-16
Cw6 A N2 5.05e-18
Cw7 B C 6.35e-18
Cw8 B VDD 2.1223e-16
Cw9 B VSS 1.28181e-15
Cw10 B Y 1.09e-18
Cw11 B N1 2.3195e-16
Cw12 B N2 2.9915e-16
Cw13 C VDD 2.1223e-16
Cw14 C VSS 1.52205e-15
Cw15 C N1 3.13e-18
Cw16 C N2 3.2387e-16
Cw17 VBP VDD 6.5905e-16
Cw18 VBP VSS 2.5966e-16
Cw19 VBC Y 2.2392e-16
Cw20 VBP N1 1.224e-17
Cw21 VDD VSS 1.26242e-15
Cw22 VDD Y 4.785e-16
Cw23 VDD N1 1.1608e-16
Cw24 VDD N2 3.4093e-16
Cw25 VSS Y 7.0934e-16
Cw26 VSS N1 1.28067e-15
Cw27 VSS N2 1.31711e-15
Cw28 Y N1 5.3102e-16
Cw29 Y N2 1.3159e-16
Cw30 N1 N2 1.26475e-15
.ends
.subckt csl_nor2_1 A B Y VBP VBC VDD VSS
XMP X VBP VDD VDD sg13_lv_pmos w=12u l=1u ng=10
XMC Y VBC X VDD sg13_lv_pmos w=2.4u l=200n ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XMLA Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
XMLB Y B VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
* extracted wiring of the earlier cells, its vbp to y coupling moved to vbc
Cw0 A B 6.44e-18
Cw1 A VBP 3.376e-17
Cw2 A VDD 3.59e-17
Cw3 A VSS 5.378e-16
Cw4 A Y 2.3675e-16
Cw5 B VDD 5.614e-17
Cw6 B VSS 5.4994e-16
Cw7 B Y 2.3043e-16
Cw8 VBP VDD 6.5866e-16
Cw9 VBP VSS 2.6267e-16
Cw10 VBC Y 2.238e-16
Cw11 VDD VSS 3.1741e-16
Cw12 VDD Y 3.7943e-16
Cw13 VSS Y 1.01674e-15
.ends
