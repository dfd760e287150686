* csl_biascap: hold capacitor on VBP, placed beside its csl_bias
.SUBCKT csl_biascap VBP VDD VSS
*.PININFO VBP:B VDD:B VSS:B
* pmos gates on VBP over the well
MXCP VDD VBP VDD VDD sg13_lv_pmos m=1 w=7.2u l=4.52u ng=6
* nmos channels on VBP under gates on VDD
MXCN VBP VDD VBP VSS sg13_lv_nmos m=1 w=4.02u l=4.52u ng=6
.ENDS
