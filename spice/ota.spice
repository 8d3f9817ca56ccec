.subckt ota_core inp inn outp outn sensep sensen vs vcm vdd vss
* the triode sense gates are ports of their own so that cmfb_loop can open the loop there

* inp side
* gm/ID 10.7, G 12.6 uS at 1.2 uA; 0.5 um fingers match the cmgen replica
xmip1 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip2 pmir_p inp vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 4.7, gm 0.45 of the input device, 1.1 degrees of lag at 1 MHz
xmpdp pdmid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 13, low V_SG keeps the mirror saturated
xmpdcp pmir_p pcas pdmid_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of the diode
xmpap pamid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as the diode cascode
xmpacp outp pcas pamid_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of the diode
xmpbp pbmid_p pmir_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as the diode cascode
xmpbcp nmir_p pcas pbmid_p vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* gm/ID 19, gm/gds 90
xmndcp nmir_p ncas ndmid_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 6.7, smallest margin 0.09 V at slow_cold
xmndp ndmid_p nmir_p ndsrc_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3 fF gate, matches the output triode pair
xmtdp1 ndsrc_p vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtdp2 ndsrc_p vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as the diode cascode
xmnocp outn ncas nomid_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the diode
xmnop nomid_p nmir_p nosrc_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3 fF gate on the output, 35 kohm
xmtop1 nosrc_p sensep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtop2 nosrc_p sensen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inn side
* gm/ID 10.7, G 12.6 uS at 1.2 uA; 0.5 um fingers match the cmgen replica
xmin1 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmin2 pmir_n inn vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gm/ID 4.7, gm 0.45 of the input device, 1.1 degrees of lag at 1 MHz
xmpdn pdmid_n pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 13, low V_SG keeps the mirror saturated
xmpdcn pmir_n pcas pdmid_n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of the diode
xmpan pamid_n pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as the diode cascode
xmpacn outn pcas pamid_n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of the diode
xmpbn pbmid_n pmir_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as the diode cascode
xmpbcn nmir_n pcas pbmid_n vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* gm/ID 19, gm/gds 90
xmndcn nmir_n ncas ndmid_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID 6.7, smallest margin 0.09 V at slow_cold
xmndn ndmid_n nmir_n ndsrc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3 fF gate, matches the output triode pair
xmtdn1 ndsrc_n vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtdn2 ndsrc_n vcm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as the diode cascode
xmnocn outp ncas nomid_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* copy of the diode
xmnon nomid_n nmir_n nosrc_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 3 fF gate on the output, 35 kohm
xmton1 nosrc_n sensep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmton2 nosrc_n sensen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode bias from a replica finger on vcm
* input finger, half the branch current
xmbr pcas vcm vs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* V_SG leaves 0.1 V over V_DSAT on the PMOS mirror
xmbp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of xmbp
xmbq ncas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two devices in series because the lvt model has no bin above l = 20
* gate near 1.0 V puts 0.2 V over V_DSAT on the NMOS mirror
xmbn1 ncas ncas nbmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as xmbn1
xmbn2 nbmid ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt ota inp inn outp outn vs vcm vdd vss
xcore inp inn outp outn outp outn vs vcm vdd vss ota_core
.ends
