* lemur-rotator receiver lane
.subckt lane pad_p pad_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12
+ code0 code1 code2 code3 code4 code5 code6 code7 long
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk250 pd_fine pd_coarse t9_div vdd vss

* DATA PATH
xterm pad_p pad_n vcm vdd vss rx_term
xbias vdd vss ib_ctle ib_rot bias
xctle pad_p pad_n outp outn long vdd vss ib_ctle ctle
xs1 outp outn t1 s1 qb1 vdd vss sampler
xs2 outp outn t2 s2 qb2 vdd vss sampler
xs3 outp outn t3 s3 qb3 vdd vss sampler
xs4 outp outn t4 s4 qb4 vdd vss sampler
xs5 outp outn t5 s5 qb5 vdd vss sampler
xs6 outp outn t6 s6 qb6 vdd vss sampler
xs7 outp outn t7 s7 qb7 vdd vss sampler
xs8 outp outn t8 s8 qb8 vdd vss sampler
* Sampler outputs to the demux, about 50 um each
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
cw_s3 s3 vss 10f
cw_s4 s4 vss 10f
cw_s5 s5 vss 10f
cw_s6 s6 vss 10f
cw_s7 s7 vss 10f
cw_s8 s8 vss 10f
xdemux s1 s2 s3 s4 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk250 vdd vss demux

* CLOCK PATH
xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 ib_rot clk_rot vdd vss rotator
* Rotator output to the delay line input, about 50 um
cw_clk_rot clk_rot vss 10f
xdl clk_rot t1 t2 t3 t4 t5 t6 t7 t8 code0 code1 code2 code3 code4 code5 code6 code7
+ pd_fine pd_coarse t9_div vdd vss delayline
.ends lane
