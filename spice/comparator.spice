.subckt comparator inp inn clk out ib vdd vss

* bias mirror
* ib diode at 1 uA/um, gm/ID 17 at L 1, table tt
xmb ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ten diodes wide for a 50 uA tail, at 0.2 V of V_DS with vcm at 0.8 V
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* preamplifier
* The pair is the regular nfet because its threshold mismatch per root area is 0.6 times the lvt device's.
* WL 80 gives 0.53 mV of pair offset at 1 sigma, gm/ID 21 at 0.31 uA/um and L 1, table tt
xm1 sn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2 sp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The cascode gates sit on vdd so that the drain swing stays off the pair's Cgd, which the gain would
* otherwise multiply at the input. Narrow, so that its V_GS of 0.7 V (L 0.5, table tt) exceeds the load drop.
xm1c dn vdd sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2c dp vdd sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 22 kohm loads for a gain of 13 at tt
xr1 vdd dn vss sky130_fd_pr__res_high_po_0p69 l=50
xr2 vdd dp vss sky130_fd_pr__res_high_po_0p69 l=50

* strongarm latch
* clocked tail
xm3 st clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 1.7 mV at 1 sigma before the preamplifier gain, small so that the preamplifier pole stays above 160 MHz
xm4 xm dp st vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm5 xp dn st vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled pairs, raised from W 2 L 0.5 with the input pair, which took the offset sigma from 1.05 to 0.89 mV
xm6 lm lp xm vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 lp lm xp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 lm lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 lp lm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset, minimum length, twice the minimum width for the W 4 latch nodes
xm10 lm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 xm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sr latch
* Inverters give the latch outputs equal loads, because a nand input would load them by the held state.
xi1 lm vss vss vdd vdd lm_b sky130_fd_sc_hd__inv_1
xi2 lp vss vss vdd vdd lp_b sky130_fd_sc_hd__inv_1
xi3 lm_b vss vss vdd vdd set_b sky130_fd_sc_hd__inv_1
xi4 lp_b vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xn1 set_b outb vss vss vdd vdd out sky130_fd_sc_hd__nand2_1
xn2 reset_b out vss vss vdd vdd outb sky130_fd_sc_hd__nand2_1

.ends comparator
