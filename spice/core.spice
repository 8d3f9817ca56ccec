.subckt core inp inn bpp bpn vcm sq tune cmp_clk cmp c5 c4 c3 c2 c1 c0 vdd vss

* reference and tuning path
xbias ib_cmgen ib_string ib_sink ib_vsbuf ib_cm1 ib_cm2 ib_cmp vdd vss bias
xdac c5 c4 c3 c2 c1 c0 vdac vsmid ib_string ib_sink vdd vss dac
xcmgen ib_cmgen vsmid vcm vsq_hi vsq_lo vs vdd vss cmgen
xvsbuf vdac vs ib_vsbuf vdd vss vsbuf

* signal path
xinmux inp inn vsq_hi vsq_lo tune sq filter_inp filter_inn vdd vss inmux
xfilter filter_inp filter_inn hpp hpn bpp bpn lpp lpn vs vcm ib_cm1 ib_cm2 vdd vss filter
xcomparator bpp bpn cmp_clk cmp ib_cmp vdd vss comparator

* the vs and vcm routes reach all fourteen units and run the length of the filter
cw_vs vs vss 150f
cw_vcm vcm vss 100f
cw_vdac vdac vss 20f
.ends core
