CTLE boost in long and short mode, pad to sampler inputs

* Two lanes' front ends, one in each mode, from a 1.1 V common-mode transmitter
* behind 50 ohm a side
.include channels/pad.spice

* SUPPLIES
vdd vdd 0 {vdd}

* LONG MODE
vtxlp txlp 0 dc 1.1 ac 0.5
vtxln txln 0 dc 1.1 ac 0.5 180
rtxlp txlp padlp 50
rtxln txln padln 50
xpadl padlp padln pad_load
xterml padlp padln vcml vdd 0 rx_term
xbiasl vdd 0 ibctll ibrotl bias
* rotator bias input, as in the rotator
xrotl ibrotl ibrotl 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vlongl lsrcl 0 {vdd}
rlongl lsrcl longl 1k
xctlel padlp padln outlp outln longl vdd 0 ibctll ctle
* samplers held in precharge
rclkl clkl 0 1k
xsl1 outlp outln clkl ql1 qbl1 vdd 0 sampler
xsl2 outlp outln clkl ql2 qbl2 vdd 0 sampler
xsl3 outlp outln clkl ql3 qbl3 vdd 0 sampler
xsl4 outlp outln clkl ql4 qbl4 vdd 0 sampler
xsl5 outlp outln clkl ql5 qbl5 vdd 0 sampler
xsl6 outlp outln clkl ql6 qbl6 vdd 0 sampler
xsl7 outlp outln clkl ql7 qbl7 vdd 0 sampler
xsl8 outlp outln clkl ql8 qbl8 vdd 0 sampler

* SHORT MODE
vtxsp txsp 0 dc 1.1 ac 0.5
vtxsn txsn 0 dc 1.1 ac 0.5 180
rtxsp txsp padsp 50
rtxsn txsn padsn 50
xpads padsp padsn pad_load
xterms padsp padsn vcms vdd 0 rx_term
xbiass vdd 0 ibctls ibrots bias
xrots ibrots ibrots 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vlongs lsrcs 0 0
rlongs lsrcs longs 1k
xctles padsp padsn outsp outsn longs vdd 0 ibctls ctle
rclks clks 0 1k
xss1 outsp outsn clks qs1 qbs1 vdd 0 sampler
xss2 outsp outsn clks qs2 qbs2 vdd 0 sampler
xss3 outsp outsn clks qs3 qbs3 vdd 0 sampler
xss4 outsp outsn clks qs4 qbs4 vdd 0 sampler
xss5 outsp outsn clks qs5 qbs5 vdd 0 sampler
xss6 outsp outsn clks qs6 qbs6 vdd 0 sampler
xss7 outsp outsn clks qs7 qbs7 vdd 0 sampler
xss8 outsp outsn clks qs8 qbs8 vdd 0 sampler

* BOOST
* ngspice measures no two-node vdb, so the gains are read on outp alone. The
* front end is symmetric and driven in antiphase, so outn mirrors outp exactly, and
* the balance figure checks it. A .dc next to the .ac stops ngspice printing
* the ac measures, so the operating point is not measured here.
.save v(padlp) v(padln) v(outlp) v(outln) v(outsp) v(outsn)
.ac dec 50 1meg 10g
.meas ac gain_dc_long_db find vdb(outlp) at=1meg
.meas ac gain_hf_long_db find vdb(outlp) at=1g
.meas ac gain_dc_short_db find vdb(outsp) at=1meg
.meas ac gain_hf_short_db find vdb(outsp) at=1g
.meas ac pad_dc_long_db find vdb(padlp) at=1meg
.meas ac peak_long_db max vdb(outlp)
.meas ac outn_hf_long_db find vdb(outln) at=1g
.meas ac boost_long_db param='gain_hf_long_db-gain_dc_long_db'
.meas ac boost_short_db param='gain_hf_short_db-gain_dc_short_db'
.meas ac ctle_dc_long_db param='gain_dc_long_db-pad_dc_long_db'
.meas ac ctle_peak_long_db param='peak_long_db-pad_dc_long_db'
.meas ac balance_db param='gain_hf_long_db-outn_hf_long_db'

.end
