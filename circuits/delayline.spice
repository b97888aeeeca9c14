* delayline

* STARVED INVERTER
* Once the output has passed the sense inverter's threshold, the finish device on that side shorts
* the starve device, so the output reaches the rail within the half period and the next edge starts
* from there. Without them a node that stayed high for less time started its fall from lower down,
* so short high phases shrank further each stage: at ff, 1.89 V, high resistors and capacitors,
* 125 C the pulse died before t9 at codes 0 to 30.
.subckt delayline_inverter in out sense vbp vbn vdd vss
* wide for the switches' gate load, l=0.5 PMOS for headroom at ss and -40 C
xstarve_p sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.5 ad=24.94 as=24.94 pd=172.6 ps=172.6
* A slow input ramp crosses these thresholds, so their gate area sets the delay spread.
xswitch_p out in sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_n out in sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve_n sn vbn vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
* small against the starve devices, enough to pull their drain nodes to the rail within the half period
xfinish_p sp sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfinish_n sn sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delayline_inverter

* GATE LOAD OF ONE INVERTER INPUT
.subckt delayline_gate in vdd vss
xload_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n vss in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delayline_gate

* SENSE INVERTER
* sized as a switch pair, since a slow ramp crosses its trip point
.subckt delayline_sense in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delayline_sense

* TAP DRIVER
* w=6/3 for 30 ps edges into 25 fF
.subckt delayline_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends delayline_driver

.subckt delayline_driver_input in vdd vss
xload_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload_n vss in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends delayline_driver_input

* STAGE
* Both inner nodes carry one inverter input and one sense inverter, and both sense outputs carry
* a finish pair and a tap-driver input, so the two inverters see the same loads. A rising output
* edge takes one NMOS-starved fall and one PMOS-starved rise, as a falling edge does, so rise and
* fall delays match and the duty holds along the line. With a 2/1 um inverter's gate in place of
* the tap driver's on the middle sense node, the high time grew by 3 to 7 ps a stage.
.subckt delayline_stage in out outb vbp vbn vdd vss
xfirst in mid midb vbp vbn vdd vss delayline_inverter
xsecond mid out outb vbp vbn vdd vss delayline_inverter
xsense_mid mid midb vdd vss delayline_sense
xsense_out out outb vdd vss delayline_sense
xmatch midb vdd vss delayline_driver_input
.ends delayline_stage

* BUFFERED TAP LOAD
* gates of the demux and capture-delay inputs
.subckt delayline_buffer_input in vdd vss
xload_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delayline_buffer_input

* PHASE DETECTOR
* equal minimum devices, the arbiter's two halves are copies
.subckt delayline_nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delayline_nand

* NAND input a (outer NMOS) of the arbiter, as a load
.subckt delayline_nand_input in vdd vss
xload_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delayline_nand_input

.subckt delayline_pad in vdd vss
xnand_a in vdd vss delayline_nand_input
xnand_b in vdd vss delayline_nand_input
xcapture in vdd vss delayline_buffer_input
.ends delayline_pad

* Arbiter of two rising edges. Both inputs enter the outer NMOS of their NAND, so the
* detector is mirror symmetric and its offset comes from mismatch only.
.subckt delayline_detector early late out clk clkb vdd vss
xarbiter_early early grant_late grant_early vdd vss delayline_nand
xarbiter_late late grant_early grant_late vdd vss delayline_nand
xcapture_late grant_late won_late clk clkb vdd vss delayline_flop
* keeps the arbiter's load symmetric
xcapture_early grant_early won_early clk clkb vdd vss delayline_flop
* out = 1 when late rose first
xp1 out won_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 out won_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delayline_detector

* CAPTURE FLOP
* Master-slave transmission-gate flop, q takes d on the rising edge of clk. The keepers run at
* normal speed, since their hold gates are off while the latch is open. Long-gate keepers lagged
* the master node, so at the capture they put back the value held over the half period before:
* pd_coarse then read long only from about 90 ps above one period (ss -40 C) in place of twice the
* capture delay, and below one period for a sample whose taps ran 51 % high.
.subckt delayline_flop d q clk clkb vdd vss
xgate_master_n d clkb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_master_p d clk a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_master a ab vdd vss delayline_inverter_small
xkeep_master ab af vdd vss delayline_inverter_small
xhold_master_n af clk a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_master_p af clkb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slave_n ab clk b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slave_p ab clkb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_slave b q vdd vss delayline_inverter_small
xkeep_slave q bf vdd vss delayline_inverter_small
xhold_slave_n bf clkb b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_slave_p bf clk b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends delayline_flop

