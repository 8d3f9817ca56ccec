.subckt cmgen ib vsmid vcm vsq_hi vsq_lo vs vdd vss

* replica
* one input finger at one finger's current, so vcm - vsmid is every unit's v_gs at mid-code
xm1 bottom vcm vsmid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* square wave levels
* The step is the replica current through fixed arms, so it grows with I_B to about 1.8 times
* slow_cold's at fast_hot, and the units' compression at that swing lifts the lock point with about
* the step squared. 84 um an arm keeps the lock point within 3.3% above 1 MHz at every corner and
* crossing.
xr1 ib vcm vss sky130_fd_pr__res_high_po_0p35 l=84
xr2 vcm bottom vss sky130_fd_pr__res_high_po_0p35 l=84

* level taps
* ib and vsq_hi are separate ports, so each level leaves through an equal short resistor that carries no dc current
xr3 ib vsq_hi vss sky130_fd_pr__res_high_po_0p35 l=1
xr4 bottom vsq_lo vss sky130_fd_pr__res_high_po_0p35 l=1

* decoupling
* about 4.3 pF on each level, so the 40 fF of gk gate and inmux charge closes the levels by about 2% at an sq edge
xc1 vsq_hi vss sky130_fd_pr__cap_mim_m3_1 w=46 l=46
xc2 vsq_lo vss sky130_fd_pr__cap_mim_m3_1 w=46 l=46
* vcm feeds only gates from about 60 kohm, and 2 pF gives it a 0.12 us time constant against edge kicks
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* start-up
* The levels and vcm hold about 10 pF, which the 0.42 uA copy alone charged in about 25 us at
* slow_cold, past the tuner's wait. xm3 charges vsq_hi from vdd as a follower until vcm stands
* about 0.2 V short of its final level above vs, where xm2 pulls the follower's gate down.
* xm2 is wide so that it holds the gate down at code 0, where vcm sits least above vs.
xm2 kick vcm vs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 vdd kick vsq_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two l 20 devices in series keep the pull-up well under a microampere at fast_hot
xm4 kick vss pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 pullup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
