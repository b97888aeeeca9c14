channel insertion loss and pulse response against S21
.include ../channels/long.spice
.include ../channels/short.spice

* TRANSMITTERS
* one 1 bit from 2.0 to 2.5 ns among 0 bits, +-400 mV per side open circuit at 1.1 V, 50 ps 20-80 % edges
vlongp long_sp 0 pwl(0 0.7 1958.3333p 0.7 2041.6667p 1.5 2458.3333p 1.5 2541.6667p 0.7) ac 0.5
vlongn long_sn 0 pwl(0 1.5 1958.3333p 1.5 2041.6667p 0.7 2458.3333p 0.7 2541.6667p 1.5) ac 0.5 180
rlongp long_sp long_inp 50
rlongn long_sn long_inn 50
vshortp short_sp 0 pwl(0 0.7 1958.3333p 0.7 2041.6667p 1.5 2458.3333p 1.5 2541.6667p 0.7) ac 0.5
vshortn short_sn 0 pwl(0 1.5 1958.3333p 1.5 2041.6667p 0.7 2458.3333p 0.7 2541.6667p 1.5) ac 0.5 180
rshortp short_sp short_inp 50
rshortn short_sn short_inn 50

* CHANNELS
xlong long_inp long_inn long_outp long_outn channel_long
xshort short_inp short_inn short_outp short_outn channel_short

* TERMINATIONS
vterm term 0 1.1
rlongtp long_outp term 50
rlongtn long_outn term 50
rshorttp short_outp term 50
rshorttn short_outn term 50

.control
* 40 MHz steps to 80 GHz are exactly the bins of a 25 ns record at 6.25 ps
ac lin 2001 0 80g
let s21_long = 2*(v(long_outp)-v(long_outn))/(v(long_sp)-v(long_sn))
let s21_short = 2*(v(short_outp)-v(short_outn))/(v(short_sp)-v(short_sn))
let loss_long = -db(s21_long)
let loss_short = -db(s21_short)
meas ac loss_long_db find loss_long at=1g
meas ac loss_short_db find loss_short at=1g
wrdata channel_ac.txt s21_long s21_short

tran 1p 25n 0 2p
let source_long = v(long_sp)-v(long_sn)
let far_long = v(long_outp)-v(long_outn)
let source_short = v(short_sp)-v(short_sn)
let far_short = v(short_outp)-v(short_outn)
wrdata channel_tran.txt source_long far_long source_short far_short
* CPU of the analyses, for the CI time table
rusage time
.endc
.end
