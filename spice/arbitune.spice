.subckt arbitune inp inn bpp bpn vcm clk rst_n test_en ci5 ci4 ci3 ci2 ci1 ci0 c5 c4 c3 c2 c1 c0 done vdd vss
xtuner clk rst_n test_en ci5 ci4 ci3 ci2 ci1 ci0 cmp sq tune cmp_clk c5 c4 c3 c2 c1 c0 done vdd vss tuner
xcore inp inn bpp bpn vcm sq tune cmp_clk cmp c5 c4 c3 c2 c1 c0 vdd vss core
.ends arbitune