.subckt delayline_inverter_small in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delayline_inverter_small

* long gates so the transmission gates overpower the keepers
.subckt delayline_inverter_weak in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends delayline_inverter_weak

.subckt delayline_gate_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delayline_gate_driver

* BIAS DAC WEIGHT
* The current goes to out while on is high and to spill while off is high. Its source node stays
* where the conducting switch holds it, so a change of code draws no charge from out. Every weight
* is UNITS copies of one unit: a 16 um wide source carried 44 % more current a um than a 1 um one
* (tt, -40 C), which made the carry from 15 to 16 a step of 2.3 units.
.subckt delayline_dac_weight out spill gate on off vss units=1
xsteer_on out on mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={units} mult={units} ad=0.145 as=0.145 pd=1.58 ps=1.58
xsteer_off spill off mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m={units} mult={units} ad=0.145 as=0.145 pd=1.58 ps=1.58
* Unit source, the reference mirror sets its current. A carry switches up to 31 units, so its step
* carries their mismatch, and the kit's mismatch is VT alone. At w=1 l=2 (gm/ID 13.5, ff -40 C) a
* unit's current spread 4.3 % and seed 105 stepped 37 % of a unit long at a carry of 15 units. At
* w=0.5 l=8 the spread is 1.3 %, for twice the gate area on ref.
xsource mid gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m={units} mult={units} ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delayline_dac_weight

* DAC LOGIC
* One complex gate a segment gives its off signal, and an inverter its on signal, so that every
* segment and every binary bit switches after the same two gates and a carry steers no current
* early or late. Each network is sized for an inverter's drive.
.subckt delayline_segment_logic1 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 off c6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 off c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 off c4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp7 p4 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8 p5 c6 p4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp9 p6 c5 p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp10 off c4 p6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic1

.subckt delayline_segment_logic2 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 off c6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 off c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp5 p3 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp6 p4 c6 p3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp7 off c5 p4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic2

.subckt delayline_segment_logic3 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 off c6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 off c5 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n2 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 p5 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp8 p6 c6 p5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp9 off c5 p6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp10 off c4 p6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic3

.subckt delayline_segment_logic4 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn1 off c6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 p2 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 off c6 p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic4

.subckt delayline_segment_logic5 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 off c6 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n1 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n1 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 p5 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp7 off c6 p5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp9 p8 c5 p5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp10 off c4 p8 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic5

.subckt delayline_segment_logic6 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 off c6 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n1 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 p4 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 off c6 p4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 off c5 p4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic6

.subckt delayline_segment_logic7 c4 c5 c6 c7 on off vdd vss
xn0 off c7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 off c6 n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 n1 c5 n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn5 n2 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp7 p6 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 off c6 p6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 off c5 p6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 off c4 p6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic7

.subckt delayline_segment_logic8 c4 c5 c6 c7 on off vdd vss
xoff c7 off vdd vss delayline_inverter_small
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic8

.subckt delayline_segment_logic9 c4 c5 c6 c7 on off vdd vss
xn1 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n0 c6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n0 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 n0 c4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp8 p6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp9 p7 c5 p6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp10 off c4 p7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic9

.subckt delayline_segment_logic10 c4 c5 c6 c7 on off vdd vss
xn1 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n0 c6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n0 c5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 p5 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 off c5 p5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic10

.subckt delayline_segment_logic11 c4 c5 c6 c7 on off vdd vss
xn1 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 n0 c6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 n0 c5 n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn5 n3 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp6 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp8 p7 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 off c5 p7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 off c4 p7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic11

.subckt delayline_segment_logic12 c4 c5 c6 c7 on off vdd vss
xn1 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n0 c6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 off c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic12

.subckt delayline_segment_logic13 c4 c5 c6 c7 on off vdd vss
xn2 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 n0 c6 n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 n1 c5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn5 n1 c4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp6 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 off c6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 p8 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 off c4 p8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic13

