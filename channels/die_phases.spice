.subckt die_phases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean
* ph_k rises through half swing at 100 ps + k*250 ps, with 100 ps ramps from 0 to 100 %
* ph4..ph7 start high as complements of ph0..ph3, so every phase is periodic from t = 0
.param die_period=2n die_edge=100p die_width={die_period/2-die_edge} die_origin=100p
vu0 u0 0 pulse(0 1 {die_origin-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu1 u1 0 pulse(0 1 {die_origin+250p-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu2 u2 0 pulse(0 1 {die_origin+500p-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu3 u3 0 pulse(0 1 {die_origin+750p-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu4 u4 0 pulse(1 0 {die_origin-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu5 u5 0 pulse(1 0 {die_origin+250p-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu6 u6 0 pulse(1 0 {die_origin+500p-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})
vu7 u7 0 pulse(1 0 {die_origin+750p-die_edge/2} {die_edge} {die_edge} {die_width} {die_period})

* SWING FROM THE CLEAN SUPPLY
b0 s0 0 v=v(vclean)*v(u0)
b1 s1 0 v=v(vclean)*v(u1)
b2 s2 0 v=v(vclean)*v(u2)
b3 s3 0 v=v(vclean)*v(u3)
b4 s4 0 v=v(vclean)*v(u4)
b5 s5 0 v=v(vclean)*v(u5)
b6 s6 0 v=v(vclean)*v(u6)
b7 s7 0 v=v(vclean)*v(u7)

* SOURCE IMPEDANCE
r0 s0 ph0 200
r1 s1 ph1 200
r2 s2 ph2 200
r3 s3 ph3 200
r4 s4 ph4 200
r5 s5 ph5 200
r6 s6 ph6 200
r7 s7 ph7 200
.ends die_phases
