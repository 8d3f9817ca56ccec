.subckt cmamp inp inn vcm sense senseref ib vs vdd vss

* bias
* ib takes four 0.6 uA copies of I_B
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn pbias ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* moderate inversion for fold matching, 0.3 V of vdsat against 0.6 V of room at slow_cold
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tails
* The pairs are nmos and their tails sink to vss. A pmos pair from vdd left its tails 63 mV at
* ss, -40 C and 1.7 V, below vdsat, so the tail current followed the lower input and the pairs
* rectified the differential swing into a common-mode signal at twice f_o. Three copies of the
* ib diodes' device give each tail 1.5 times ib, as the pmos tails had.
xmta1 taila ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmta2 taila ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmta3 taila ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb1 tailb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb2 tailb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtb3 tailb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* difference pairs
* weak inversion, 75 um2 a device for the offset
xm1 senseref inp taila vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm2 sense vcm taila vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm3 senseref inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
xm4 sense vcm tailb vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* folds
* twice a tail's current into each output, so the load keeps one tail's current as before
xmfr1 senseref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfr2 senseref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfr3 senseref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfr4 senseref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfr5 senseref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfr6 senseref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfs1 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfs2 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfs3 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfs4 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfs5 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfs6 sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load
* Thirteen l 0.5 segments in series make a long diode whose threshold follows the l 0.5
* triode devices in ota_core, so senseref stays within -14 to +83 mV of vcm over the corners.
* One long device put it 150 mV apart. senseref feeds the diode-side triode gates of the
* node's units, so the balanced output needs no offset.
xmx1 senseref senseref x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx2 x1 senseref x2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx3 x2 senseref x3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx4 x3 senseref x4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx5 x4 senseref x5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx6 x5 senseref x6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx7 x6 senseref x7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx8 x7 senseref x8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx9 x8 senseref x9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx10 x9 senseref x10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx11 x10 senseref x11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx12 x11 senseref x12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmx13 x12 senseref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy1 sense senseref y1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy2 y1 senseref y2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy3 y2 senseref y3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy4 y3 senseref y4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy5 y4 senseref y5 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy6 y5 senseref y6 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy7 y6 senseref y7 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy8 y7 senseref y8 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy9 y8 senseref y9 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy10 y9 senseref y10 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy11 y10 senseref y11 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy12 y11 senseref y12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmy13 y12 senseref vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gain
* The load is a conductance between sense and senseref that follows the units' branch current,
* so the gain falls about as 1/I while the loop's transconductance rises about as I^2. A fixed
* load cannot give both the speed at code 16 and the margin at code 63.

* branch current replica
* two unit fingers in series on vcm and vs, about half a finger's current at every code
xmr1 rmir vcm rmid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 rmid vcm vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 to 1 into gc, 0.2 V of room and vdsat 0.12 at slow_cold code 63
xmd1 rmir rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 rmir rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo gc rmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load diodes
* Two diodes on one gate load sense against senseref with half the source transconductance of
* one, 0.5 uS at code 16 and 2.2 uS at code 63 at slow_cold. gm/ID 30 to 35 keeps that set by
* current and temperature. Each side carries the same current, so only their mismatch adds
* offset, about 0.08 mV at the node per mV at code 63.
xmgs gc gc sense vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgr gc gc senseref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