.subckt delayline_segment_logic14 c4 c5 c6 c7 on off vdd vss
xn2 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn3 n0 c6 n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn4 n1 c5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp5 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp6 off c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7 off c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic14

.subckt delayline_segment_logic15 c4 c5 c6 c7 on off vdd vss
xn3 off c7 n0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 n0 c6 n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn5 n1 c5 n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn6 n2 c4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 off c7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8 off c6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp9 off c5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp10 off c4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon off on vdd vss delayline_inverter_small
.ends delayline_segment_logic15


* BINARY BIT: its complement first, then the bit again, for the steering pair
.subckt delayline_bit c on off vdd vss
xoff c off vdd vss delayline_inverter_small
xon off on vdd vss delayline_inverter_small
.ends delayline_bit

* DIVIDER STAGE
* The capture flop taking its own output inverted, so q toggles on each rising clk. The master
* takes q through one more inverter than the slave gives it, so that it has closed before its
* input moves; taken from the slave node itself, the two latches raced while clk and clkb crossed,
* and ngspice found no solution at ff -40 C.
.subckt delayline_toggle clk clkb q qb vdd vss
xreturn q d vdd vss delayline_inverter_small
xgate_master_n d clkb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_master_p d clk a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_master a ab vdd vss delayline_inverter_small
xkeep_master ab af vdd vss delayline_inverter_weak
xhold_master_n af clk a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_master_p af clkb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slave_n ab clk qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slave_p ab clkb qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_slave qb q vdd vss delayline_inverter_small
xkeep_slave q bf vdd vss delayline_inverter_weak
xhold_slave_n bf clkb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_slave_p bf clk qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends delayline_toggle

.subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7 pd_fine pd_coarse
+ t9_div vdd vss

* REFERENCE
* A starved node hands over when it reaches the next switch's threshold, so a stage delay goes as
* C*VT/I. The reference current is VGS/R of an NMOS. Its sense load is a PMOS whose current follows
* vdd, so the reference still moves about +1.65 % per 100 mV of vdd (tt, -40 C, code 128).
* A (vdd - VGS)/R current left ss at -40 C outside the code range.
xreference source vss vss sky130_fd_pr__res_high_po w=0.5 l=75
* w=10 l=1 near weak inversion, so VGS tracks VT more than current
xthreshold sense source vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsense_load sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 3.4 pF, the loop's dominant pole; 0.85 pF left the loop ringing at tt -40 C and oscillating at ff -40 C
xcompensation vss sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xgain mirror sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed source mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 14.5 times the loop current, for a bias that settles within the calibration's holds. It went from
* 114 to 116 because the l=8 DAC units lost the drain-voltage gain of l=2 ones, which had given 1.9 %
* more current at ss 125 C, code 255, the top of the range.
xout ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=116 l=1 ad=33.64 as=33.64 pd=232.6 ps=232.6
xref_diode ref ref ref vdd vss vss delayline_dac_weight units=128

