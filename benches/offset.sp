sampler input offset by slow differential ramp

* A coarse ramp at 4 mV per clock period from -40 to +40 mV finds the threshold, then a ramp of
* +-12 mV about it, up and back at 1 mV per clock period, measures it. Its centre is a whole
* millivolt and both ramps start at 3 ns, so the clock edges meet the same input steps as on one
* +-40 mV ramp at 1 mV per period. Against that ramp (offset, tt, samples 1 to 4): offsets 9.5,
* -8.5, 1.5 and -6.5 mV alike, hysteresis alike to 0.0002 mV, CPU 1.9, 2.0, 2.6 and 2.3 s against
* 7.9, 7.9, 7.0 and 5.6 s. The 30 samples at tt decide between -14.0 and +12.0 mV.
.param vcm=1.1 centre=0 span=0.04 slope=2meg ramp={2*span/slope}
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
* centre -span, to centre +span and back, 1 kohm per side
vinp inps 0 pwl(0 {vcm+(centre-span)/2} 3n {vcm+(centre-span)/2} {3n+ramp} {vcm+(centre+span)/2}
+ {7n+ramp} {vcm+(centre+span)/2} {7n+2*ramp} {vcm+(centre-span)/2})
vinn inns 0 pwl(0 {vcm-(centre-span)/2} 3n {vcm-(centre-span)/2} {3n+ramp} {vcm-(centre+span)/2}
+ {7n+ramp} {vcm-(centre+span)/2} {7n+2*ramp} {vcm-(centre-span)/2})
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

.control
* COARSE RAMP
* up only, to 2 ns past its top
let coarse_stop = 5n + ramp
tran 10p $&coarse_stop
let half = vdd/2
let vdiff = v(inps) - v(inns)
* a measure that finds no decision leaves its -1
let coarse_up = -1
meas tran coarse_up when v(q)=half rise=1 from=3n
if coarse_up lt 0
  echo "offset bench failed: no decision on the coarse ramp, the offset lies outside +-40 mV"
  quit 1
end
let coarse_from = coarse_up - 1.2n
meas tran coarse_edge when v(clk)=half rise=1 from=$&coarse_from
meas tran vin_coarse find vdiff at=$&coarse_edge
* The threshold lies up to 4 mV below the first step that decides high.
let coarse_centre = 1e-3*floor(1000*vin_coarse - 1.5)
* vectors stay with their plot, so the fine run's settings are variables
set centre = $&coarse_centre
set span = 0.012
set slope = 0.5e6

* FINE RAMP
alterparam centre = $centre
alterparam span = $span
alterparam slope = $slope
reset
let fine_stop = 10n + 4*$span/$slope
tran 10p $&fine_stop
let half = vdd/2
let vdiff = v(inps) - v(inns)
let ramp = 2*$span/$slope
let top = 5n + ramp
let tup = -1
let tdown = -1
meas tran tup when v(q)=half rise=1 from=3n
meas tran tdown when v(qb)=half rise=1 from=$&top
if tup lt 0 or tdown lt 0
  echo "offset bench failed: no decision on one of the fine ramps, +-$span V about $centre V"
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
* DECISIONS WELL INSIDE THE FINE RAMP
let inside = 1000*$span - 5
if abs(1000*(vin_up - $centre)) gt inside or abs(1000*(vin_down - $centre)) gt inside
  echo "offset bench failed: a decision lies within 5 mV of the fine ramp's end (+-$span V about $centre V)"
  quit 1
end
let hysteresis = 1000*(vin_up - vin_down) - 1
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
* CPU of both analyses, for the CI time table
rusage time
.endc

.end
