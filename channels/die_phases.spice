.subckt die_phases ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vclean
* ph_k rises through half swing at 100 ps + k*250 ps, with 100 ps ramps from 0 to 100 %
* ph4..ph7 start high as complements of ph0..ph3, so every phase is periodic from t = 0
.param die_period=2n die_edge=100p die_width={die_period/2-die_edge} die_origin=100p

* TRAPEZOIDS FROM TIME
* The same waveforms as pulse sources, written as functions of time, so that they set no breakpoints:
* with pulse sources every one of their 32 corners a period forced a time point and a restart of the
* step. A delay line at a fixed code read its eight-stage delay 2001.07 ps at a 20 ps step against
* 1998.01 ps at 5 ps, and from these sources 1998.69 against 1997.95 ps, in a fifth fewer Newton
* iterations (tt -40 C, code 94, 60 ns from the operating point, rotator code 0).
* into(t0): time since the latest rise that started at t0 + n * die_period
.func into(t0) {time - t0 - die_period*floor((time - t0)/die_period)}
* trapezoid(p): rise over die_edge, high for die_width, fall over die_edge, low to the period's end
.func trapezoid(p) {max(0, min(min(1, p/die_edge), (2*die_edge + die_width - p)/die_edge))}
b0 s0 0 v = v(vclean)*trapezoid(into(die_origin - die_edge/2))
b1 s1 0 v = v(vclean)*trapezoid(into(die_origin + 250p - die_edge/2))
b2 s2 0 v = v(vclean)*trapezoid(into(die_origin + 500p - die_edge/2))
b3 s3 0 v = v(vclean)*trapezoid(into(die_origin + 750p - die_edge/2))
b4 s4 0 v = v(vclean)*(1 - trapezoid(into(die_origin - die_edge/2)))
b5 s5 0 v = v(vclean)*(1 - trapezoid(into(die_origin + 250p - die_edge/2)))
b6 s6 0 v = v(vclean)*(1 - trapezoid(into(die_origin + 500p - die_edge/2)))
b7 s7 0 v = v(vclean)*(1 - trapezoid(into(die_origin + 750p - die_edge/2)))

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
