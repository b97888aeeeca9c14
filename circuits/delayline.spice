* delayline

* STARVED INVERTER
.subckt delayline_inverter in out vbp vbn vdd vss
* wide for the switches' gate load, l=0.5 PMOS for headroom at ss and -40 C
xstarve_p sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.5 ad=24.94 as=24.94 pd=172.6 ps=172.6
* A slow input ramp crosses these thresholds, so their gate area sets the delay spread.
xswitch_p out in sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_n out in sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstarve_n sn vbn vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
.ends delayline_inverter

* GATE LOAD OF ONE INVERTER INPUT
.subckt delayline_gate in vdd vss
xload_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_n vss in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends delayline_gate

* STAGE
* The middle node carries a dummy tap-buffer input, so both inverters see the same load. A rising
* output edge takes one NMOS-starved fall and one PMOS-starved rise, as a falling edge does, so
* rise and fall delays match and the duty holds along the line.
.subckt delayline_stage in out vbp vbn vdd vss
xfirst in mid vbp vbn vdd vss delayline_inverter
xsecond mid out vbp vbn vdd vss delayline_inverter
xbalance mid vdd vss delayline_gate
.ends delayline_stage

* BUFFERED TAP LOAD
* gates of the demux and capture-delay inputs
.subckt delayline_buffer_input in vdd vss
xload_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends delayline_buffer_input

* TAP BUFFER
.subckt delayline_buffer in out vdd vss
* first inverter sized as a switch pair, since a slow ramp crosses its trip point
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=6/3 for 30 ps edges into 25 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends delayline_buffer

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
* Master-slave transmission-gate flop, q takes d on the rising edge of clk.
.subckt delayline_flop d q clk clkb vdd vss
xgate_master_n d clkb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_master_p d clk a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_master a ab vdd vss delayline_inverter_small
xkeep_master ab af vdd vss delayline_inverter_weak
xhold_master_n af clk a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold_master_p af clkb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slave_n ab clk b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slave_p ab clkb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_slave b q vdd vss delayline_inverter_small
xkeep_slave q bf vdd vss delayline_inverter_weak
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
.subckt delayline_dac_weight out gate bit vss w=1
* l=2 source, about 0.41 uA per um of width at tt and 27 C (operating point, code 92), weights scaled by width
xswitch out bit mid vss sky130_fd_pr__nfet_01v8 w={max(0.42,w/2)} l=0.15 ad={0.29*max(0.42,w/2)} as={0.29*max(0.42,w/2)} pd={2*(max(0.42,w/2)+0.29)} ps={2*(max(0.42,w/2)+0.29)}
xsource mid gate vss vss sky130_fd_pr__nfet_01v8 w={w} l=2 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends delayline_dac_weight

.subckt delayline clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7 pd_fine pd_coarse vdd vss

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
* 4.75 times the loop current for the switches' gate load
xout ref mirror vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
xref_diode ref ref vdd vss delayline_dac_weight w=128

* DAC
* 160 base units always on, then 1..128 by code, for a 2.6 to 1 current range
xbase sum ref vdd vss delayline_dac_weight w=160
xbit0 sum ref code0 vss delayline_dac_weight w=1
xbit1 sum ref code1 vss delayline_dac_weight w=2
xbit2 sum ref code2 vss delayline_dac_weight w=4
xbit3 sum ref code3 vss delayline_dac_weight w=8
xbit4 sum ref code4 vss delayline_dac_weight w=16
xbit5 sum ref code5 vss delayline_dac_weight w=32
xbit6 sum ref code6 vss delayline_dac_weight w=64
xbit7 sum ref code7 vss delayline_dac_weight w=128

* STARVE BIAS
* the filters stop the inverters' gate kickback at 500 MHz
xsum_diode sum sum vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.5 ad=24.94 as=24.94 pd=172.6 ps=172.6
xfilter_p sum vbp vss sky130_fd_pr__res_high_po w=2 l=2
xmirror_p nbias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=86 l=0.5 ad=24.94 as=24.94 pd=172.6 ps=172.6
xn_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
xfilter_n nbias vbn vss sky130_fd_pr__res_high_po w=2 l=2

* LINE
xstage1 clk_rot tap1 vbp vbn vdd vss delayline_stage
xstage2 tap1 tap2 vbp vbn vdd vss delayline_stage
xstage3 tap2 tap3 vbp vbn vdd vss delayline_stage
xstage4 tap3 tap4 vbp vbn vdd vss delayline_stage
xstage5 tap4 tap5 vbp vbn vdd vss delayline_stage
xstage6 tap5 tap6 vbp vbn vdd vss delayline_stage
xstage7 tap6 tap7 vbp vbn vdd vss delayline_stage
xstage8 tap7 tap8 vbp vbn vdd vss delayline_stage
xstage9 tap8 tap9 vbp vbn vdd vss delayline_stage
* stands in for the input of a tenth stage
xend tap9 vdd vss delayline_gate

* TAP BUFFERS
xbuffer1 tap1 t1 vdd vss delayline_buffer
xbuffer2 tap2 t2 vdd vss delayline_buffer
xbuffer3 tap3 t3 vdd vss delayline_buffer
xbuffer4 tap4 t4 vdd vss delayline_buffer
xbuffer5 tap5 t5 vdd vss delayline_buffer
xbuffer6 tap6 t6 vdd vss delayline_buffer
xbuffer7 tap7 t7 vdd vss delayline_buffer
xbuffer8 tap8 t8 vdd vss delayline_buffer
xbuffer9 tap9 t9 vdd vss delayline_buffer

* TAP 9 LOAD
* Replica of a sampler clock input and the demux tap inverter. A load unlike t1's moves t9's
* buffer delay, and that error lands on the wrap spacing.
xt9_tail vss t9 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9_precharge vdd t9 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9_demux t9 vdd vss delayline_buffer_input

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
* bias lines along the nine stages
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f
.ends delayline
