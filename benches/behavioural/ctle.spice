* CTLE stand-in for lane bring-up

.subckt ctle inp inn outp outn long vdd vss bias
.param lead_pole=2.5g zero=170meg output_pole=3g peaking={lead_pole/zero - 1}

* LOADS ON THE INPUTS
cinp inp vss 20f
cinn inn vss 20f
clong long vss 1f
* 50 uA into 12k sits near a diode's gate voltage, so a bias block sees a realistic load
rbias bias vss 12k

* ZERO AND LEAD POLE
* y = x (1 + s/wz) / (1 + s/wp) in long mode and y = x in short mode
ediff x vss inp inn 1
clead x high {1/(6.2832*lead_pole*1k)}
rlead high vss 1k
bpeak y vss v = v(x,vss) + (v(long,vss) > 0.5*v(vdd,vss) ? {peaking} : 0) * v(high,vss)

* TWO POLES
r1 y p1 1k
c1 p1 vss {1/(6.2832*output_pole*1k)}
e1 b1 vss p1 vss 1
r2 b1 p2 1k
c2 p2 vss {1/(6.2832*output_pole*1k)}

* OUTPUT AT 1.1 V COMMON MODE, 500 OHM A SIDE
eoutp sp vss value = {1.1 + 0.5*v(p2,vss)}
eoutn sn vss value = {1.1 - 0.5*v(p2,vss)}
routp sp outp 500
routn sn outn 500
.ends ctle
