* csl_bias: IREF into VBN, NMOS mirror into the PMOS diode on VBP
.SUBCKT csl_bias VBN VBP VDD VSS
*.PININFO VBN:I VBP:O VDD:B VSS:B
MN0 VBN VBN VSS VSS sg13_lv_nmos m=1 w=1.98u l=2.5u ng=3
MN1 VBP VBN VSS VSS sg13_lv_nmos m=1 w=2.01u l=2.5u ng=3
MP0 VBP VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
* hold capacitor on VBP
MP1 VDD VBP VDD VDD sg13_lv_pmos m=1 w=22.8u l=1u ng=19
.ENDS
