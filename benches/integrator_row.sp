unity-gain frequency and excess phase of one integrator

.include $ROOT/spice/bias.spice
.include $ROOT/spice/cmamp.spice

* tuning path stand-in at mid-code
* the bias cell gives the corner's I_B, one dac segment carries the string copy, and vs is
* held ideally at the dac's middle tap
vdd vdd 0 {vdd}
xbias vcm ib_string vdd vdd ib_cm vdd vdd vdd 0 bias
xsegment ib_string 0 0 sky130_fd_pr__res_high_po_0p69 l=10
bvs vs 0 v=0.087*vdd+(66.4-32)*v(ib_string)
xreplica vcm vcm vs 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58

vdrivep drivep vcm dc 0 ac 0.5
vdriven driven vcm dc 0 ac -0.5
xdut drivep driven outp outn sense senseref vs vcm vdd 0 integrator
xcm outp outn vcm sense senseref ib_cm vs vdd 0 cmamp

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn))/2 - v(vcm)
let out_cm_mv = 1000*out_cm
echo "out_cm_mv = $&out_cm_mv"
ac dec 40 100e3 10e6
let transfer = v(outp) - v(outn)
let gain_db = db(transfer)
let excess = 180/pi*cph(transfer) + 90
meas ac ugf_hz when gain_db=0
meas ac excess_deg find excess at=1e6
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
