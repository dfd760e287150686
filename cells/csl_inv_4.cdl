* csl_inv_4: CSL inverter, 4 I0 = 40 uA, Gv = 5.9, VOH 0.60 V at tt, 27 C
.SUBCKT csl_inv_4 A Y VBP VDD VSS
*.PININFO A:I Y:O VBP:I VDD:B VSS:B
* current source, eight unit fingers of the csl_bias diode
MP Y VBP VDD VDD sg13_lv_pmos m=1 w=8.4u l=1u ng=8
* load diode and logic device
MD Y Y VSS VSS sg13_lv_nmos m=1 w=1.35u l=500n ng=3
ML Y A VSS VSS sg13_lv_nmos m=1 w=6.4u l=400n ng=10
.ENDS
