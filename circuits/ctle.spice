* Two-stage CTLE with switched degeneration

.subckt ctle inp inn outp outn long vdd vss bias

* TAIL REFERENCE
xdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA/um, gm/ID 13

* STAGE 1
* Each source has its own Cs to vss through the switch, so the pair sees Rs
* in parallel with Cs/2 differentially and the switch gets a full vdd of gate
* drive. The input common mode is the link's 1.1 V, so the pair runs at
* gm/ID 16 to keep its sources near 0.4 V, above the tail's Vdsat at ss -40 C.
xi1p o1n inp s1p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ 0.5 mA, gm/ID 16
xi1n o1p inn s1n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
xt1p s1p bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 10 x reference
xt1n s1n bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
xrs1 s1p s1n vss sky130_fd_pr__res_high_po w=2.85 l=6.4 $ 870 ohm, 1 + gm Rs/2 = 4.4
xcs1p s1p c1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF a side, zero at 200 MHz
xcs1n s1n c1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xsw1p c1p long vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 m=4 $ 18 ohm on at tt
xsw1n c1n long vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 m=4

* Stage 1 loads
* The load resistors set the common mode near 1.4 V, within one VT above
* stage 2's output so that pair stays saturated. The shunt across the outputs
* sets the differential gain and bandwidth without moving that level.
xrl1p vdd o1p vss sky130_fd_pr__res_high_po w=2.85 l=6.11 $ 840 ohm
xrl1n vdd o1n vss sky130_fd_pr__res_high_po w=2.85 l=6.11
xrd1 o1p o1n vss sky130_fd_pr__res_high_po w=1.41 l=6.82 $ 1.85k, 440 ohm a side with the loads

* STAGE 2
xi2p outp o1n s2p vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=10 $ 1.4 mA, gm/ID 11
xi2n outn o1p s2n vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 m=10
xt2p s2p bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=28 $ 28 x reference
xt2n s2n bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=28
xrs2 s2p s2n vss sky130_fd_pr__res_high_po w=5.73 l=4.4 $ 324 ohm, 1 + gm Rs/2 = 3.5
xcs2p s2p c2p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF a side, zero at 270 MHz
xcs2n s2n c2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xsw2p c2p long vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=10 $ 9 ohm on at tt
xsw2n c2n long vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=10

* Stage 2 loads
* 480 ohm drops 0.67 V at tt, putting the sampler common mode at 1.13 V.
xrl2p vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=7.2
xrl2n vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=7.2

* ROUTES
cw_inp inp vss 20f $ pad to CTLE, about 100 um
cw_inn inn vss 20f
cw_outp outp vss 40f $ to eight samplers, about 200 um
cw_outn outn vss 40f

.ends ctle
