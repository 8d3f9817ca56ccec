.subckt filter inp inn hpp hpn bpp bpn lpp lpn vs vcm ib_bp ib_lp vdd vss

* summer onto hp
xgk inp inn hpp hpn vs vcm vdd vss ota
xga1 bpn bpp hpp hpn vs vcm vdd vss ota
xga0a lpn lpp hpp hpn vs vcm vdd vss ota
xga0b lpn lpp hpp hpn vs vcm vdd vss ota
xga0c lpn lpp hpp hpn vs vcm vdd vss ota

* hp load as a resistor of 1/G
xgmra hpn hpp hpp hpn vs vcm vdd vss ota
xgmrb hpn hpp hpp hpn vs vcm vdd vss ota
xgmrc hpn hpp hpp hpn vs vcm vdd vss ota

* integrators
xint1 hpp hpn bpp bpn bp_sense bp_senseref vs vcm vdd vss integrator
xint2 bpp bpn lpp lpn lp_sense lp_senseref vs vcm vdd vss integrator

* common-mode amplifiers
xcmbp bpp bpn vcm bp_sense bp_senseref ib_bp vs vdd vss cmamp
xcmlp lpp lpn vcm lp_sense lp_senseref ib_lp vs vdd vss cmamp

xloads hpp hpn bpp bpn lpp lpn bp_sense lp_sense vs vss filter_loads
.ends

.subckt filter_loads hpp hpn bpp bpn lpp lpn bp_sense lp_sense vs vss
* lp carries 0.69 pF more than bp: the comparator input (0.44 pF a side) and the centre of the
* 0 to 0.5 pF output load, so that Q holds over the load range
xclpp lpp vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xclpn lpn vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* estimated wire loads
* the filter is about 1.6 times as long as the 12 pF one
cw_hpp hpp vss 10f
cw_hpn hpn vss 10f
cw_bpp bpp vss 13f
cw_bpn bpn vss 13f
cw_lpp lpp vss 10f
cw_lpn lpn vss 10f
cw_bpsense bp_sense vss 10f
cw_lpsense lp_sense vss 10f
cw_vs vs vss 32f
.ends
