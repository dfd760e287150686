* stand-ins for the cells of benches/bias.sp, with known currents:
* a gate draws 10.4 uA from VDD while its input is low and 9.7 uA while it is high, scaled by
* VBP over its settled 0.55 V
.subckt csl_inv_1 A Y VBP VDD VSS
bsupply VDD VSS i = (v(A, VSS) < 0.3 ? 10.4u : 9.7u) * v(VBP, VSS) / 0.55
bout Y VSS v = v(A, VSS) < 0.3 ? 0.6 : 0.05
rout Y VSS 1meg
.ends

* VBP steps to 0.55 V once VDD passes 0.6 V, 5 ns into the ramp, through 10 kohm onto 1 pF of
* its own and 3 pF in each csl_biascap. A gate is then within 1% after 5 ns + 4.605 RC:
* 51.05 ns bare and 465.5 ns with three capacitors.
.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
bref ref VSS v = v(VDD, VSS) > 0.6 ? 0.55 : 0
rbias ref VBP 10k
chold VBP VSS 1p
.ends
.subckt csl_biascap VBP VDD VSS
chold VBP VSS 3p
.ends
