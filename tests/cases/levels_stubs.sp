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

.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vbp VBP VSS 0.55
.ends
