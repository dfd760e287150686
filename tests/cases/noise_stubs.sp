* stand-ins for the cells of benches/noise.sp, with known edges, currents and toggle rates

* the draw of sg13g2_inv_1 after its output falls and of sg13g2_nand2_1 after its output
* rises, the swing of csl_nor2_1 and the dwell and ramps of sg13g2_inv_1, which the cases
* near the limits change
.param kit_inverter_fall=150u kit_nand_rise=100u nor_swing=0.55 kit_inverter_dwell=20p kit_inverter_ramp=2.5p

* A gate senses its inputs at the middle of its family's levels, and its logic output low
* follows the network once the network has held a value for the dwell: the latch is set
* when the network is 1 now, half a dwell ago and a dwell ago, and reset when it is 0 at all
* three. A square wave whose half period is shorter than the dwell, and longer than half of
* it, never moves the output, so a gate swings in full below the rate 1 / (2 dwell) and not
* at all above it, up to twice that rate. Its output then moves to its new level in a
* straight ramp of its own duration for each direction, so a delay is the dwell, half the
* ramp and 5 ps of 1 ps digital steps (6 ps where an AND or OR forms the network), and a
* 20% to 80% time is 0.6 of the ramp.

* The 1 ps time constant makes the simulator take short steps where an input crosses the
* middle, so that the gate senses it at that time.
.subckt sense A digital VSS middle=0.325
bsense sensed VSS v = max(0, min(1, (v(A, VSS) - {middle}) / 2m + 0.5))
rsense sensed fast 1k
csense fast VSS 1f
asense [fast] [digital] threshold
.model threshold adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.ends

.subckt dwell network low duration=1n
ahalf network half half
afull half full half
.model half d_buffer(rise_delay={duration / 2} fall_delay={duration / 2})
aset [network half full] set all
.model all d_and(rise_delay=1p fall_delay=1p)
areset [network half full] reset none
.model none d_nor(rise_delay=1p fall_delay=1p)
* The latch's enabled inputs are held at 0, so that only its set and reset act.
aheld held zero
.model zero d_pulldown
alatch held held held set reset low notlow latch
.model latch d_srlatch(set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.ends

* The output stage of a gate, from its digital output low, and its supply: settled, plus step
* while the output is low, plus falling while the output ramps down and rising while it
* ramps up.
.subckt stage low Y VDD VSS vlow=0.05 swing=0.55 rise=0.1n fall=0.1n
+ settled=10u step=0.1u falling=1u rising=-0.4u
alevel [low] [level] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
btarget target VSS v = {vlow} + {swing} * (1 - v(level, VSS))
bnode VSS node i = 1p * {swing} * tanh((v(target, VSS) - v(node, VSS)) / 20m)
+ * (u(v(target, VSS) - v(node, VSS)) / {rise} + (1 - u(v(target, VSS) - v(node, VSS))) / {fall})
cnode node VSS 1p
* clipped to the levels, so that a step's ringing under the trapezoidal rule is not read as swing
bout Y VSS v = max({vlow}, min({vlow + swing}, v(node, VSS)))
bdraw VDD VSS i = {settled} + {step} * v(level, VSS)
+ + {falling} * u(v(node, VSS) - v(target, VSS) - 10m) + {rising} * u(v(target, VSS) - v(node, VSS) - 10m)
.ends

* CSL cells: levels 0.05 V and 0.60 V
.subckt csl_inv_1 A Y VBP VDD VSS
xa A da VSS sense
xgate da low dwell duration=0.95n
xstage low Y VDD VSS stage rise=30p fall=20p step=0.1u falling=1u rising=-0.4u
.ends

.subckt csl_inv_2 A Y VBP VDD VSS
xa A da VSS sense
xgate da low dwell duration=1.05n
xstage low Y VDD VSS stage rise=80p fall=80p step=0.2u falling=0.5u rising=-2u
.ends

.subckt csl_inv_4 A Y VBP VDD VSS
xa A da VSS sense
xgate da low dwell duration=1.8n
xstage low Y VDD VSS stage rise=100p fall=100p settled=40u step=0.4u falling=4u rising=-1u
.ends

.subckt csl_nand2_1 A B Y VBP VDD VSS
xa A da VSS sense
xb B db VSS sense
anetwork [da db] network both
.model both d_and(rise_delay=1p fall_delay=1p)
xgate network low dwell duration=1.7n
xstage low Y VDD VSS stage rise=120p fall=60p falling=0.8u rising=-0.3u
.ends

.subckt csl_nand3_1 A B C Y VBP VDD VSS
xa A da VSS sense
xb B db VSS sense
xc C dc VSS sense
anetwork [da db dc] network all
.model all d_and(rise_delay=1p fall_delay=1p)
xgate network low dwell duration=2n
xstage low Y VDD VSS stage rise=150p fall=150p falling=0.6u rising=-0.9u
.ends

.subckt csl_nor2_1 A B Y VBP VDD VSS
xa A da VSS sense
xb B db VSS sense
anetwork [da db] network either
.model either d_or(rise_delay=1p fall_delay=1p)
xgate network low dwell duration=1.1n
xstage low Y VDD VSS stage swing={nor_swing} rise=50p fall=100p falling=1.25u rising=-0.5u
.ends

* the bias holds VBP at 0.55 V and sinks IREF
.subckt csl_bias VBN VBP VDD VSS
rref VBN VSS 50k
vref VBP VSS 0.55
.ends

* kit cells: levels 0 and 1.2 V, a settled draw of 1 nA
.subckt sg13g2_inv_1 Y A VDD VSS
xa A da VSS sense middle=0.6
xgate da low dwell duration={kit_inverter_dwell}
xstage low Y VDD VSS stage vlow=0 swing=1.2 rise={kit_inverter_ramp} fall={kit_inverter_ramp} settled=1n step=0
+ falling={kit_inverter_fall} rising=30u
.ends

.subckt sg13g2_nand2_1 Y A B VDD VSS
xa A da VSS sense middle=0.6
xb B db VSS sense middle=0.6
anetwork [da db] network both
.model both d_and(rise_delay=1p fall_delay=1p)
xgate network low dwell duration=40p
xstage low Y VDD VSS stage vlow=0 swing=1.2 rise=4p fall=2p settled=1n step=0
+ falling=20u rising={kit_nand_rise}
.ends
