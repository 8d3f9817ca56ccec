.subckt dac b5 b4 b3 b2 b1 b0 vdac vsmid vdd vss

* bit complements
xinv0 b0 vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_1
xinv1 b1 vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_1
xinv2 b2 vss vss vdd vdd b2_n sky130_fd_sc_hd__inv_1
xinv3 b3 vss vss vdd vdd b3_n sky130_fd_sc_hd__inv_1
xinv4 b4 vss vss vdd vdd b4_n sky130_fd_sc_hd__inv_1
xinv5 b5 vss vss vdd vdd b5_n sky130_fd_sc_hd__inv_1

* string
* tap t0 is code 0 (highest), t63 code 63 (lowest), and tap 32 is vsmid
* top and bottom set 0.823 and 0.088 of the string (simulated against the tap formula)
xrtop vdd t0 vss sky130_fd_pr__res_high_po_0p69 l=64.91
* each lsb is two 5p73 resistors in parallel (53 ohm), because one alone is 101 ohm at the kit's 0.5 um minimum
* length, mostly contact head, and would hold the string below 40 uA
xrs0a t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs0b t0 t1 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs1a t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs1b t1 t2 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs2a t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs2b t2 t3 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs3a t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs3b t3 t4 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs4a t4 t5 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs4b t4 t5 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs5a t5 t6 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs5b t5 t6 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs6a t6 t7 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs6b t6 t7 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs7a t7 t8 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs7b t7 t8 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs8a t8 t9 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs8b t8 t9 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs9a t9 t10 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs9b t9 t10 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs10a t10 t11 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs10b t10 t11 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs11a t11 t12 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs11b t11 t12 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs12a t12 t13 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs12b t12 t13 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs13a t13 t14 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs13b t13 t14 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs14a t14 t15 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs14b t14 t15 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs15a t15 t16 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs15b t15 t16 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs16a t16 t17 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs16b t16 t17 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs17a t17 t18 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs17b t17 t18 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs18a t18 t19 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs18b t18 t19 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs19a t19 t20 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs19b t19 t20 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs20a t20 t21 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs20b t20 t21 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs21a t21 t22 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs21b t21 t22 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs22a t22 t23 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs22b t22 t23 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs23a t23 t24 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs23b t23 t24 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs24a t24 t25 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs24b t24 t25 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs25a t25 t26 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs25b t25 t26 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs26a t26 t27 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs26b t26 t27 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs27a t27 t28 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs27b t27 t28 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs28a t28 t29 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs28b t28 t29 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs29a t29 t30 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs29b t29 t30 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs30a t30 t31 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs30b t30 t31 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs31a t31 vsmid vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs31b t31 vsmid vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs32a vsmid t33 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs32b vsmid t33 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs33a t33 t34 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs33b t33 t34 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs34a t34 t35 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs34b t34 t35 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs35a t35 t36 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs35b t35 t36 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs36a t36 t37 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs36b t36 t37 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs37a t37 t38 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs37b t37 t38 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs38a t38 t39 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs38b t38 t39 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs39a t39 t40 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs39b t39 t40 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs40a t40 t41 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs40b t40 t41 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs41a t41 t42 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs41b t41 t42 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs42a t42 t43 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs42b t42 t43 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs43a t43 t44 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs43b t43 t44 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs44a t44 t45 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs44b t44 t45 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs45a t45 t46 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs45b t45 t46 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs46a t46 t47 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs46b t46 t47 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs47a t47 t48 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs47b t47 t48 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs48a t48 t49 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs48b t48 t49 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs49a t49 t50 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs49b t49 t50 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs50a t50 t51 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs50b t50 t51 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs51a t51 t52 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs51b t51 t52 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs52a t52 t53 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs52b t52 t53 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs53a t53 t54 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs53b t53 t54 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs54a t54 t55 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs54b t54 t55 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs55a t55 t56 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs55b t55 t56 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs56a t56 t57 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs56b t56 t57 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs57a t57 t58 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs57b t57 t58 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs58a t58 t59 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs58b t58 t59 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs59a t59 t60 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs59b t59 t60 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs60a t60 t61 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs60b t60 t61 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs61a t61 t62 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs61b t61 t62 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs62a t62 t63 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrs62b t62 t63 vss sky130_fd_pr__res_high_po_5p73 l=0.59
xrbot t63 vss vss sky130_fd_pr__res_high_po_0p69 l=5.86

