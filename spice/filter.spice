.subckt filter inp inn hpp hpn bpp bpn lpp lpn vs vcm vdd vss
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
xint1 hpp hpn bpp bpn vs vcm vdd vss integrator
xint2 bpp bpn lpp lpn vs vcm vdd vss integrator

* lp carries 0.69 pF more than bp: the comparator input (0.44 pF a side) and the centre of the
* 0 to 0.5 pF output load, so that Q holds over the load range
xclpp lpp vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xclpn lpn vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* estimated wire loads
cw_hpp hpp vss 6f
cw_hpn hpn vss 6f
cw_bpp bpp vss 8f
cw_bpn bpn vss 8f
cw_lpp lpp vss 6f
cw_lpn lpn vss 6f
cw_vs vs vss 20f
.ends
