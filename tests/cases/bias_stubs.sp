* stand-ins for the cells of benches/bias.sp, with known currents:
* a gate draws 10.4 uA from VDD while its input is low and 9.7 uA while it is high
.subckt csl_inv_1 A Y VBP VDD VSS
bsupply VDD VSS i = v(A, VSS) < 0.3 ? 10.4u : 9.7u
bout Y VSS v = v(A, VSS) < 0.3 ? 0.6 : 0.05
rout Y VSS 1meg
.ends
.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vbp VBP VSS 0.55
.ends
