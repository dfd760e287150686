* csl_nor2_1: CSL NOR2, I0 = 10 uA, Gv = 5.9 for each input, VOH 0.60 V at tt, 27 C
.SUBCKT csl_nor2_1 A B Y VBP VDD VSS
*.PININFO A:I B:I Y:O VBP:I VDD:B VSS:B
* current source, two unit fingers of the csl_bias diode
MP Y VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
* load diode
MD Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
* one logic device for each input, each as the inverter's ML
MLA Y A VSS VSS sg13_lv_nmos m=1 w=1.59u l=400n ng=3
MLB Y B VSS VSS sg13_lv_nmos m=1 w=1.59u l=400n ng=3
.ENDS
