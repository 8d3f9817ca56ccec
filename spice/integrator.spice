.subckt integrator inp inn outp outn sense senseref vs vcm vdd vss
* sense and senseref come from the node's common-mode amplifier
xunit1 inp inn outp outn sense sense senseref vs vcm vdd vss ota_core
xunit2 inp inn outp outn sense sense senseref vs vcm vdd vss ota_core
xunit3 inp inn outp outn sense sense senseref vs vcm vdd vss ota_core

* zero
* 133 ohm a side from two 265 ohm segments. The schematic's 92 ohm left the drawn integrator
* lagging about 0.4 degree more, which put Q at 3.45 and the peak gain at 1.15 at fast_hot.
xrzp1 outp capp vss sky130_fd_pr__res_high_po_5p73 l=3.4
xrzp2 outp capp vss sky130_fd_pr__res_high_po_5p73 l=3.4
xrzn1 outn capn vss sky130_fd_pr__res_high_po_5p73 l=3.4
xrzn2 outn capn vss sky130_fd_pr__res_high_po_5p73 l=3.4

* integrating capacitors
* twenty 1.5 pF plates a side hold mid-code f_o where the 12 pF design had it
xcp1 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp2 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp3 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp4 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp5 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp6 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp7 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp8 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp9 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp10 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp11 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp12 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp13 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp14 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp15 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp16 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp17 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp18 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp19 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcp20 capp vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn1 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn2 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn3 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn4 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn5 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn6 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn7 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn8 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn9 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn10 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn11 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn12 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn13 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn14 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn15 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn16 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn17 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn18 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn19 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
xcn20 capn vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
.ends
