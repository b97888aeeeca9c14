* TSPC aligning 1:2 demultiplexer

* INVERTERS
* tap and sample inputs, one gate of load
.subckt demux_inverter_small a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends demux_inverter_small

* l=0.3 for delay in the sample path
.subckt demux_inverter_delay a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends demux_inverter_delay

* 22 fF route to the logic, or the 8 hold flop clocks
.subckt demux_inverter_medium a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends demux_inverter_medium

* 8 flop clocks at 500 MHz, or the clk250 route and the clock root
.subckt demux_inverter_large a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends demux_inverter_large

* 16 launch flop clocks and two inverters, near 100 fF
.subckt demux_inverter_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends demux_inverter_driver

* TSPC FLOP CORE
* Positive-edge true single-phase flop, qb = not d. Node y is precharged while clk is low, and
* qb floats while clk is low, so a clock that stops low loses the word within microseconds.
.subckt demux_tspc d clk qb vdd vss
* input stage, transparent while clk is low; w=2 stack sets the setup time of a falling d
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* precharged stage, strong pull-down to keep the qb dip short
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage, weak stack against the precharged y
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 qb y c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn5 c clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends demux_tspc

* Same flop with about half the clock load, for ranks whose data moves 0.65 ns or more from
* their clock edges.
.subckt demux_tspc_slow d clk qb vdd vss
* w=1 stack, setup is not critical here
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* half-width precharged stage
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2 y x b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum stack, still weaker than the y pull-down
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 qb y c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5 c clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends demux_tspc_slow

* FLOPS
.subckt demux_flop d clk q vdd vss
xcore d clk qb vdd vss demux_tspc
xout qb q vdd vss demux_inverter_small
.ends demux_flop

.subckt demux_flop_slow d clk q vdd vss
xcore d clk qb vdd vss demux_tspc_slow
xout qb q vdd vss demux_inverter_small
.ends demux_flop_slow

* drives the route to the logic
.subckt demux_flop_output d clk q vdd vss
xcore d clk qb vdd vss demux_tspc_slow
xout qb q vdd vss demux_inverter_medium
.ends demux_flop_output

* DIVIDER
* TSPC flop with qb fed back to d. No reset, so it starts in either phase.
.subckt demux_divider clk qb vdd vss
xcore qb clk qb vdd vss demux_tspc
.ends demux_divider

.subckt demux s1 s2 s3 s4 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk250 vdd vss

* TAP INPUTS
* Every tap sees the same inverter, so the delay line's taps are loaded alike. Only t4 and t8 clock flops.
xtap1 t1 tap1b vdd vss demux_inverter_small
xtap2 t2 tap2b vdd vss demux_inverter_small
xtap3 t3 tap3b vdd vss demux_inverter_small
xtap4 t4 tap4b vdd vss demux_inverter_small
xtap5 t5 tap5b vdd vss demux_inverter_small
xtap6 t6 tap6b vdd vss demux_inverter_small
xtap7 t7 tap7b vdd vss demux_inverter_small
xtap8 t8 tap8b vdd vss demux_inverter_small
xclock4 tap4b clock4 vdd vss demux_inverter_large
xclock8 tap8b clock8 vdd vss demux_inverter_large

* SAMPLER INPUTS
* Two inverters delay each sample about as much as the tap inputs delay the clocks, so the
* capture aperture stays centred on the tap edge at the pins.
xsample1 s1 sample1b vdd vss demux_inverter_small
xsample2 s2 sample2b vdd vss demux_inverter_small
xsample3 s3 sample3b vdd vss demux_inverter_small
xsample4 s4 sample4b vdd vss demux_inverter_small
xsample5 s5 sample5b vdd vss demux_inverter_small
xsample6 s6 sample6b vdd vss demux_inverter_small
xsample7 s7 sample7b vdd vss demux_inverter_small
xsample8 s8 sample8b vdd vss demux_inverter_small
xdelay1 sample1b sample1 vdd vss demux_inverter_delay
xdelay2 sample2b sample2 vdd vss demux_inverter_delay
xdelay3 sample3b sample3 vdd vss demux_inverter_delay
xdelay4 sample4b sample4 vdd vss demux_inverter_delay
xdelay5 sample5b sample5 vdd vss demux_inverter_delay
xdelay6 sample6b sample6 vdd vss demux_inverter_delay
xdelay7 sample7b sample7 vdd vss demux_inverter_delay
xdelay8 sample8b sample8 vdd vss demux_inverter_delay

