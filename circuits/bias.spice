* Constant-gm bias

.subckt bias vdd vss ib_ctle ib_rot

* BETA MULTIPLIER
* K = 4 with 2.7k of res_high_po gives 25 uA in each branch at tt.
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 13
xn2 vp vn nr vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ gm/ID 19
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=10.7
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 10
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* START-UP
* With no current, su is pulled high and the kick device pulls vp down until
* vn rises. The kick goes to vss, not to vn: shorting vp to vn cannot start
* at ss -40 C, where VTN plus |VTP| is close to the supply.
xsu_pull su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 uA
xsu_sense su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu_kick vp su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRRORS
* Twice the core for 50 uA each. Vdsat 0.18 V keeps them within 4 % up to vdd - 0.35 V.
xo_ctle ib_ctle vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
xo_rot ib_rot vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2

* ROUTES TO THE CONSUMERS
cw_ib_ctle ib_ctle vss 50f
cw_ib_rot ib_rot vss 50f

.ends bias