* DAC
* 160 base units always on, then 1..255 by code, for a 2.6 to 1 current range. The upper four
* bits steer fifteen equal segments of 16 units, so a carry of the upper bits adds a whole segment
* and leaves the others as they were, and mismatch cannot reverse it; the lower four steer binary
* weights.
xsegment_logic1 code4 code5 code6 code7 s1 sb1 vdd vss delayline_segment_logic1
xsegment_logic2 code4 code5 code6 code7 s2 sb2 vdd vss delayline_segment_logic2
xsegment_logic3 code4 code5 code6 code7 s3 sb3 vdd vss delayline_segment_logic3
xsegment_logic4 code4 code5 code6 code7 s4 sb4 vdd vss delayline_segment_logic4
xsegment_logic5 code4 code5 code6 code7 s5 sb5 vdd vss delayline_segment_logic5
xsegment_logic6 code4 code5 code6 code7 s6 sb6 vdd vss delayline_segment_logic6
xsegment_logic7 code4 code5 code6 code7 s7 sb7 vdd vss delayline_segment_logic7
xsegment_logic8 code4 code5 code6 code7 s8 sb8 vdd vss delayline_segment_logic8
xsegment_logic9 code4 code5 code6 code7 s9 sb9 vdd vss delayline_segment_logic9
xsegment_logic10 code4 code5 code6 code7 s10 sb10 vdd vss delayline_segment_logic10
xsegment_logic11 code4 code5 code6 code7 s11 sb11 vdd vss delayline_segment_logic11
xsegment_logic12 code4 code5 code6 code7 s12 sb12 vdd vss delayline_segment_logic12
xsegment_logic13 code4 code5 code6 code7 s13 sb13 vdd vss delayline_segment_logic13
xsegment_logic14 code4 code5 code6 code7 s14 sb14 vdd vss delayline_segment_logic14
xsegment_logic15 code4 code5 code6 code7 s15 sb15 vdd vss delayline_segment_logic15
xbit_logic0 code0 on0 off0 vdd vss delayline_bit
xbit_logic1 code1 on1 off1 vdd vss delayline_bit
xbit_logic2 code2 on2 off2 vdd vss delayline_bit
xbit_logic3 code3 on3 off3 vdd vss delayline_bit
xbase sum spill ref vdd vss vss delayline_dac_weight units=160
xbit0 sum spill ref on0 off0 vss delayline_dac_weight units=1
xbit1 sum spill ref on1 off1 vss delayline_dac_weight units=2
xbit2 sum spill ref on2 off2 vss delayline_dac_weight units=4
xbit3 sum spill ref on3 off3 vss delayline_dac_weight units=8
xsegment1 sum spill ref s1 sb1 vss delayline_dac_weight units=16
xsegment2 sum spill ref s2 sb2 vss delayline_dac_weight units=16
xsegment3 sum spill ref s3 sb3 vss delayline_dac_weight units=16
xsegment4 sum spill ref s4 sb4 vss delayline_dac_weight units=16
xsegment5 sum spill ref s5 sb5 vss delayline_dac_weight units=16
xsegment6 sum spill ref s6 sb6 vss delayline_dac_weight units=16
xsegment7 sum spill ref s7 sb7 vss delayline_dac_weight units=16
xsegment8 sum spill ref s8 sb8 vss delayline_dac_weight units=16
xsegment9 sum spill ref s9 sb9 vss delayline_dac_weight units=16
xsegment10 sum spill ref s10 sb10 vss delayline_dac_weight units=16
xsegment11 sum spill ref s11 sb11 vss delayline_dac_weight units=16
xsegment12 sum spill ref s12 sb12 vss delayline_dac_weight units=16
xsegment13 sum spill ref s13 sb13 vss delayline_dac_weight units=16
xsegment14 sum spill ref s14 sb14 vss delayline_dac_weight units=16
xsegment15 sum spill ref s15 sb15 vss delayline_dac_weight units=16
* The dummy load takes the off weights. Sized as the sum diode, it matches the sum node's voltage
* near code 47 and sits up to 0.24 V above it at ss 125 C (code 238); the charge that moves at a
* change is small against the stages', and the step transients stay near 3 ps.
xspill_diode spill spill vdd vdd sky130_fd_pr__pfet_01v8 w=258 l=0.5 ad=74.82 as=74.82 pd=516.6 ps=516.6

* STARVE BIAS
* About 130 ohm each, with the starve gates a pole near 200 MHz (estimated from gate area): they
* damp the stages' gate kickback along the bias lines and cost the bias's settling little. The NMOS
* side mirrors the sum diode itself, so that it settles beside the PMOS line and not after it.
xsum_diode sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=258 l=0.5 ad=74.82 as=74.82 pd=516.6 ps=516.6
xfilter_p sum vbp vss sky130_fd_pr__res_high_po w=4 l=0.5
xmirror_p nbias sum vdd vdd sky130_fd_pr__pfet_01v8 w=258 l=0.5 ad=74.82 as=74.82 pd=516.6 ps=516.6
xn_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=43.2 l=1 ad=12.53 as=12.53 pd=87 ps=87
xfilter_n nbias vbn vss sky130_fd_pr__res_high_po w=4 l=0.5

