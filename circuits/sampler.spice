* StrongARM sampler with NAND SR latch

.subckt sampler inp inn clk q qb vdd vss

* INPUT PAIR AND TAIL
xinp dip inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.36 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.44 um2, 6.4 mV pair sigma
xinn din inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.36 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.44 um2, 6.4 mV pair sigma
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.38 ns resolve at ss, 0.05 mW

* CROSS-COUPLED LATCH
xlnp xp xn dip vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.3 um2, 2.3 mV at the input
xlnn xn xp din vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.3 um2, 2.3 mV at the input
xlpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset gain 0.01, short for speed
xlpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ offset gain 0.01, short for speed

* PRECHARGE
xrp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets in 0.3 ns
xrn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets in 0.3 ns
xrdp dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets in 0.3 ns
xrdn din clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets in 0.3 ns

* SR LATCH
* xp and xn drive only 0.5 um devices, their NMOS at vss. A wider set PMOS loads xp and xn
* by the latch state and gives about 3 mV of hysteresis per um of width.
xqp1 q xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hysteresis below 1 mV
xqp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on q
xqn1 q qb qs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on q
xqn2 qs xp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hysteresis below 1 mV
xbp1 qb xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hysteresis below 1 mV
xbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on q
xbn1 qb q bs vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on q
xbn2 bs xn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hysteresis below 1 mV

.ends sampler
