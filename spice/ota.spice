.subckt ota_core inp inn outp outn sensep sensen senseref vs vcm vdd vss
* the output triode gates and the diode-side triode gates are ports, so that a common-mode
* amplifier can drive them and cmfb_loop can open the loop there

* inp side
* five 0.5 um fingers match the cmgen replica, gm/ID 10.6 at 3 uA
xmip1 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip2 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip3 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip4 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip5 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 7.1 at tt, about 6 at ss, 105 C and 1.7 V near 1.5 times the mid-code current
xmpdp pdmid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 12
xmpdcp pmir_p pcas pdmid_p vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.088 as=1.088 pd=8.08 ps=8.08
xmpap pamid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpacp outp pcas pamid_p vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.088 as=1.088 pd=8.08 ps=8.08
xmpbp pbmid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbcp nmir_p pcas pbmid_p vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.088 as=1.088 pd=8.08 ps=8.08
* about a sixth of the branch into the ncas diodes, so ncas follows the real pair current
xmpcp ncas pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 19
xmndcp nmir_p ncas ndmid_p vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* gm/ID 7.4; l 2 keeps the mirror pole high enough for the hp loop at code 63
xmndp ndmid_p nmir_p ndsrc_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drop 0.11 of the overdrive at tt mid-code and 0.25 at code 63, room 2.3 or more at every corner
xmtdp1 ndsrc_p senseref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtdp2 ndsrc_p senseref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnocp outn ncas nomid_p vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnop nomid_p nmir_p nosrc_p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtop1 nosrc_p sensep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtop2 nosrc_p sensen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* inn side
xmin1 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmin2 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmin3 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmin4 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmin5 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdn pdmid_n pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdcn pmir_n pcas pdmid_n vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.088 as=1.088 pd=8.08 ps=8.08
xmpan pamid_n pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpacn outn pcas pamid_n vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.088 as=1.088 pd=8.08 ps=8.08
xmpbn pbmid_n pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbcn nmir_n pcas pbmid_n vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.088 as=1.088 pd=8.08 ps=8.08
xmpcn ncas pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndcn nmir_n ncas ndmid_n vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmndn ndmid_n nmir_n ndsrc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtdn1 ndsrc_n senseref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtdn2 ndsrc_n senseref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnocn outp ncas nomid_n vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnon nomid_n nmir_n nosrc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmton1 nosrc_n sensep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmton2 nosrc_n sensen vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos cascode bias
* one input finger on vcm, a fifth of the branch current
xmbr pcas vcm vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 5, pcas leaves 75 mV over V_DSAT on the copies at tt
xmbp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nmos cascode bias
* Fed from xmpcp and xmpcn rather than from the vcm finger, because a vcm-fed ncas starves
* the nmos cascodes when the inputs sit high, and the filter then holds a second operating
* point with every node 0.4 to 0.6 V above vcm.
xmbn1 ncas ncas nbmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn2 nbmid ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt ota inp inn outp outn vs vcm vdd vss
* direct sense: the outputs drive their own triode gates against diode-side gates on vcm
xcore inp inn outp outn outp outn vcm vs vcm vdd vss ota_core
.ends
