* rotator
.subckt rotator ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 bias clk_rot vdd vss

* BIAS
* 50 uA from the bias block; unit mirrors are 4/5 of this diode, l=1 for matching
xmbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* UNIT CURRENTS
* 13 units of 40 uA, each steered to side A or side B
xu0 w0 tail_a tail_b bias vdd vss rotator_unit
xu1 w1 tail_a tail_b bias vdd vss rotator_unit
xu2 w2 tail_a tail_b bias vdd vss rotator_unit
xu3 w3 tail_a tail_b bias vdd vss rotator_unit
xu4 w4 tail_a tail_b bias vdd vss rotator_unit
xu5 w5 tail_a tail_b bias vdd vss rotator_unit
xu6 w6 tail_a tail_b bias vdd vss rotator_unit
xu7 w7 tail_a tail_b bias vdd vss rotator_unit
xu8 w8 tail_a tail_b bias vdd vss rotator_unit
xu9 w9 tail_a tail_b bias vdd vss rotator_unit
xu10 w10 tail_a tail_b bias vdd vss rotator_unit
xu11 w11 tail_a tail_b bias vdd vss rotator_unit
xu12 w12 tail_a tail_b bias vdd vss rotator_unit

* BLEED
* about 2 uA keeps an empty side's tail from floating up, so the first unit that
* returns to it settles the same way however long the side was empty
xbleeda tail_a bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbleedb tail_b bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SIDE A
xa0 ph0 ph4 sa0 mixp mixn tail_a vss rotator_pair
xa1 ph2 ph6 sa1 mixp mixn tail_a vss rotator_pair
xa2 ph4 ph0 sa2 mixp mixn tail_a vss rotator_pair
xa3 ph6 ph2 sa3 mixp mixn tail_a vss rotator_pair

* SIDE B
xb0 ph1 ph5 sb0 mixp mixn tail_b vss rotator_pair
xb1 ph3 ph7 sb1 mixp mixn tail_b vss rotator_pair
xb2 ph5 ph1 sb2 mixp mixn tail_b vss rotator_pair
xb3 ph7 ph3 sb3 mixp mixn tail_b vss rotator_pair

* MIXING LOAD
* 0.4 V differential at 520 uA; 2.14 um body plus heads gives 770 ohm
xrmp vdd mixp vss sky130_fd_pr__res_high_po w=1.41 l=2.14
xrmn vdd mixn vss sky130_fd_pr__res_high_po w=1.41 l=2.14
* tau near 400 ps with the pair drains, so 250 ps phase steps blend linearly
xcmp mixp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcmn mixn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* SECOND POLE
* a second RC section near 250 ps makes the blend close to that of two sinusoids
xr2p mixp filtp vss sky130_fd_pr__res_high_po w=0.69 l=3.13
xr2n mixn filtn vss sky130_fd_pr__res_high_po w=0.69 l=3.13
xc2p filtp vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc2n filtn vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* SQUARER
xsq filtp filtn clk_rot bias vdd vss rotator_squarer
.ends rotator

.subckt rotator_unit w tail_a tail_b bias vdd vss
* 4/5 of the bias diode, 40 uA
xmtail t bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* steering switches see rail gates, so small and fast
xmsa tail_a wb t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsb tail_b w t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* local inverter gives the A switch its gate
xmip wb w vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin wb w vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rotator_unit

.subckt rotator_pair inp inn sel outp outn tail vss
* select switch carries all 13 units with under 0.1 V drop
xmsel common sel tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide pair so its source stays high enough for the tails at the input crossing
xm1 outn inp common vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 outp inn common vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends rotator_pair

.subckt rotator_squarer inp inn out bias vdd vss
* STAGE 1
* 100 uA tail, twice the bias diode
xmt1 t1 bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gain near 3 with the 5.2 kohm loads
xm1p o1n inp t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n o1p inn t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5.2 kohm, 0.5 V swing at 100 uA; with the input pair's drains a third pole near 80 ps
xr1p vdd o1p vss sky130_fd_pr__res_high_po w=0.69 l=9.5
xr1n vdd o1n vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* STAGE 2
* two mirror amplifiers of opposite sense feed complementary inverter paths
xotap o1p o1n o2p bias vdd vss rotator_mirror_amplifier
xotan o1n o1p o2n bias vdd vss rotator_mirror_amplifier

* OUTPUT
* strong PMOS lifts the threshold toward the amplifier's resting level, 50 % duty at every corner
xi1p o2p o3n vdd vss rotator_inverter wp=5 wn=0.84
xi1n o2n o3p vdd vss rotator_inverter wp=5 wn=0.84
* cross-coupled pair at half strength makes both paths switch together and takes out what is left
xlatchp o3n o3p vdd vss rotator_inverter wp=2 wn=0.42
xlatchn o3p o3n vdd vss rotator_inverter wp=2 wn=0.42
xi2p o3n out vdd vss rotator_inverter wp=6 wn=2
xi2n o3p outb vdd vss rotator_inverter wp=6 wn=2
* dummy load matches the complementary path to clk_rot
xdummy outb dummyout vdd vss rotator_inverter wp=2 wn=1
.ends rotator_squarer

.subckt rotator_mirror_amplifier plus minus out bias vdd vss
* 100 uA so the output slews a volt in about 150 ps
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma mirror plus tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb out minus tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide mirror keeps the diode node near the inverter threshold at -40 C
xmd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends rotator_mirror_amplifier

.subckt rotator_inverter in out vdd vss wp=2 wn=1
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends rotator_inverter
