common-mode loops of the hp node and of the bp and lp amplifiers at codes 8, 16 and 63

.include $ROOT/spice/filter.spice
* ota_core is not a listed cell, so the unit file is read here
.include $ROOT/spice/ota.spice
.param code=0

* tuning path stand-in
* The bias cell gives the corner's I_B and one dac segment carries the string copy. vs follows
* the dac's anchor (0.087 of vdd through about 3.4 segments) and is held ideally, so vsbuf and
* the tap tree stay out of this bench.
vdd vdd 0 {vdd}
xbias vcm ib_string vdd vdd ib_bp ib_lp vdd vdd 0 bias
xsegment ib_string 0 0 sky130_fd_pr__res_high_po_0p69 l=10
bvsmid vsmid 0 v=0.087*vdd+(66.4-32)*v(ib_string)
bvs vs 0 v=0.087*vdd+(66.4-code)*v(ib_string)
xreplica vcm vcm vsmid 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* loop breaks
* 1 GH closes each loop at DC and 1 F injects the test signal. A break not under test is
* shorted by altering its values, so the other loops stay closed.
vinject inject 0 dc 0 ac 1
lhpp hpp hpsp 1e9
lhpn hpn hpsn 1e9
chpp inject hpsp 1
chpn inject hpsn 1
lbpp bpp bpip 1e-9
lbpn bpn bpin 1e-9
cbpp inject bpip 1e-18
cbpn inject bpin 1e-18
llpp lpp lpip 1e-9
llpn lpn lpin 1e-9
clpp inject lpip 1e-18
clpn inject lpin 1e-18

* hp node
* Its eight units sense it directly, opened at their triode gates. The gmr inputs open with
* them, because their common-mode current closes a second loop round hp that turns positive
* at fast_hot and code 63.
rsourcep vcm inp 1k
rsourcen vcm inn 1k
xgk inp inn hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xga1 bpn bpp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xga0a lpn lpp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xga0b lpn lpp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xga0c lpn lpp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xgmra hpsn hpsp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xgmrb hpsn hpsp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
xgmrc hpsn hpsp hpp hpn hpsp hpsn vcm vs vcm vdd 0 ota_core
* the sixteen triode gates and fifteen gmr input fingers that the break takes off each side
cgatep hpp 0 135f
cgaten hpn 0 135f

* bp and lp nodes
* opened at the amplifier inputs, whose gates load a 30 pF node by about 1%
xint1 hpp hpn bpp bpn bp_sense bp_senseref vs vcm vdd 0 integrator
xint2 bpp bpn lpp lpn lp_sense lp_senseref vs vcm vdd 0 integrator
xcmbp bpip bpin vcm bp_sense bp_senseref ib_bp vs vdd 0 cmamp
xcmlp lpip lpin vcm lp_sense lp_senseref ib_lp vs vdd 0 cmamp
xloads hpp hpn bpp bpn lpp lpn bp_sense lp_sense vs 0 filter_loads
* comparator input and the middle of the pin load
cpinp bpp 0 0.69p
cpinn bpn 0 0.69p

.control
setplot const
let pm_deg = 360
foreach code 8 16 63
  alterparam code=$code
  reset
  op
  foreach node hp bp lp
    let cm = 1000*((v({$node}p) + v({$node}n))/2 - v(vcm))
    echo "{$node}{$code}_cm_mv = $&cm"
  end

  foreach node hp bp lp
    foreach other hp bp lp
      alter l{$other}p = 1e-9
      alter l{$other}n = 1e-9
      alter c{$other}p = 1e-18
      alter c{$other}n = 1e-18
    end
    alter l{$node}p = 1e9
    alter l{$node}n = 1e9
    alter c{$node}p = 1
    alter c{$node}n = 1
    ac dec 20 10 1e9
    let loop = -(v({$node}p) + v({$node}n))/2
    let gain = abs(loop)
    let phase = 180/pi*cph(loop)
    meas ac {$node}{$code}_dc find gain at=10
    meas ac phase_dc find phase at=10
    meas ac {$node}{$code}_ugf_hz when gain=1 fall=1
    meas ac {$node}{$code}_phase find phase at={$node}{$code}_ugf_hz
    let dc_gain_db = 20*log10({$node}{$code}_dc)
    let pm = 180 + {$node}{$code}_phase - 360*floor(phase_dc/360 + 0.5)
    let tau_us = 1e6/(2*pi*{$node}{$code}_ugf_hz)
    echo "{$node}{$code}_dc_gain_db = $&dc_gain_db"
    echo "{$node}{$code}_pm_deg = $&pm"
    echo "{$node}{$code}_tau_us = $&tau_us"
    set last = $curplot
    setplot const
    let this = {$last}.pm
    let pm_deg = (pm_deg + this - abs(pm_deg - this))/2
  end
end
echo "pm_deg = $&pm_deg"
.endc
.end
