common-mode loop gain of the ota units at the highpass node

* mid-code tuning path
.param vsmid={vdd*(0.0882+0.0889*31/63)}
vdd vdd 0 {vdd}
vs vs 0 {vsmid}
xreplica vcm vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
ireplica vdd vcm 0.6u

* The loop is opened at the triode sense gates of all eight units on hp at once, because they all
* sense the same node. 1 GH closes it at DC and 1 F injects a common-mode test signal on the sense side.
lsensep hpp sensep 1e9
lsensen hpn sensen 1e9
cinjectp inject sensep 1
cinjectn inject sensen 1
vinject inject 0 dc 0 ac 1

* units driving hp
rsourcep vcm inp 1k
rsourcen vcm inn 1k
xgk inp inn hpp hpn sensep sensen vs vcm vdd 0 ota_core
xga1 vcm vcm hpp hpn sensep sensen vs vcm vdd 0 ota_core
xga0a vcm vcm hpp hpn sensep sensen vs vcm vdd 0 ota_core
xga0b vcm vcm hpp hpn sensep sensen vs vcm vdd 0 ota_core
xga0c vcm vcm hpp hpn sensep sensen vs vcm vdd 0 ota_core
xgmra hpn hpp hpp hpn sensep sensen vs vcm vdd 0 ota_core
xgmrb hpn hpp hpp hpn sensep sensen vs vcm vdd 0 ota_core
xgmrc hpn hpp hpp hpn sensep sensen vs vcm vdd 0 ota_core

* integrator 1 inputs, wiring, and the sixteen triode gates the break moves off each side of hp
xint1a hpp hpn bpp bpn vs vcm vdd 0 ota
xint1b hpp hpn bpp bpn vs vcm vdd 0 ota
xint1c hpp hpn bpp bpn vs vcm vdd 0 ota
cbpp bpp 0 1
cbpn bpn 0 1
cw_hpp hpp 0 6f
cw_hpn hpn 0 6f
cgatep hpp 0 48f
cgaten hpn 0 48f

.control
op
echo "vcm = $&v(vcm)"
echo "vhp_cm = $&v(hpp)"
ac dec 50 10 1e10
let loop = -(v(hpp) + v(hpn))/2
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac dc_gain find gain at=10
meas ac f_unity when gain=1 fall=1
meas ac phase_unity find phase at=f_unity
let pm = 180 + phase_unity
let dc_gain_db = 20*log10(dc_gain)
echo "cm_dc_gain_db = $&dc_gain_db"
echo "cm_unity_hz = $&f_unity"
echo "pm_deg = $&pm"
.endc
.end