* RANK 1
* Sampler k is valid from t_k + 0.6 ns to t_k + 2.3 ns at ss, with t_k = (k - 1) * 0.25 ns.
* s1..s4 together: 1.35 to 2.3 ns, captured on t8 at 1.75 ns (setup 0.40, hold 0.55 ns).
* s5..s8 together: 2.35 to 3.3 ns, captured on the next t4 at 2.75 ns (setup 0.40, hold 0.55 ns).
* The next t1 (2.0 ns) would leave s1 only 0.3 ns of hold, and t5 (1.0 ns) comes before s4 is valid.
xrank1_1 sample1 clock8 early1 vdd vss demux_flop
xrank1_2 sample2 clock8 early2 vdd vss demux_flop
xrank1_3 sample3 clock8 early3 vdd vss demux_flop
xrank1_4 sample4 clock8 early4 vdd vss demux_flop
xrank1_5 sample5 clock4 word5 vdd vss demux_flop
xrank1_6 sample6 clock4 word6 vdd vss demux_flop
xrank1_7 sample7 clock4 word7 vdd vss demux_flop
xrank1_8 sample8 clock4 word8 vdd vss demux_flop

* RANK 2
* s1..s4 move from t8 to the next t4, 1 ns after their capture (setup 1 ns less clock to q).
xrank2_1 early1 clock4 word1 vdd vss demux_flop_slow
xrank2_2 early2 clock4 word2 vdd vss demux_flop_slow
xrank2_3 early3 clock4 word3 vdd vss demux_flop_slow
xrank2_4 early4 clock4 word4 vdd vss demux_flop_slow

* DIVIDER
* Divides t8, not t4: the word changes just after t4, so clk250 edges sit 1 ns from it.
xdivider clock8 divided vdd vss demux_divider
xdivide1 divided divided1 vdd vss demux_inverter_small
xdivide2 divided1 divided2 vdd vss demux_inverter_medium
xlaunch divided2 launch vdd vss demux_inverter_driver
xhold launch hold vdd vss demux_inverter_medium
xport launch clk250 vdd vss demux_inverter_large

* 1:2 STAGE
* hold: rising clk250, keeps the older period
* launch: falling clk250, sends both periods to the logic
xhold1 word1 hold older1 vdd vss demux_flop_slow
xhold2 word2 hold older2 vdd vss demux_flop_slow
xhold3 word3 hold older3 vdd vss demux_flop_slow
xhold4 word4 hold older4 vdd vss demux_flop_slow
xhold5 word5 hold older5 vdd vss demux_flop_slow
xhold6 word6 hold older6 vdd vss demux_flop_slow
xhold7 word7 hold older7 vdd vss demux_flop_slow
xhold8 word8 hold older8 vdd vss demux_flop_slow
xout0 older1 launch d0 vdd vss demux_flop_output
xout1 older2 launch d1 vdd vss demux_flop_output
xout2 older3 launch d2 vdd vss demux_flop_output
xout3 older4 launch d3 vdd vss demux_flop_output
xout4 older5 launch d4 vdd vss demux_flop_output
xout5 older6 launch d5 vdd vss demux_flop_output
xout6 older7 launch d6 vdd vss demux_flop_output
xout7 older8 launch d7 vdd vss demux_flop_output
xout8 word1 launch d8 vdd vss demux_flop_output
xout9 word2 launch d9 vdd vss demux_flop_output
xout10 word3 launch d10 vdd vss demux_flop_output
xout11 word4 launch d11 vdd vss demux_flop_output
xout12 word5 launch d12 vdd vss demux_flop_output
xout13 word6 launch d13 vdd vss demux_flop_output
xout14 word7 launch d14 vdd vss demux_flop_output
xout15 word8 launch d15 vdd vss demux_flop_output

* WIRES
* clock spines across the flop rows
cw_clock4 clock4 vss 5f
cw_clock8 clock8 vss 5f
cw_launch launch vss 10f
cw_hold hold vss 5f
* routes to the logic
cw_clk250 clk250 vss 20f
cw_d0 d0 vss 20f
cw_d1 d1 vss 20f
cw_d2 d2 vss 20f
cw_d3 d3 vss 20f
cw_d4 d4 vss 20f
cw_d5 d5 vss 20f
cw_d6 d6 vss 20f
cw_d7 d7 vss 20f
cw_d8 d8 vss 20f
cw_d9 d9 vss 20f
cw_d10 d10 vss 20f
cw_d11 d11 vss 20f
cw_d12 d12 vss 20f
cw_d13 d13 vss 20f
cw_d14 d14 vss 20f
cw_d15 d15 vss 20f
.ends demux
