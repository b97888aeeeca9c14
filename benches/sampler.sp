sampler resolve time for 10 mV differential

.param vcm=1.1 vd=0.01 rise=183e-12 fall=390e-12

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd} $ sampler alone, for its power

* CLOCK
* Stand-in for the delay line up to tap 1's starved node, at mid code: a 200 ohm source with half
* swing where the line's node crosses it at tt -40 C (1.238 and 2.181 ns). The line's node rises in
* 110 ps and falls in 160 ps (20-80 %) with a slow tail; these linear ramps give the tap buffer's
* inner node the line's edges, 68.2 and 37.8 ps against 68.0 and 38.6 ps. The whole line and
* demultiplexer made this run 45 times longer.
vtap tap_source 0 pulse(0 {vdd} {1.2376e-9-rise/2} {rise} {fall} {0.943e-9-rise/2-fall/2} 2n)
rtap tap_source tap 200
* next stage's switch gates on the starved node
xnext_p vdd tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ delay-line switch
xnext_n 0 tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay-line switch
* tap buffer, as in the delay line
xbuffer_p1 mid tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tap buffer input
xbuffer_n1 mid tap 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap buffer input
xbuffer_p2 clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tap buffer output
xbuffer_n2 clk mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tap buffer output
* t1's other loads: two arbiter inputs, the capture delay's input and the tap wire
xarbiter1_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arbiter NAND input
xarbiter1_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arbiter NAND input
xarbiter2_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arbiter NAND input
xarbiter2_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arbiter NAND input
xcapture_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ capture delay input
xcapture_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ capture delay input
cw_t1 clk 0 8f

* INPUT
* Alternating 10 mV from 1 kohm per side, changing during precharge
vinp inps 0 pulse({vcm+vd/2} {vcm-vd/2} 2.6n 50p 50p 1.95n 4n)
vinn inns 0 pulse({vcm-vd/2} {vcm+vd/2} 2.6n 50p 50p 1.95n 4n)
rinp inps inp 1k
rinn inns inn 1k

* SAMPLER
xdut inp inn clk q qb vdds 0 sampler

* LOAD
* Stand-in for the demultiplexer on s1: its input inverter, delay inverter and rank-1 flop input,
* with the 5 fF route. Nothing past the flop's input gates moves q. qb is open, as in the lane.
cw_q q 0 5f
xsample_p sample_bar q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ demux input inverter
xsample_n sample_bar q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ demux input inverter
xdelay_p sample sample_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ demux delay inverter
xdelay_n sample sample_bar 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ demux delay inverter
xflop_p vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ TSPC input stack
xflop_n 0 sample 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ TSPC input stack

* BOTH STAND-INS AGAINST THE REAL NEIGHBOURS
* Against the whole delay line at mid code and the whole demultiplexer (sampler, tt -40 C): resolve
* 0.27971 to 0.27973 ns, clock rise 34.93 to 35.19 ps, fall 27.45 to 26.73 ps, high 0.9815 to
* 0.9843 ns, power 51.680 to 51.708 uW, CPU 32.1 to 0.7 s. (sampler, ss -40 C): resolve 0.37276 to
* 0.37274 ns, clock rise 42.84 to 42.77 ps, fall 30.37 to 28.28 ps, high 0.9813 to 1.0017 ns,
* power 47.615 to 47.640 uW, CPU 25.7 to 0.7 s.

* 5 ps against 2 ps at tt -40 C: resolve 0.27978 to 0.27971 ns, clock rise and fall
* 0.25 ps longer, power 51.680 to 51.680 uW, 2.4 times less CPU
.tran 5p 11n

* MEASURES
* Edge 3 decides + after -, edge 4 decides - after +
.meas tran tclk3 when v(clk)='vdd/2' rise=3
.meas tran tclk4 when v(clk)='vdd/2' rise=4
.meas tran tq when v(q)='vdd/2' rise=1 from=4.9n to=6.5n
.meas tran tqb when v(qb)='vdd/2' rise=1 from=6.9n to=8.5n
.meas tran resolve_ns param='max(tq-tclk3, tqb-tclk4)*1e9'
.meas tran trise trig v(clk) val='0.2*vdd' rise=3 targ v(clk) val='0.8*vdd' rise=3
.meas tran tfall trig v(clk) val='0.8*vdd' fall=3 targ v(clk) val='0.2*vdd' fall=3
.meas tran thigh trig v(clk) val='vdd/2' rise=3 targ v(clk) val='vdd/2' fall=3
.meas tran clock_rise_ps param='trise*1e12'
.meas tran clock_fall_ps param='tfall*1e12'
.meas tran clock_high_ns param='thigh*1e9'
.meas tran isupply avg i(vdds) from=3n to=11n
.meas tran power_uw param='-isupply*vdd*1e6'

.end
