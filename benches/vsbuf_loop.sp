vsbuf loop gain at codes 0 and 63

vdd vdd 0 {vdd}

* code bits
* static sources behind the kit buffers that drive the dac in the chip
vcode5 c5 0 0
vcode4 c4 0 0
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0
xbuf5 c5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_1
xbuf4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_1
xbuf3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_1
xbuf2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_1
xbuf1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_1
xbuf0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_1

* tuning path
xbias ib_cmgen ib_string ib_sink ib_vsbuf ib_cm1 ib_cm2 ib_cmp vdd 0 bias
xdac b5 b4 b3 b2 b1 b0 vdac vsmid ib_string ib_sink vdd 0 dac
xcmgen ib_cmgen vsmid vcm vsq_hi vsq_lo vs vdd 0 cmgen
xvsbuf vdac vs ib_vsbuf vdd 0 vsbuf
* comparator input mirror stand-in
xcmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter load
* the filter sources every input pair and cascode bias device into vs, with its inputs at vcm through 1 kohm
.include $ROOT/spice/filter.spice
.include $ROOT/spice/cmamp.spice
rinp vcm inp 1k
rinn vcm inn 1k
xfilter inp inn hpp hpn bpp bpn lpp lpn vs vcm ib_cm1 ib_cm2 vdd 0 filter
cbpp bpp 0 0.5p
cbpn bpn 0 0.5p
cw_vs vs 0 150f

* loop break
* xrfb inside vsbuf is opened by alter, lbreak closes the loop at dc and cinject drives the feedback gate
lbreak vs xvsbuf.fb 1e9
cinject inject xvsbuf.fb 1
vinject inject 0 dc 0 ac 1
izout 0 vs dc 0 ac 0

.nodeset v(xbias.vn)=0.6 v(xbias.vp)={vdd-0.6}

.control
op
let supply = v(vdd)
set supply_v = "$&supply"

* closed loop
alter cinject capacitance = 1e-18
alter vinject ac = 0
alter izout ac = 1
foreach code 0 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$supply_v
    alter vcode$bit dc = $&level
  end
  op
  let vs_error = 1000*(v(vs) - v(vdac))
  let sink = 1e6*@m.xvsbuf.xmn5.msky130_fd_pr__nfet_01v8_lvt[id]
  let sink_margin = 1000*(v(vs) - @m.xvsbuf.xmn5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "vs_code{$code}_v = $&v(vs)"
  echo "vs_error_code{$code}_mv = $&vs_error"
  echo "sink_code{$code}_ua = $&sink"
  echo "sink_margin_code{$code}_mv = $&sink_margin"
  set vs_error_{$code} = "$&vs_error"
  ac lin 1 2meg 2meg
  let zout = mag(v(vs))
  echo "zout_2mhz_code{$code}_ohm = $&zout"
end

* open loop
alter @r.xvsbuf.xrfb.x0.rbody[resistance] = 1e12
alter @r.xvsbuf.xrfb.x0.rhead[resistance] = 1e12
alter cinject capacitance = 1
alter vinject ac = 1
alter izout ac = 0
foreach code 0 63
  foreach bit 0 1 2 3 4 5
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit+1)))*$supply_v
    alter vcode$bit dc = $&level
  end
  ac dec 40 1k 1g
  let loop = -v(vs)/v(xvsbuf.fb)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let dc_db = loop_db[0]
  echo "loop_dc_code{$code}_db = $&dc_db"
  let fcross = -1
  meas ac fcross when loop_db=0 fall=1
  if fcross < 0
    let pm = -999
  else
    meas ac phase_cross find loop_ph at=fcross
    let pm = 180 + phase_cross
  end
  echo "pm_code{$code}_deg = $&pm"
  echo "crossover_code{$code}_hz = $&fcross"
  set pm_{$code} = "$&pm"
end

* worst of the two codes
let pm_low = $pm_0
if $pm_63 < pm_low
  let pm_low = $pm_63
end
echo "pm_deg = $&pm_low"
.endc
.end
