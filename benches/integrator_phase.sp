excess phase of integrator 1 at 1 MHz with its filter load

.include $ROOT/spice/filter.spice

* tuning path stand-in at mid-code
* the bias cell gives the corner's I_B and vs is held ideally at the middle tap
vdd vdd 0 {vdd}
xbias vcm ib_string vdd vdd ib_bp ib_lp vdd vdd 0 bias
xsegment ib_string 0 0 sky130_fd_pr__res_high_po_0p69 l=10
bvs vs 0 v=0.087*vdd+(66.4-32)*v(ib_string)
xreplica vcm vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58

vdrivep drivep vcm dc 0 ac 0.5
vdriven driven vcm dc 0 ac -0.5
xint1 drivep driven bpp bpn bp_sense bp_senseref vs vcm vdd 0 integrator

* the filter on bp and lp
xga1 bpn bpp hpp hpn vs vcm vdd 0 ota
xint2 bpp bpn lpp lpn lp_sense lp_senseref vs vcm vdd 0 integrator
xcmbp bpp bpn vcm bp_sense bp_senseref ib_bp vs vdd 0 cmamp
xcmlp lpp lpn vcm lp_sense lp_senseref ib_lp vs vdd 0 cmamp
xloads hpp hpn bpp bpn lpp lpn bp_sense lp_sense vs 0 filter_loads
* ga1 drives hp into its own decoupled node
chpp hpp 0 1
chpn hpn 0 1
* comparator input and the middle of the pin load
cpinp bpp 0 0.69p
cpinn bpn 0 0.69p

.control
op
let bp_cm_mv = 1000*((v(bpp) + v(bpn))/2 - v(vcm))
echo "bp_cm_mv = $&bp_cm_mv"
ac lin 3 0.9e6 1.1e6
let transfer = v(bpp) - v(bpn)
let excess = 180/pi*cph(transfer) + 90
meas ac excess_deg find excess at=1e6
.endc
.end
