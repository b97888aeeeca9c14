sampler input offset by slow differential ramp

* Differential ramp from -span to +span and back at 1 mV per clock period. +-40 mV against
* +-60 mV at tt -40 C, mismatch sample 1: the same offset and hysteresis, CPU 9.8 s against
* 15.3 s. The 30 samples at tt decide between -14.0 and +12.0 mV, offsets -13.5 to +11.5 mV.
.param vcm=1.1 span=0.04 slope=0.5meg ramp={2*span/slope}
.csparam span={span}
.csparam ramp={ramp}

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd} $ sampler alone

* CLOCK
* Stand-in for a delay-line tap buffer, 500 MHz source behind 200 ohm
vclk clksrc 0 pulse(0 {vdd} 0.9n 100p 100p 0.87n 2n)
rclk clksrc clkin 200
xc1p clkb clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n clkb clkin 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xc2n clk clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cw_clk clk 0 5f

* INPUT
* 1 kohm per side. The span moves in whole millivolts, so the clock edges meet the same input
* steps as on a wider ramp.
vinp inps 0 pwl(0 {vcm-span/2} 3n {vcm-span/2} {3n+ramp} {vcm+span/2} {7n+ramp} {vcm+span/2} {7n+2*ramp} {vcm-span/2})
vinn inns 0 pwl(0 {vcm+span/2} 3n {vcm+span/2} {3n+ramp} {vcm-span/2} {7n+ramp} {vcm-span/2} {7n+2*ramp} {vcm+span/2})
rinp inps inp 1k
rinn inns inn 1k

* SAMPLER
xdut inp inn clk q qb vdds 0 sampler

* LOAD
* The demultiplexer's input inverter and a 5 fF route on q, qb open as in the lane. The whole
* demultiplexer would make this run many minutes long, and the load moves no threshold.
cw_q q 0 5f
xlqp ql q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlqn ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 10 ps against 5 ps at tt -40 C, mismatch samples 1 to 4: offsets the same to 0.0001 mV,
* hysteresis to 0.0002 mV, CPU 5.5 s against 9.8 s a sample
.tran 10p {10n+2*ramp}

.control
run
let half = vdd/2
let vdiff = v(inps) - v(inns)
let top = 5n + ramp
* a measure that finds no decision leaves its -1
let tup = -1
let tdown = -1
meas tran tup when v(q)=half rise=1 from=3n
meas tran tdown when v(qb)=half rise=1 from=$&top
if tup lt 0 or tdown lt 0
  echo "offset bench failed: no decision on one of the ramps, the offset lies outside +-$&span V"
  quit 1
end
let from_up = tup - 1.2n
let from_down = tdown - 1.2n
meas tran edge_up when v(clk)=half rise=1 from=$&from_up
meas tran edge_down when v(clk)=half rise=1 from=$&from_down
meas tran vin_up find vdiff at=$&edge_up
meas tran vin_down find vdiff at=$&edge_down
* Edges are 1 mV apart on the ramp and the up and down decisions fall on either side of the
* threshold, so their mean is the offset and their gap less 1 mV the hysteresis
let offset = 500*(vin_up + vin_down)
* DECISIONS WELL INSIDE THE RAMP
let inside = 1000*span - 5
if abs(1000*vin_up) gt inside or abs(1000*vin_down) gt inside
  echo "offset bench failed: a decision lies within 5 mV of the ramp's end (+-$&span V)"
  quit 1
end
let hysteresis = 1000*(vin_up - vin_down) - 1
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
* CPU of the analyses, for the CI time table
rusage time
.endc

.end
