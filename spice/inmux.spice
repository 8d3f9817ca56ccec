.subckt inmux inp inn vsq_hi vsq_lo tune sq outp outn vdd vss

* gate drive
xi1 tune vss vss vdd vdd tune_b sky130_fd_sc_hd__inv_1
xi2 sq vss vss vdd vdd sq_b sky130_fd_sc_hd__inv_1
xn1 tune sq vss vss vdd vdd hi_b sky130_fd_sc_hd__nand2_1
xn2 tune sq_b vss vss vdd vdd lo_b sky130_fd_sc_hd__nand2_1
xi3 hi_b vss vss vdd vdd hi sky130_fd_sc_hd__inv_1
xi4 lo_b vss vss vdd vdd lo sky130_fd_sc_hd__inv_1

* Every gate is the lvt device, because at slow_cold the regular pfet stays off at 0.9 V and 1.7 V.
* W 2 and 4 at L 0.35 give 4.1 kohm at most from 0.75 to 1.05 V at slow_cold, 80 ps into the gK gates,
* with the gate charge kept small against their 10 fF.

* signal path, closed while tune is low
xm1 inp tune_b outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 inp tune outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 inn tune_b outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 inn tune outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* square wave, sq high
xm5 vsq_hi hi outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 vsq_hi hi_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 vsq_lo hi outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 vsq_lo hi_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* square wave, sq low
xm9 vsq_lo lo outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 vsq_lo lo_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 vsq_hi lo outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 vsq_hi lo_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends inmux
