* csl_inv_2: CSL inverter, 2 I0 = 20 uA, Gv = 5.9, VOH 0.60 V at tt, 27 C
.SUBCKT csl_inv_2 A Y VBP VDD VSS
*.PININFO A:I Y:O VBP:I VDD:B VSS:B
* current source, four unit fingers of the csl_bias diode
MP Y VBP VDD VDD sg13_lv_pmos m=1 w=4.2u l=1u ng=4
* load diode and logic device
MD Y Y VSS VSS sg13_lv_nmos m=1 w=680n l=500n ng=2
ML Y A VSS VSS sg13_lv_nmos m=1 w=3.2u l=400n ng=5
.ENDS
