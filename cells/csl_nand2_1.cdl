* csl_nand2_1: CSL NAND2, I0 = 10 uA, Gv = 4.5 for the stack, VOH 0.60 V at tt, 27 C
.SUBCKT csl_nand2_1 A B Y VBP VDD VSS
*.PININFO A:I B:I Y:O VBP:I VDD:B VSS:B
* current source, two unit fingers of the csl_bias diode
MP Y VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
* load diode
MD Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
* series stack, each device twice the ML of an inverter at this Gv
MLA Y A N1 VSS sg13_lv_nmos m=1 w=2.44u l=400n ng=4
MLB N1 B VSS VSS sg13_lv_nmos m=1 w=2.44u l=400n ng=4
.ENDS
