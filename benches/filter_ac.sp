bandpass response of the filter at codes 32, 0 and 63

* tuning path stand-in
.param code=32
vdd vdd 0 {vdd}
vs vs 0 {vdd*(0.0882+0.0889*(63-code)/63)}
vsmid vsmid 0 {vdd*(0.0882+0.0889*31/63)}
xreplica vcm vcm vsmid 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58
ireplica vdd vcm 0.6u

* driver around vcm
vsignalp sourcep vcm dc 0 ac 0.5
vsignaln sourcen vcm dc 0 ac -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

xfilter inp inn hpp hpn bpp bpn lpp lpn vs vcm vdd 0 filter

* output pins and the comparator input
cloadp bpp 0 0.52p
cloadn bpn 0 0.52p

.control
op
echo "vcm = $&v(vcm)"
echo "bp_cm = $&v(bpp)"
let supply_ua = -i(vdd)*1e6
echo "supply_ua = $&supply_ua"
ac dec 200 100k 10Meg
let bp = v(bpp) - v(bpn)
let magnitude = abs(bp)
let phase = 180/pi*cph(bp)
meas ac peak_gain max magnitude
meas ac fo_hz when phase=0
let half = peak_gain/sqrt(2)
meas ac f_low when magnitude=half rise=1
meas ac f_high when magnitude=half fall=1
let q = fo_hz/(f_high - f_low)
echo "q = $&q"

foreach step 0 63
  alterparam code=$step
  reset
  ac dec 200 100k 10Meg
  let bp = v(bpp) - v(bpn)
  let phase = 180/pi*cph(bp)
  meas ac fo_code{$step}_hz when phase=0
end
.endc
.end
