sampler resolve time for 10 mV differential

.include channels/clock_source.spice
.param vcm=1.1 vd=0.01

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd} $ sampler alone, for its power

* CLOCK
* Tap 1 of the delay line at mid code
xclock clk_rot vdd clock_source delay=0.9n edge=100p
rcode7 vdd code7 1k
xdl clk_rot clk t2 t3 t4 t5 t6 t7 t8 0 0 0 0 0 0 0 code7 pd_fine pd_coarse vdd 0 delayline

* INPUT
* Alternating 10 mV from 1 kohm per side, changing during precharge
vinp inps 0 pulse({vcm+vd/2} {vcm-vd/2} 2.6n 50p 50p 1.95n 4n)
vinn inns 0 pulse({vcm-vd/2} {vcm+vd/2} 2.6n 50p 50p 1.95n 4n)
rinp inps inp 1k
rinn inns inn 1k

* SAMPLER
xdut inp inn clk q qb vdds 0 sampler

* LOAD
* Demultiplexer as in the lane, q on s1, with a 5 fF route estimate. Its rank-1 flop on s1 is
* clocked from t8, 1.75 ns after t1; the other taps and inputs are held low. qb is open, as in the lane.
cw_q q 0 5f
vt8 t8s 0 pulse(0 {vdd} 2.65n 100p 100p 0.87n 2n)
rt8 t8s t8 200
xdemux q 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk250 vdd 0 demux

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
