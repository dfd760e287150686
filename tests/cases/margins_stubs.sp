* stand-ins for the cells of benches/margins.sp, with transfer curves whose unity-gain
* points are known: vout = vh - (vh - vl) * s(x), x = (vin - a) / w held to 0..1, and
* s(x) = 3x^2 - 2x^3, so the gain is -6 (vh - vl) / w * x (1 - x)
.func held(x) {max(0, min(1, x))}
.func smooth(x) {3 * held(x)^2 - 2 * held(x)^3}

* csl_inv_1: vh 0.60, vl 0.10, a 0.20, w 0.27
.subckt csl_inv_1 A Y VBP VDD VSS
bout Y VSS v = 0.60 - 0.50 * smooth((v(A, VSS) - 0.20) / 0.27)
rout Y VSS 1meg
bsupply VDD VSS i = 10u
.ends

* csl_inv_2: vh 0.64, vl 0.04, a 0.12, w 0.459
.subckt csl_inv_2 A Y VBP VDD VSS
bout Y VSS v = 0.64 - 0.60 * smooth((v(A, VSS) - 0.12) / 0.459)
rout Y VSS 1meg
bsupply VDD VSS i = 20u
.ends

* csl_inv_4: vh 0.62, vl 0.08, a 0.30, w 0.2916
.subckt csl_inv_4 A Y VBP VDD VSS
bout Y VSS v = 0.62 - 0.54 * smooth((v(A, VSS) - 0.30) / 0.2916)
rout Y VSS 1meg
bsupply VDD VSS i = 40u
.ends

* The gates multiply one such factor s(x) for each input (NAND), or one minus it (NOR), so
* each input sees its own curve while the others are at the enabling level of a like gate.

* csl_nand2_1: vh 0.60, vl 0.08; A a 0.25, w 0.2808; B a 0.15, w 0.3978
.subckt csl_nand2_1 A B Y VBP VDD VSS
bout Y VSS v = 0.60 - 0.52 * smooth((v(A, VSS) - 0.25) / 0.2808) * smooth((v(B, VSS) - 0.15) / 0.3978)
rout Y VSS 1meg
bsupply VDD VSS i = 10u
.ends

* csl_nand3_1: vh 0.63, vl 0.06; A a 0.22, w 0.3078; B a 0.07, w 0.5472; C a 0.18, w 0.43605
.subckt csl_nand3_1 A B C Y VBP VDD VSS
bout Y VSS v = 0.63 - 0.57 * smooth((v(A, VSS) - 0.22) / 0.3078) * smooth((v(B, VSS) - 0.07) / 0.5472) * smooth((v(C, VSS) - 0.18) / 0.43605)
rout Y VSS 1meg
bsupply VDD VSS i = 10u
.ends

* csl_nor2_1: vh 0.58, vl 0.10; A a 0.24, w 0.2592; B a 0.20, w 0.3672
.subckt csl_nor2_1 A B Y VBP VDD VSS
bout Y VSS v = 0.58 - 0.48 * (1 - (1 - smooth((v(A, VSS) - 0.24) / 0.2592)) * (1 - smooth((v(B, VSS) - 0.20) / 0.3672)))
rout Y VSS 1meg
bsupply VDD VSS i = 10u
.ends

.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vbp VBP VSS 0.55
.ends
