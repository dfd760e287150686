* csl_inv_1: CSL inverter, I0 = 10 uA, Gv = 5.9, VOH 0.60 V at tt, 27 C
.SUBCKT csl_inv_1 A Y VBP VDD VSS
*.PININFO A:I Y:O VBP:I VDD:B VSS:B
* current source, two unit fingers of the csl_bias diode
MP Y VBP VDD VDD sg13_lv_pmos m=1 w=2.1u l=1u ng=2
* load diode and logic device
MD Y Y VSS VSS sg13_lv_nmos m=1 w=340n l=500n ng=1
ML Y A VSS VSS sg13_lv_nmos m=1 w=1.59u l=400n ng=3
.ENDS
