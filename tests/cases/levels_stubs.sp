* stand-ins for the cells of benches/levels.sp, with levels that follow the input
* and supply currents that differ between the states and between the cells

* csl_inv_1: 0.60 - 0.5 vin for an input below 0.3 V, else 0.30 - 0.4 vin;
* 10.3 uA with the output high, 10.1 uA with it low
.subckt csl_inv_1 A Y VBP VDD VSS
bout Y VSS v = v(A, VSS) < 0.3 ? 0.60 - 0.5 * v(A, VSS) : 0.30 - 0.4 * v(A, VSS)
rout Y VSS 1meg
bsupply VDD VSS i = v(A, VSS) < 0.3 ? 10.3u : 10.1u
.ends

* csl_inv_2: 0.64 - 0.5 vin, else 0.36 - 0.5 vin; 19.6 uA high, 20.1 uA low
.subckt csl_inv_2 A Y VBP VDD VSS
bout Y VSS v = v(A, VSS) < 0.3 ? 0.64 - 0.5 * v(A, VSS) : 0.36 - 0.5 * v(A, VSS)
rout Y VSS 1meg
bsupply VDD VSS i = v(A, VSS) < 0.3 ? 19.6u : 20.1u
.ends

* csl_inv_4: 0.58 - 0.5 vin, else 0.45 - 0.6 vin; 40.4 uA high, 39.8 uA low
.subckt csl_inv_4 A Y VBP VDD VSS
bout Y VSS v = v(A, VSS) < 0.3 ? 0.58 - 0.5 * v(A, VSS) : 0.45 - 0.6 * v(A, VSS)
rout Y VSS 1meg
bsupply VDD VSS i = v(A, VSS) < 0.3 ? 40.4u : 39.8u
.ends

* csl_nand2_1: high while an input is below 0.3 V, 0.62 - 0.2 vA - 0.1 vB, else
* 0.40 - 0.3 vA - 0.2 vB; 10.4 uA high with A low, 10.2 uA high with B alone low, 10.0 uA low
.subckt csl_nand2_1 A B Y VBP VDD VSS
bout Y VSS v = v(A, VSS) < 0.3 || v(B, VSS) < 0.3 ? 0.62 - 0.2 * v(A, VSS) - 0.1 * v(B, VSS) : 0.40 - 0.3 * v(A, VSS) - 0.2 * v(B, VSS)
rout Y VSS 1meg
bsupply VDD VSS i = v(A, VSS) < 0.3 ? 10.4u : v(B, VSS) < 0.3 ? 10.2u : 10.0u
.ends

* csl_nand3_1: high while an input is below 0.3 V, 0.64 - 0.2 vA - 0.1 vB - 0.05 vC, else
* 0.35 - 0.2 vA - 0.1 vB - 0.1 vC; high 10.6 uA with A low, 10.5 uA with B the first low,
* 10.3 uA with C alone low; 10.1 uA low
.subckt csl_nand3_1 A B C Y VBP VDD VSS
bout Y VSS v = v(A, VSS) < 0.3 || v(B, VSS) < 0.3 || v(C, VSS) < 0.3 ? 0.64 - 0.2 * v(A, VSS) - 0.1 * v(B, VSS) - 0.05 * v(C, VSS) : 0.35 - 0.2 * v(A, VSS) - 0.1 * v(B, VSS) - 0.1 * v(C, VSS)
rout Y VSS 1meg
bsupply VDD VSS i = v(A, VSS) < 0.3 ? 10.6u : v(B, VSS) < 0.3 ? 10.5u : v(C, VSS) < 0.3 ? 10.3u : 10.1u
.ends

* csl_nor2_1: high while both inputs are below 0.3 V, 0.61 - 0.2 vA - 0.1 vB, else
* 0.30 - 0.3 vA - 0.2 vB; 9.8 uA high, 10.1 uA low with A high, 10.3 uA with B alone high
.subckt csl_nor2_1 A B Y VBP VDD VSS
bout Y VSS v = v(A, VSS) < 0.3 && v(B, VSS) < 0.3 ? 0.61 - 0.2 * v(A, VSS) - 0.1 * v(B, VSS) : 0.30 - 0.3 * v(A, VSS) - 0.2 * v(B, VSS)
rout Y VSS 1meg
bsupply VDD VSS i = v(A, VSS) < 0.3 && v(B, VSS) < 0.3 ? 9.8u : v(A, VSS) >= 0.3 ? 10.1u : 10.3u
.ends

.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vbp VBP VSS 0.55
.ends
