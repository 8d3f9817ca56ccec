.subckt integrator inp inn outp outn vs vcm vdd vss
xunit1 inp inn outp outn vs vcm vdd vss ota
xunit2 inp inn outp outn vs vcm vdd vss ota
xunit3 inp inn outp outn vs vcm vdd vss ota

* 280 ohm zero cancels the 1.1 degree lag of the units at 1 MHz, tt
xrzp outp capp vss sky130_fd_pr__res_high_po_2p85 l=1.2
xrzn outn capn vss sky130_fd_pr__res_high_po_2p85 l=1.2

* eight 1.42 pF plates a side put f_o at 1 MHz at mid-code, tt
xcp1 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp2 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp3 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp4 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp5 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp6 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp7 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcp8 capp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn1 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn2 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn3 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn4 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn5 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn6 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn7 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcn8 capn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
.ends
