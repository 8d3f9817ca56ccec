excess phase of integrator 1 at 1 MHz with its filter load

* tuning path stand-in at mid-code
.param vsmid={vdd*(0.0882+0.0889*31/63)}
vdd vdd 0 {vdd}
vs vs 0 {vsmid}
xreplica vcm vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
ireplica vdd vcm 0.6u

vdrivep drivep vcm dc 0 ac 0.5
vdriven driven vcm dc 0 ac -0.5
xint1 drivep driven bpp bpn vs vcm vdd 0 integrator

* the filter on bp: ga1, integrator 2, the 0.5 pF pins and the 0.44 pF comparator input
xga1 bpn bpp hpp hpn vs vcm vdd 0 ota
xint2 bpp bpn lpp lpn vs vcm vdd 0 integrator
xclpp lpp 0 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xclpn lpn 0 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
chpp hpp 0 1
chpn hpn 0 1
cloadp bpp 0 0.94p
cloadn bpn 0 0.94p
cw_bpp bpp 0 8f
cw_bpn bpn 0 8f

.control
op
echo "bp_cm = $&v(bpp)"
ac lin 3 0.9e6 1.1e6
let transfer = v(bpp) - v(bpn)
let excess = 180/pi*cph(transfer) + 90
meas ac excess_deg find excess at=1e6
.endc
.end
