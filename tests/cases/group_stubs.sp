* stand-ins for the cells of benches/group.sp, with known responses to an input edge

* csl_inv_1 draws 10 uA in both states. For 2 ns after a rising input it draws 5% more,
* twice that when the input swings past 0.9 V, and for the first 0.2 ns a further 2 uA.
* For 2 ns after a falling input it draws 3% less, and for the first 0.2 ns 1 uA less
* again. With its input high it sinks 0.125 uA from VBP, during the rising pulse 0.75 uA
* more (twice that past 0.9 V), and during the falling pulse it sources 0.4375 uA. Its supply
* current rises by 1 uA for each 10 mV of VDD above 1.2 V.
.subckt csl_inv_1 A Y VBP VDD VSS
bout Y VSS v = 0.6 - 0.55 * max(0, min(1, (v(A, VSS) - 0.2) / 0.2))
rout Y VSS 1meg
* rel=0.5 makes each line set a breakpoint at each delayed corner of the input, so that
* the end of a pulse is not stepped over
ecopy copy VSS A VSS 1
tdelay copy VSS late VSS z0=1k td=2n rel=0.5
rlate late VSS 1k
tspike copy VSS early VSS z0=1k td=0.2n rel=0.5
rearly early VSS 1k
bswing swing VSS v = 1 + (v(A, VSS) > 0.9)
rswing swing VSS 1meg
bsupply VDD VSS i = 10u + 100u * (v(VDD, VSS) - 1.2)
+ + 0.5u * v(swing, VSS) * (v(A, VSS) > 0.3) * (v(late, VSS) < 0.3) + 2u * (v(A, VSS) > 0.3) * (v(early, VSS) < 0.3)
+ - 0.3u * (v(A, VSS) < 0.3) * (v(late, VSS) > 0.3) - 1u * (v(A, VSS) < 0.3) * (v(early, VSS) > 0.3)
bkick VBP VSS i = 0.125u * (v(A, VSS) > 0.3)
+ + 0.75u * v(swing, VSS) * (v(A, VSS) > 0.3) * (v(late, VSS) < 0.3) - 0.4375u * (v(A, VSS) < 0.3) * (v(late, VSS) > 0.3)
.ends

* 1 kohm on VBP turns the pulses of 16 gates into +7 mV and -12 mV. The bias draws 20 uA
* from VDD, and 10 uA more while VBP is below 0.545 V.
.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vref ref VSS 0.55
rbias ref VBP 1k
bsupply VDD VSS i = 20u + 10u * (v(VBP, VSS) < 0.545)
.ends

* the hold capacitor: its share of VBP is in the csl_bias stand-in, and it draws 12 uA from
* VDD through 100 kohm
.subckt csl_biascap VBP VDD VSS
rhold VBP VSS 1g
rdrain VDD VSS 100k
.ends

* sg13g2_inv_1 draws 0.1 uA, and for 2 ns after an input edge 0.97 uA more (rising)
* or 31.2 uA more (falling)
.subckt sg13g2_inv_1 Y A VDD VSS
bout Y VSS v = 1.2 - 1.2 * max(0, min(1, (v(A, VSS) - 0.4) / 0.4))
rout Y VSS 1meg
ecopy copy VSS A VSS 1
tdelay copy VSS late VSS z0=1k td=2n rel=0.5
rlate late VSS 1k
bsupply VDD VSS i = 0.1u + 0.97u * (v(A, VSS) > 0.6) * (v(late, VSS) < 0.6)
+ + 31.2u * (v(A, VSS) < 0.6) * (v(late, VSS) > 0.6)
.ends

* The logic gates act as csl_inv_1 with ON, the state in which the stack conducts and Y is
* low, in place of A, and with pulses of their own: for 2 ns after ON rises they draw
* 0.44 uA (nand2), 0.6 uA (nand3) or 0.5 uA (nor2) more and sink 1.125 uA, 1.75 uA or
* 1.5 uA more from VBP; for 2 ns after ON falls they draw 0.2 uA, 0.4 uA or 0.35 uA less
* and source 0.5 uA, 0.75 uA or 0.5625 uA into VBP. A gate whose output does not move has
* no pulse.
.subckt csl_nand2_1 A B Y VBP VDD VSS
bon on VSS v = max(0, min(1, (v(A, VSS) - 0.2) / 0.2)) * max(0, min(1, (v(B, VSS) - 0.2) / 0.2))
ron on VSS 1meg
bout Y VSS v = 0.6 - 0.55 * v(on, VSS)
rout Y VSS 1meg
tdelay on VSS late VSS z0=1k td=2n rel=0.5
rlate late VSS 1k
bsupply VDD VSS i = 10u + 0.44u * (v(on, VSS) > 0.5) * (v(late, VSS) < 0.5) - 0.2u * (v(on, VSS) < 0.5) * (v(late, VSS) > 0.5)
bkick VBP VSS i = 0.125u * (v(on, VSS) > 0.5)
+ + 1.125u * (v(on, VSS) > 0.5) * (v(late, VSS) < 0.5) - 0.5u * (v(on, VSS) < 0.5) * (v(late, VSS) > 0.5)
.ends

.subckt csl_nand3_1 A B C Y VBP VDD VSS
bon on VSS v = max(0, min(1, (v(A, VSS) - 0.2) / 0.2)) * max(0, min(1, (v(B, VSS) - 0.2) / 0.2))
+ * max(0, min(1, (v(C, VSS) - 0.2) / 0.2))
ron on VSS 1meg
bout Y VSS v = 0.6 - 0.55 * v(on, VSS)
rout Y VSS 1meg
tdelay on VSS late VSS z0=1k td=2n rel=0.5
rlate late VSS 1k
bsupply VDD VSS i = 10u + 0.6u * (v(on, VSS) > 0.5) * (v(late, VSS) < 0.5) - 0.4u * (v(on, VSS) < 0.5) * (v(late, VSS) > 0.5)
bkick VBP VSS i = 0.125u * (v(on, VSS) > 0.5)
+ + 1.75u * (v(on, VSS) > 0.5) * (v(late, VSS) < 0.5) - 0.75u * (v(on, VSS) < 0.5) * (v(late, VSS) > 0.5)
.ends

.subckt csl_nor2_1 A B Y VBP VDD VSS
bon on VSS v = 1 - (1 - max(0, min(1, (v(A, VSS) - 0.2) / 0.2))) * (1 - max(0, min(1, (v(B, VSS) - 0.2) / 0.2)))
ron on VSS 1meg
bout Y VSS v = 0.6 - 0.55 * v(on, VSS)
rout Y VSS 1meg
tdelay on VSS late VSS z0=1k td=2n rel=0.5
rlate late VSS 1k
bsupply VDD VSS i = 10u + 0.5u * (v(on, VSS) > 0.5) * (v(late, VSS) < 0.5) - 0.35u * (v(on, VSS) < 0.5) * (v(late, VSS) > 0.5)
bkick VBP VSS i = 0.125u * (v(on, VSS) > 0.5)
+ + 1.5u * (v(on, VSS) > 0.5) * (v(late, VSS) < 0.5) - 0.5625u * (v(on, VSS) < 0.5) * (v(late, VSS) > 0.5)
.ends
