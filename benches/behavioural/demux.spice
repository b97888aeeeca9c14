* Demultiplexer stand-in for lane bring-up

.subckt demux s1 s2 s3 s4 s5 s6 s7 s8 t1 t2 t3 t4 t5 t6 t7 t8
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 clk250 vdd vss

* INPUT LOADS
cs1 s1 vss 2f
cs2 s2 vss 2f
cs3 s3 vss 2f
cs4 s4 vss 2f
cs5 s5 vss 2f
cs6 s6 vss 2f
cs7 s7 vss 2f
cs8 s8 vss 2f
ct1 t1 vss 2f
ct2 t2 vss 2f
ct3 t3 vss 2f
ct4 t4 vss 2f
ct5 t5 vss 2f
ct6 t6 vss 2f
ct7 t7 vss 2f
ct8 t8 vss 2f

* INPUTS AS LOGIC
* Internal nodes are referred to ground, which is vss in every lane bench.
bn1 n1 0 v = v(s1,vss) / max(v(vdd,vss), 0.1)
bn2 n2 0 v = v(s2,vss) / max(v(vdd,vss), 0.1)
bn3 n3 0 v = v(s3,vss) / max(v(vdd,vss), 0.1)
bn4 n4 0 v = v(s4,vss) / max(v(vdd,vss), 0.1)
bn5 n5 0 v = v(s5,vss) / max(v(vdd,vss), 0.1)
bn6 n6 0 v = v(s6,vss) / max(v(vdd,vss), 0.1)
bn7 n7 0 v = v(s7,vss) / max(v(vdd,vss), 0.1)
bn8 n8 0 v = v(s8,vss) / max(v(vdd,vss), 0.1)
bc1 c1 0 v = v(t1,vss) / max(v(vdd,vss), 0.1)
bc4 c4 0 v = v(t4,vss) / max(v(vdd,vss), 0.1)
bc8 c8 0 v = v(t8,vss) / max(v(vdd,vss), 0.1)
ain [n1 n2 n3 n4 n5 n6 n7 n8 c1 c4 c8] [sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8
+ clock1 clock4 clock8] demux_adc
.model demux_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* RANK 1
* s1..s4 on t8 of their own period, s5..s8 on t4 of the next
ar1 sample1 clock8 NULL NULL early1 NULL demux_flop
ar2 sample2 clock8 NULL NULL early2 NULL demux_flop
ar3 sample3 clock8 NULL NULL early3 NULL demux_flop
ar4 sample4 clock8 NULL NULL early4 NULL demux_flop
ar5 sample5 clock4 NULL NULL word5 NULL demux_flop
ar6 sample6 clock4 NULL NULL word6 NULL demux_flop
ar7 sample7 clock4 NULL NULL word7 NULL demux_flop
ar8 sample8 clock4 NULL NULL word8 NULL demux_flop

* RANK 2
ae1 early1 clock4 NULL NULL word1 NULL demux_flop
ae2 early2 clock4 NULL NULL word2 NULL demux_flop
ae3 early3 clock4 NULL NULL word3 NULL demux_flop
ae4 early4 clock4 NULL NULL word4 NULL demux_flop

* DIVIDER
* t1 divided by 2, no reset
adivider divided_b clock1 NULL NULL divided divided_b demux_flop

* 1:2 STAGE
* rising clk250 keeps the older period, falling clk250 launches both
ah1 word1 divided NULL NULL older1 NULL demux_flop
ah2 word2 divided NULL NULL older2 NULL demux_flop
ah3 word3 divided NULL NULL older3 NULL demux_flop
ah4 word4 divided NULL NULL older4 NULL demux_flop
ah5 word5 divided NULL NULL older5 NULL demux_flop
ah6 word6 divided NULL NULL older6 NULL demux_flop
ah7 word7 divided NULL NULL older7 NULL demux_flop
ah8 word8 divided NULL NULL older8 NULL demux_flop
ao0 older1 divided_b NULL NULL out0 NULL demux_flop
ao1 older2 divided_b NULL NULL out1 NULL demux_flop
ao2 older3 divided_b NULL NULL out2 NULL demux_flop
ao3 older4 divided_b NULL NULL out3 NULL demux_flop
ao4 older5 divided_b NULL NULL out4 NULL demux_flop
ao5 older6 divided_b NULL NULL out5 NULL demux_flop
ao6 older7 divided_b NULL NULL out6 NULL demux_flop
ao7 older8 divided_b NULL NULL out7 NULL demux_flop
ao8 word1 divided_b NULL NULL out8 NULL demux_flop
ao9 word2 divided_b NULL NULL out9 NULL demux_flop
ao10 word3 divided_b NULL NULL out10 NULL demux_flop
ao11 word4 divided_b NULL NULL out11 NULL demux_flop
ao12 word5 divided_b NULL NULL out12 NULL demux_flop
ao13 word6 divided_b NULL NULL out13 NULL demux_flop
ao14 word7 divided_b NULL NULL out14 NULL demux_flop
ao15 word8 divided_b NULL NULL out15 NULL demux_flop
.model demux_flop d_dff(clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* OUTPUTS
aout [out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 divided]
+ [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 lclk] demux_dac
.model demux_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
bd0 d0 vss v = v(l0) * v(vdd,vss)
bd1 d1 vss v = v(l1) * v(vdd,vss)
bd2 d2 vss v = v(l2) * v(vdd,vss)
bd3 d3 vss v = v(l3) * v(vdd,vss)
bd4 d4 vss v = v(l4) * v(vdd,vss)
bd5 d5 vss v = v(l5) * v(vdd,vss)
bd6 d6 vss v = v(l6) * v(vdd,vss)
bd7 d7 vss v = v(l7) * v(vdd,vss)
bd8 d8 vss v = v(l8) * v(vdd,vss)
bd9 d9 vss v = v(l9) * v(vdd,vss)
bd10 d10 vss v = v(l10) * v(vdd,vss)
bd11 d11 vss v = v(l11) * v(vdd,vss)
bd12 d12 vss v = v(l12) * v(vdd,vss)
bd13 d13 vss v = v(l13) * v(vdd,vss)
bd14 d14 vss v = v(l14) * v(vdd,vss)
bd15 d15 vss v = v(l15) * v(vdd,vss)
bclk250 clk250 vss v = v(lclk) * v(vdd,vss)
.ends demux