* switch tree
* minimum transmission gates, because vdac drives only a gate and on-resistance matters only for settling
* level 0
xn0_0a t0 b0_n n0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_0a t0 b0 n0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_0b t1 b0 n0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_0b t1 b0_n n0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_1a t2 b0_n n0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_1a t2 b0 n0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_1b t3 b0 n0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_1b t3 b0_n n0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_2a t4 b0_n n0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_2a t4 b0 n0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_2b t5 b0 n0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_2b t5 b0_n n0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_3a t6 b0_n n0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_3a t6 b0 n0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_3b t7 b0 n0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_3b t7 b0_n n0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_4a t8 b0_n n0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_4a t8 b0 n0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_4b t9 b0 n0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_4b t9 b0_n n0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_5a t10 b0_n n0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_5a t10 b0 n0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_5b t11 b0 n0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_5b t11 b0_n n0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_6a t12 b0_n n0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_6a t12 b0 n0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_6b t13 b0 n0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_6b t13 b0_n n0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_7a t14 b0_n n0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_7a t14 b0 n0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_7b t15 b0 n0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_7b t15 b0_n n0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_8a t16 b0_n n0_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_8a t16 b0 n0_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_8b t17 b0 n0_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_8b t17 b0_n n0_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_9a t18 b0_n n0_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_9a t18 b0 n0_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_9b t19 b0 n0_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_9b t19 b0_n n0_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_10a t20 b0_n n0_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_10a t20 b0 n0_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_10b t21 b0 n0_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_10b t21 b0_n n0_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_11a t22 b0_n n0_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_11a t22 b0 n0_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_11b t23 b0 n0_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_11b t23 b0_n n0_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_12a t24 b0_n n0_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_12a t24 b0 n0_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_12b t25 b0 n0_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_12b t25 b0_n n0_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_13a t26 b0_n n0_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_13a t26 b0 n0_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_13b t27 b0 n0_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_13b t27 b0_n n0_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_14a t28 b0_n n0_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_14a t28 b0 n0_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_14b t29 b0 n0_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_14b t29 b0_n n0_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_15a t30 b0_n n0_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_15a t30 b0 n0_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_15b t31 b0 n0_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_15b t31 b0_n n0_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_16a vsmid b0_n n0_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_16a vsmid b0 n0_16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_16b t33 b0 n0_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_16b t33 b0_n n0_16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_17a t34 b0_n n0_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_17a t34 b0 n0_17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_17b t35 b0 n0_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_17b t35 b0_n n0_17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_18a t36 b0_n n0_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_18a t36 b0 n0_18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_18b t37 b0 n0_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_18b t37 b0_n n0_18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_19a t38 b0_n n0_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_19a t38 b0 n0_19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_19b t39 b0 n0_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_19b t39 b0_n n0_19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_20a t40 b0_n n0_20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_20a t40 b0 n0_20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_20b t41 b0 n0_20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_20b t41 b0_n n0_20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_21a t42 b0_n n0_21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_21a t42 b0 n0_21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_21b t43 b0 n0_21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_21b t43 b0_n n0_21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_22a t44 b0_n n0_22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_22a t44 b0 n0_22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_22b t45 b0 n0_22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_22b t45 b0_n n0_22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_23a t46 b0_n n0_23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_23a t46 b0 n0_23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_23b t47 b0 n0_23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_23b t47 b0_n n0_23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_24a t48 b0_n n0_24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_24a t48 b0 n0_24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_24b t49 b0 n0_24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_24b t49 b0_n n0_24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_25a t50 b0_n n0_25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_25a t50 b0 n0_25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_25b t51 b0 n0_25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_25b t51 b0_n n0_25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_26a t52 b0_n n0_26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_26a t52 b0 n0_26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_26b t53 b0 n0_26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_26b t53 b0_n n0_26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_27a t54 b0_n n0_27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_27a t54 b0 n0_27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_27b t55 b0 n0_27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_27b t55 b0_n n0_27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_28a t56 b0_n n0_28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_28a t56 b0 n0_28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_28b t57 b0 n0_28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_28b t57 b0_n n0_28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_29a t58 b0_n n0_29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_29a t58 b0 n0_29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_29b t59 b0 n0_29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_29b t59 b0_n n0_29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_30a t60 b0_n n0_30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_30a t60 b0 n0_30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_30b t61 b0 n0_30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_30b t61 b0_n n0_30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_31a t62 b0_n n0_31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_31a t62 b0 n0_31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn0_31b t63 b0 n0_31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp0_31b t63 b0_n n0_31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 1
xn1_0a n0_0 b1_n n1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_0a n0_0 b1 n1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_0b n0_1 b1 n1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_0b n0_1 b1_n n1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_1a n0_2 b1_n n1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_1a n0_2 b1 n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_1b n0_3 b1 n1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_1b n0_3 b1_n n1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_2a n0_4 b1_n n1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_2a n0_4 b1 n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_2b n0_5 b1 n1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_2b n0_5 b1_n n1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_3a n0_6 b1_n n1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_3a n0_6 b1 n1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_3b n0_7 b1 n1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_3b n0_7 b1_n n1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_4a n0_8 b1_n n1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_4a n0_8 b1 n1_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_4b n0_9 b1 n1_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_4b n0_9 b1_n n1_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_5a n0_10 b1_n n1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_5a n0_10 b1 n1_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_5b n0_11 b1 n1_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_5b n0_11 b1_n n1_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_6a n0_12 b1_n n1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_6a n0_12 b1 n1_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_6b n0_13 b1 n1_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_6b n0_13 b1_n n1_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_7a n0_14 b1_n n1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_7a n0_14 b1 n1_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_7b n0_15 b1 n1_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_7b n0_15 b1_n n1_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_8a n0_16 b1_n n1_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_8a n0_16 b1 n1_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_8b n0_17 b1 n1_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_8b n0_17 b1_n n1_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_9a n0_18 b1_n n1_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_9a n0_18 b1 n1_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_9b n0_19 b1 n1_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_9b n0_19 b1_n n1_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_10a n0_20 b1_n n1_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_10a n0_20 b1 n1_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_10b n0_21 b1 n1_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_10b n0_21 b1_n n1_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_11a n0_22 b1_n n1_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_11a n0_22 b1 n1_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_11b n0_23 b1 n1_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_11b n0_23 b1_n n1_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_12a n0_24 b1_n n1_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_12a n0_24 b1 n1_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_12b n0_25 b1 n1_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_12b n0_25 b1_n n1_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_13a n0_26 b1_n n1_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_13a n0_26 b1 n1_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_13b n0_27 b1 n1_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_13b n0_27 b1_n n1_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_14a n0_28 b1_n n1_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_14a n0_28 b1 n1_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_14b n0_29 b1 n1_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_14b n0_29 b1_n n1_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_15a n0_30 b1_n n1_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_15a n0_30 b1 n1_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1_15b n0_31 b1 n1_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1_15b n0_31 b1_n n1_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 2
xn2_0a n1_0 b2_n n2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_0a n1_0 b2 n2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_0b n1_1 b2 n2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_0b n1_1 b2_n n2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_1a n1_2 b2_n n2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_1a n1_2 b2 n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_1b n1_3 b2 n2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_1b n1_3 b2_n n2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_2a n1_4 b2_n n2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_2a n1_4 b2 n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_2b n1_5 b2 n2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_2b n1_5 b2_n n2_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_3a n1_6 b2_n n2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_3a n1_6 b2 n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_3b n1_7 b2 n2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_3b n1_7 b2_n n2_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_4a n1_8 b2_n n2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_4a n1_8 b2 n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_4b n1_9 b2 n2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_4b n1_9 b2_n n2_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_5a n1_10 b2_n n2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_5a n1_10 b2 n2_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_5b n1_11 b2 n2_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_5b n1_11 b2_n n2_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_6a n1_12 b2_n n2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_6a n1_12 b2 n2_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_6b n1_13 b2 n2_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_6b n1_13 b2_n n2_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_7a n1_14 b2_n n2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_7a n1_14 b2 n2_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2_7b n1_15 b2 n2_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2_7b n1_15 b2_n n2_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 3
xn3_0a n2_0 b3_n n3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_0a n2_0 b3 n3_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_0b n2_1 b3 n3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_0b n2_1 b3_n n3_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_1a n2_2 b3_n n3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_1a n2_2 b3 n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_1b n2_3 b3 n3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_1b n2_3 b3_n n3_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_2a n2_4 b3_n n3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_2a n2_4 b3 n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_2b n2_5 b3 n3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_2b n2_5 b3_n n3_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_3a n2_6 b3_n n3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_3a n2_6 b3 n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn3_3b n2_7 b3 n3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3_3b n2_7 b3_n n3_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 4
xn4_0a n3_0 b4_n n4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4_0a n3_0 b4 n4_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4_0b n3_1 b4 n4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4_0b n3_1 b4_n n4_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4_1a n3_2 b4_n n4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4_1a n3_2 b4 n4_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn4_1b n3_3 b4 n4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4_1b n3_3 b4_n n4_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* level 5
xn5_0a n4_0 b5_n vdac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5_0a n4_0 b5 vdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn5_0b n4_1 b5 vdac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5_0b n4_1 b5_n vdac vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
