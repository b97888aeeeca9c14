.subckt clock_source out supply delay=0.2n edge=50p
* 500 MHz square wave behind 200 ohm through an inverter pair on SUPPLY, in place of clk_rot
vsource source 0 pulse(0 {vdd} {delay} {edge} {edge} {1n-edge} 2n)
rsource source in 200
xp1 mid in supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid supply supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends clock_source
