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

.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vbp VBP VSS 0.55
.ends
