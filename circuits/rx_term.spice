* Receiver termination

.subckt rx_term pad_p pad_n vcm vdd vss

* 50 OHM PER SIDE
* Four 200 ohm units in parallel, each 58 ohm of head and 142 ohm of body.
xrp1 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrp2 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrp3 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrp4 pad_p vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrn1 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrn2 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrn3 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xrn4 pad_n vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* COMMON-MODE DIVIDER
* 28.7k over 45.2k gives 1.10 V at 1.8 V, the transmitter's common mode, so
* the DC-coupled link draws no common-mode current at the typical supply.
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=60
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=95

* CENTRE TAP DECOUPLING
xdec1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF in inversion
xdec2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends rx_term
