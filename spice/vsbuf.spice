.subckt vsbuf vin vs ib vdd vss

* bias
* ib is a 2.4 uA copy, repeated below as 2.4 uA pmos fingers
xmn1 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* 9.6 uA at 0.6 uA/um, leaves 0.35 V of room at code 0, slow_cold and 1.7 V
xmp2a tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2c tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2d tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 0.3 uA/um at l 2, gm/id 9 to 13, gm/gds 140
* bodies on vdd raise the source by the body effect, which keeps the pair saturated with its gates at 0.16 V
* and its drains near 0.5 V at the fast corners; with bodies on the tail it fell into triode there
xmp3 xa fb tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp4 x vin tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* feedback tap
* the feedback gate is reached through xrfb so that a loop-gain testbench can open the loop there without touching vs
xrfb vs fb vss sky130_fd_pr__res_high_po_0p35 l=1

* mirror load
* 0.3 uA/um at l 2, gm/id 17 to 22
xmn3 xa xa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4 x xa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output
* 475 uA is 2.4 uA/um, gm/id 16 at fast_hot, so vs at 0.16 V stays 60 mV above vdsat at 105 C
xmn5 vs x vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 ad=58 as=58 pd=400.58 ps=400.58
* 9.6 uA pull-up keeps gm of xmn5 up at code 0, where the pairs draw least and the output pole is lowest
xmp5a vs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5b vs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5c vs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5d vs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* about 0.4 pF with a 15 kohm zero resistor, 70 degrees or more at code 0 with 70 to 175 input fingers on vs
xrz x cz vss sky130_fd_pr__res_high_po_0p35 l=14
xcc cz vs sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* decoupling
* kept near 0.8 pF, because more lowers the output pole at code 0 and costs phase margin
xcl vs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