* LINE
xstage1 clk_rot tap1 tapb1 vbp vbn vdd vss delayline_stage
xstage2 tap1 tap2 tapb2 vbp vbn vdd vss delayline_stage
xstage3 tap2 tap3 tapb3 vbp vbn vdd vss delayline_stage
xstage4 tap3 tap4 tapb4 vbp vbn vdd vss delayline_stage
xstage5 tap4 tap5 tapb5 vbp vbn vdd vss delayline_stage
xstage6 tap5 tap6 tapb6 vbp vbn vdd vss delayline_stage
xstage7 tap6 tap7 tapb7 vbp vbn vdd vss delayline_stage
xstage8 tap7 tap8 tapb8 vbp vbn vdd vss delayline_stage
xstage9 tap8 tap9 tapb9 vbp vbn vdd vss delayline_stage
* stands in for the input of a tenth stage
xend tap9 vdd vss delayline_gate

* TAP DRIVERS
* from the stages' sense inverters
xdriver1 tapb1 t1 vdd vss delayline_driver
xdriver2 tapb2 t2 vdd vss delayline_driver
xdriver3 tapb3 t3 vdd vss delayline_driver
xdriver4 tapb4 t4 vdd vss delayline_driver
xdriver5 tapb5 t5 vdd vss delayline_driver
xdriver6 tapb6 t6 vdd vss delayline_driver
xdriver7 tapb7 t7 vdd vss delayline_driver
xdriver8 tapb8 t8 vdd vss delayline_driver
xdriver9 tapb9 t9 vdd vss delayline_driver

* TAP 9 LOAD AND DIVIDER
* Replica of a sampler clock input, and in place of the demux tap inverter the divider's own input
* inverter of the same size. A load unlike t1's moves t9's buffer delay, and that error lands on the
* wrap spacing.
xt9_tail vss t9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9_precharge vdd t9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdivider_p t9b t9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivider_n t9b t9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdivider_clock t9b t9c vdd vss delayline_inverter_small
* four toggles: t9_div changes every eighth rise of t9 and holds while t9 stands still
xdivide2 t9c t9b q2 qb2 vdd vss delayline_toggle
xdivide4 q2 qb2 q4 qb4 vdd vss delayline_toggle
xdivide8 q4 qb4 q8 qb8 vdd vss delayline_toggle
xdivide16 q8 qb8 q16 qb16 vdd vss delayline_toggle
xdivider_out qb16 t9_div vdd vss delayline_gate_driver

* DETECTORS
* Capture after four small inverters and two drivers, once the arbiters have settled. With two
* small inverters an arbiter that had not settled read long until t9 led t1 by 8 to 12 ps at tt
* -40 C and by 24 to 28 ps at ss 125 C; with four, 0 to 4 ps at tt, ss and ff, -40 and 125 C.
xcapture_delay1 t1 capture1 vdd vss delayline_inverter_small
xcapture_delay2 capture1 capture2 vdd vss delayline_inverter_small
xcapture_delay3 capture2 capture3 vdd vss delayline_inverter_small
xcapture_delay4 capture3 capture4 vdd vss delayline_inverter_small
xcapture_delay5 capture4 clkb vdd vss delayline_gate_driver
xcapture_delay6 clkb clk vdd vss delayline_gate_driver
xfine t1 t9 pd_fine clk clkb vdd vss delayline_detector
xcoarse t1 t5 pd_coarse clk clkb vdd vss delayline_detector

* TAP LOAD PADDING
* Every tap carries two arbiter inputs and one capture-delay input, as t1 does.
xpad2 t2 vdd vss delayline_pad
xpad3 t3 vdd vss delayline_pad
xpad4 t4 vdd vss delayline_pad
xpad5a t5 vdd vss delayline_nand_input
xpad5b t5 vdd vss delayline_buffer_input
xpad6 t6 vdd vss delayline_pad
xpad7 t7 vdd vss delayline_pad
xpad8 t8 vdd vss delayline_pad
xpad9a t9 vdd vss delayline_nand_input
xpad9b t9 vdd vss delayline_buffer_input

* WIRES
cw_t1 t1 vss 8f
cw_t2 t2 vss 8f
cw_t3 t3 vss 8f
cw_t4 t4 vss 8f
cw_t5 t5 vss 8f
cw_t6 t6 vss 8f
cw_t7 t7 vss 8f
cw_t8 t8 vss 8f
cw_t9 t9 vss 8f
cw_t9_div t9_div vss 10f
* bias lines along the nine stages
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
.ends delayline
