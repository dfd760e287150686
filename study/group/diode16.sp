* driver: the PMOS diode and its mirror 16 times larger (160 uA), no capacitor
.subckt csl_bias VBN VBP VDD VSS
XMN0 VBN VBN VSS VSS sg13_lv_nmos w=1.98u l=2.5u ng=3
XMN1 VBP VBN VSS VSS sg13_lv_nmos w=32.16u l=2.5u ng=48
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=38.4u l=1u ng=32
.ends
.subckt csl_inv_1 A Y VBP VDD VSS
XMP Y VBP VDD VDD sg13_lv_pmos w=2.4u l=1u ng=2
XMD Y Y VSS VSS sg13_lv_nmos w=340n l=500n ng=1
XML Y A VSS VSS sg13_lv_nmos w=2.01u l=500n ng=3
.ends
.subckt csl_biascap VBP VDD VSS
rnone VBP VDD 1t
.ends
