.subckt cmgen ib vsmid vcm vsq_hi vsq_lo vdd vss

* replica
* one finger of the ota input device at half the unit current, so vcm - vsmid is the unit's v_gs at mid-code
xm1 bottom vcm vsmid vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* square wave levels
* 114 kohm an arm gives a 136 mV step at tt and 102 mV at slow_cold, and leaves the replica 0.45 V above vdsat
xr1 ib vcm vss sky130_fd_pr__res_high_po_0p35 l=114
xr2 vcm bottom vss sky130_fd_pr__res_high_po_0p35 l=114

* level taps
* ib and vsq_hi are separate ports, so each level leaves through an equal short resistor that carries no dc current
xr3 ib vsq_hi vss sky130_fd_pr__res_high_po_0p35 l=1
xr4 bottom vsq_lo vss sky130_fd_pr__res_high_po_0p35 l=1

* decoupling
* 2 pF on each level holds it against the gate charge of the gk inputs at every sq edge
xc1 vsq_hi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xc2 vsq_lo vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vcm feeds only gates from about 57 kohm, and 2 pF gives it a 0.12 us time constant against edge kicks
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends
