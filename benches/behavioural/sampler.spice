* Sampler stand-in for lane bring-up

.subckt sampler inp inn clk q qb vdd vss
cinp inp vss 5f
cinn inn vss 5f
cclk clk vss 5f

* DECISION AND CLOCK AS LOGIC
* Internal nodes are referred to ground, which is vss in every lane bench.
* Both bridges switch at one level, half of the normalised swing.
bsign sign 0 v = v(inp,inn) > 0 ? 1 : 0
bclock clock 0 v = v(clk,vss) / max(v(vdd,vss), 0.1)
abridge [sign clock] [sign_d clock_d] sampler_adc
.model sampler_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* FLOP WITH 100 PS RESOLVE
aflop sign_d clock_d NULL NULL q_d qb_d sampler_flop
.model sampler_flop d_dff(clk_delay=80p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* FULL-SWING OUTPUTS
aout [q_d qb_d] [q_level qb_level] sampler_dac
.model sampler_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bq q vss v = v(q_level) * v(vdd,vss)
bqb qb vss v = v(qb_level) * v(vdd,vss)
.ends sampler
