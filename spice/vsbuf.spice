.subckt vsbuf vin vs ib vdd vss

* bias
* ib is the 2.4 uA bias copy, repeated below as 2.4 uA pmos fingers
xmn1 ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
* 9.6 uA sets gm of the pair for a 6 to 8 MHz crossover
xmp2a tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2c tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2d tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 1.2 uA/um at l 2, gm/id about 7 (table tt), so the source stays below 1.45 V at code 0, slow_cold and 1.7 V
* bodies on the tail, because at code 63 the gates sit at 0.15 V and body effect would take the tail headroom
xmp3 xa fb tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 x vin tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback tap
* the feedback gate is reached through xrfb so that a loop-gain testbench can open the loop there without touching vs
xrfb vs fb vss sky130_fd_pr__res_high_po_0p35 l=1

* mirror load
* 0.3 uA/um at l 2, gm/id 19 (table tt), so xa sits near the v_gs of xmn5 at mid-code and the systematic offset stays within 5 mV
xmn3 xa xa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn4 x xa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output
* sinks up to 122 uA (code 63, fast_hot) with vs near 0.17 V, still saturated at about 1.2 uA/um
xmn5 vs x vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
* 4.8 uA pull-up keeps gm of xmn5 up at code 0 and slow_cold, where the pairs draw least
xmp5a vs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5b vs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* about 0.4 pF with a 6 kohm zero resistor, 70 degrees or more at code 0 and slow_cold
xrz x cz vss sky130_fd_pr__res_high_po_0p35 l=5
xcc cz vs sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* decoupling
* kept near 1.8 pF because the output pole at code 0 sets the phase margin
xcl vs vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
