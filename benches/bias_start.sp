bias start-up from slow and fast supply ramps

* tuning path as loaded in the filter, code 32
.subckt tuning_path supply ammeter_cmgen ammeter_vsbuf ammeter_cmp
xtie5 supply 0 0 supply supply b5 sky130_fd_sc_hd__buf_1
xtie4 0 0 0 supply supply b4 sky130_fd_sc_hd__buf_1
xtie3 0 0 0 supply supply b3 sky130_fd_sc_hd__buf_1
xtie2 0 0 0 supply supply b2 sky130_fd_sc_hd__buf_1
xtie1 0 0 0 supply supply b1 sky130_fd_sc_hd__buf_1
xtie0 0 0 0 supply supply b0 sky130_fd_sc_hd__buf_1
xbias ib_cmgen ib_string ib_sink ib_vsbuf ib_cm1 ib_cm2 ib_cmp supply 0 bias
xdac b5 b4 b3 b2 b1 b0 vdac vsmid ib_string ib_sink supply 0 dac
xcmgen ammeter_cmgen vsmid vcm vsq_hi vsq_lo vs supply 0 cmgen
xvsbuf vdac vs ammeter_vsbuf supply 0 vsbuf
* comparator and common-mode amplifier input diodes
xcmp ammeter_cmp ammeter_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm1 ib_cm1 ib_cm1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm2 ib_cm2 ib_cm2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcmgen ib_cmgen ammeter_cmgen 0
vvsbuf ib_vsbuf ammeter_vsbuf 0
vcmp ib_cmp ammeter_cmp 0
.ends

* supplies
vslow slow 0 pwl(0 0 1m {vdd})
vfast fast 0 pwl(0 0 1u {vdd})
vsteady steady 0 {vdd}

xslow slow cs1 vs1 pc1 tuning_path
xfast fast cs2 vs2 pc2 tuning_path
xforced steady cs3 vs3 pc3 tuning_path

* forced operating point
* the steady copy is solved at the intended point by .nodeset in the operating point that starts the
* transient, so its current is the reference that a good start-up must reach
.nodeset v(xforced.xbias.vn)=0.6 v(xforced.xbias.vp)={vdd-0.6} v(xforced.xbias.kick)=0

.control
tran 0.2u 1.2m
let vrb_slow = v(xslow.xbias.rs)
let vrb_fast = v(xfast.xbias.rs)
let vrb_forced = v(xforced.xbias.rs)
meas tran rb_slow find vrb_slow at=1.2m
meas tran rb_fast find vrb_fast at=0.2m
meas tran rb_forced find vrb_forced at=1.2m
meas tran ib_cmgen find i(v.xslow.vcmgen) at=1.2m
meas tran ib_vsbuf find i(v.xslow.vvsbuf) at=1.2m
meas tran ib_cmp find i(v.xslow.vcmp) at=1.2m
meas tran supply_slow find i(vslow) at=1.2m

* a zero-current reference copy would make any ratio meaningless, so it fails the figure
if rb_forced < 0.02
  let ratio_slow = 0
  let ratio_fast = 0
else
  let ratio_slow = rb_slow/rb_forced
  let ratio_fast = rb_fast/rb_forced
end
let iref_ratio = ratio_slow
if abs(ratio_fast - 1) > abs(ratio_slow - 1)
  let iref_ratio = ratio_fast
end

let ib_cmgen_ua = 1e6*ib_cmgen
let ib_vsbuf_ua = 1e6*ib_vsbuf
let ib_cmp_ua = 1e6*ib_cmp
let vrb_forced_mv = 1e3*rb_forced
let supply_ua = -1e6*supply_slow
echo "iref_ratio_slow = $&ratio_slow"
echo "iref_ratio_fast = $&ratio_fast"
echo "iref_ratio = $&iref_ratio"
echo "vrb_forced_mv = $&vrb_forced_mv"
echo "ib_cmgen_ua = $&ib_cmgen_ua"
echo "ib_vsbuf_ua = $&ib_vsbuf_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "path_supply_ua = $&supply_ua"
.endc
.end
