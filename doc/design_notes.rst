Design notes
============

Each entry records a design failure met while building the circuit, with its cause and its fix, and each attempt at a limit that is still missed. Figures name the run that made them and come from schematic simulation unless marked otherwise.

Measurement and benches
-----------------------

gm/ID sweep read the wrong columns
   The first tables read ngspice's sweep scale as the gate voltage and shifted every column by one. Cause: ``wrdata`` with ``wr_singlescale`` writes the scale and then ``v(g)``. Fix: tools/gmid.py reads columns 1 to 6.

gm/ID sweep found no gate voltage
   ``save`` of the device vectors alone dropped ``v(g)``, and the sweep failed. Fix: the deck saves ``v(g)`` too.

The tuner never started in the first whole-circuit run
   done never rose, and ngspice warned that the co-simulator had no inputs or outputs. Cause: ngspice expands no environment variable inside a .model string, so the d_cosim path ``$ROOT/build/rtl/tuner.vvp`` did not resolve in a command bench. Fix: the command benches write a copy of the cell netlist with the path resolved, and a co-simulator port mismatch now fails the run.

Operating point took 13 s a step
   Every AC step of the search spent about 10 s in gmin stepping, which never converged on the 12 pF core, before source stepping succeeded. Fix at the time: the core decks skipped straight to source stepping.

A silent transient operating point
   In the ac bench's first mismatch sample on the 30 pF core (tt, schematic and extracted integrators alike), the AC at the final code showed a first-order lowpass, with lp railed at 0.19 and 0.51 V and vcm 85 mV low. Cause: source stepping failed at that code, and ngspice then fell back to a transient from zero that left the 30 pF nodes unsettled, without an error. Dynamic gmin stepping converges on the 30 pF core in about 11 s and gives the normal state. Fix: the core decks use ngspice's own gmin-then-source sequence, and a log that shows the transient fallback voids the run.

Supply current lost in the power bench
   ngspice prints an averaging measurement with its window on the same line, which the first figure parser rejected, so the bench failed with no power figure. Fix: the parser accepts trailing text after the number, with a test on such a line.

Datasheet plots read a fault's copy
   tools/plot_datasheet.py found two files for each curve in a full sign-off run folder and stopped. Cause: it searched the folder recursively, and every planted fault keeps a rerun of its benches under faults/. Fix: it reads only the run's own bench folders under spec/.

Datasheet plots with a fourth corner
   With slow_cold_low_rc added, tools/plot_datasheet.py's noise pattern for slow_cold also matched slow_cold_low_rc's folder, so the script would have stopped on two files. Fix: the pattern names the folder's 105 C suffix after the corner, and the corner list holds all four.

OTA, integrator and filter
--------------------------

Mirrors and cascodes in triode
   The first unit put its PMOS mirrors and cascodes in triode. Cause: the self-bias IR drop between the mirror diode and the cascode gate was too small, and narrowing the cascodes made it worse because their V_GS sets the mirror V_DS. Fix: a larger drop and wider cascodes.

Excess phase from the self-bias resistor
   A resistor in the input branch to make the cascode gate added a pole at (R + 1/gm) C and 3.7 degrees of lag at 1 MHz. Fix: the cascode gates come from bias diodes fed by an extra input finger on vcm, which leaves 1.1 degrees in a unit at tt.

Filter latched at 1.34 V
   At first start-up every node of the filter went to 1.34 V with 227 uA drawn. Cause: the resistor-biased NMOS diode, whose drop grows with current, pushed the second copy into triode at high input common mode. Fix: the same bias-diode change. The filter now starts from a supply ramp at tt, slow_cold and fast_hot.

Common-mode loop bench peaked at 1 MHz
   Cause: the bench tied three units' outputs to the high-impedance vcm node. Fix: the loads have their own decoupled nodes. A 1 H loop break was also too small against an hp node of several megohms, so the break is 1 GH.

No model bin at L = 32
   The lvt model has no bin for a single l = 32 device. Fix: two l = 16 devices in series.

Output noise over the limit (attempt 1)
   The bp noise from 0.5 to 2 MHz at 105 C is 249 to 289 uVrms over the corners (dev bench of the filter with ideal vs, schematic), against the specification's 200 uVrms. Cause: the kit's channel noise is far above the plan's gamma of 0.7. A single device gave gamma of 1.94 for the nfet_01v8_lvt input and 1.21 for the pfet_01v8_lvt mirror at 105 C, and a unit's noise factor is 6.3 rather than 2.7. The input devices alone give about 210 uVrms. Meeting the limit needs about 1.8 times the capacitance and G, an architecture change that is still open.

Q over mismatch samples (finding, no design attempt yet)
   In the ac bench over 10 fixed-seed mismatch samples at tt (schematic), Q ranged from 2.60 to 5.35 against the specification's 2.4 to 3.6, and the peak gain from 0.80 to 1.93. An operating point of sample 3 put the bp common mode 80 mV below vcm and the lp common mode 133 mV above it, while sample 2 held every node within 12 mV. Cause: the triode common-mode sense takes only about 13 mV of each NMOS output branch's drop, so the loop corrects a current mismatch of 3% only after about 150 mV of common-mode error, and the tail-less pairs of the next stage take their G from that common mode. Proposed fix: a stronger common-mode sense, either triode devices that take a larger share of the drop or a separate common-mode amplifier, with the node common modes printed by the ac bench.

Second operating point of the 30 pF filter
   With five input fingers a side, every node of the filter settled 0.4 to 0.6 V above vcm with about 1 mA drawn, at tt code 0 and at fast_hot codes 0, 10 and 63 (dev bench of the filter with the tuning path held ideally, schematic). Cause: the NMOS cascode bias came from a vcm-fed finger, which starved the NMOS cascodes once the inputs sat high. Fix: ncas is fed by small PMOS copies of each side's pair current, so it follows the real branch current. No second state was found at four corners and five codes.

hp common-mode loop at code 63
   The hp loop had 44 degrees of phase margin at code 63. Cause: the gmr units' common-mode current closes a second, positive loop round hp whose delay is set by the NMOS mirror pole. Fix: NMOS mirror length from 2.5 to 2 um.

Common-mode amplifier balanced far from vcm
   A single long load diode in the amplifier moved its balanced output about 150 mV over the corners. Fix: the diode-side triode gates of the bp and lp units take the amplifier's reference node (senseref), and that node is a stack of thirteen l = 0.5 diodes whose threshold follows the l = 0.5 triode devices, which holds it within -14 to +83 mV of vcm.

Common-mode amplifier tails at slow_cold
   The amplifier's PMOS tails ran out of room at slow_cold, where vdd - vcm is 0.8 V against a pfet_01v8_lvt threshold near 0.68 V. Fix: wide input devices and tails in weak inversion, with the bulks on vdd.

Common modes pumped at slow_cold_low_rc
   A whole search from a supply ramp at ss, -40 C and 1.7 V with low passives (schematic, integrators extracted, run outside CI) ended at code 0, 0.402 MHz and 59.8% low, with bp and lp 140 to 320 mV from vcm in every vote, and the hd3 bench there read -11.8 dBc. A scratch copy of the margins bench's sine deck at that corner (code 24, 200 mVpp at f_o from the operating point) showed the mechanism. The bp differential amplitude did not settle at 0.10 V but kept growing, to 0.15 V at 7 us and 0.6 V at 10 us, while the amplifiers' outputs swung at twice f_o, bp_sense by about 170 mV peak to peak after 5 us. The operating point there put the amplifier's PMOS tails at 63 mV of V_SD against a vdsat of 69 mV, so each tail's current followed the lower of its pair's two gates. The pairs thereby rectified the differential swing into a common-mode signal at 2 f_o, the loop moved the triode gates of the integrator's output branches at 2 f_o, and that modulated the integrator's G at twice the signal frequency. This parametric pumping took negative damping from the swing and grew into the limit cycle of the whole search. Small signals could not show it, which is why each loop's own bench and a common-mode kick at rest were sound. With the six tail devices replaced by ideal current sources of the same 2.9 uA in a scratch copy, bp and lp stayed within 0.6 mV of vcm and the amplitude held at 0.108 V. Fix: the difference pairs are nfet_01v8_lvt with their tails to vss, where they have about 0.4 V, and each output takes a PMOS fold of twice a tail's current, so the load diodes keep their current and the loop keeps its sign. The margins bench now runs the square wave at mid-code and at the AC-searched code beside the sine and prints each node's common-mode error as ``cm_swing_mv`` (row cm_swing, 15 mV for bp and lp, every corner). At slow_cold_low_rc (``signoff sim`` of each bench, schematic, integrators extracted) it read 294.7 mV with the PMOS pairs, which missed the row, and 1.32 mV with the folded ones, with V_DS - V_DSAT at the sine's current peaks from -514.3 to -26.4 mV. The whole search there (lock bench) then ended at code 25, 1.0198 MHz and 1.98%, with bp and lp within 1.23 and 1.95 mV of vcm over the votes, and test mode (trim bench) at code 25 with Q 3.24 and a peak gain of 1.078. The fresh-clone sign-off run of the change printed the same figures at slow_cold_low_rc and an HD3 of -58.2 dBc there (hd3 bench, code 24, bp's fundamental 214 mVpp), against -11.8 dBc before. cmfb_loop's worst phase margin over the four corners moved from 49.8 degrees (bp at code 63, slow_cold_low_rc) to 58.7 (bp at code 16, the same corner), and bp's time constant at code 16 from 0.36 to 0.64 us to 0.45 to 0.71 us. The planted fault that lengthens the load mirror still fails cmfb_stability, at 37.7 degrees at slow_cold_low_rc. From the operating point the square wave at code 32 did not set the oscillation off with the PMOS pairs (7.7 mV at hp, 3.8 mV at bp), while the square wave at the searched code did (294.7 mV), so the bench keeps both.

Loop-gain bench artefacts
   Breaking every common-mode loop at once, or breaking at the amplifier output and so dropping its gate load, gave wrong margins, and a phase wrap at fast_hot code 63 read as instability. Fix: one break at a time at the amplifier inputs, the gmr inputs opened together with the hp sense, and the DC phase taken out before the margin is read.

ota_core unknown to the drawn integrator
   Once the integrator's units became ota_core instances with the amplifier's ports, signoff refused the integrator's schematic and, with the layout key, a deck that instantiates ota_core directly no longer found it. Fix: the integrator's schematic lists spice/ota.spice too, and cmfb_loop reads the unit file itself.

Output noise (attempt 2)
   C went from 12 to 30 pF a side with five input fingers a side in every unit at the first unit's densities. The dev bench of the filter with the tuning path held ideally gave 168.3, 159.0 and 180.0 uVrms from 0.5 to 2 MHz at 105 C for tt, ss at 105 C and 1.7 V, and fast_hot, with a unit noise factor xi of 8.4 to 8.5 at 1 MHz (schematic). The noise bench on the whole core with extracted integrators then read 165.9, 154.3 and 180.2 uVrms at tt, slow_cold and fast_hot at 105 C (.ci/run on a fresh clone), which meets the specification's 200 uVrms.

Q over mismatch samples (attempt 1)
   A common-mode amplifier now drives the triode gates of the bp and lp output branches. Over 30 fixed-seed samples at tt and code 32 on the dev bench, Q ranged from 2.88 to 3.21 and bp and lp sat within -4.2 to +3.6 mV of vcm (1.76 mV sigma), while hp ranged from -34.8 to +27.8 mV (schematic). The ac bench's ten samples on the whole core with extracted integrators then gave Q from 2.93 to 3.31, with bp and lp within 5.7 mV of vcm (.ci/run on a fresh clone), which meets the specification's 2.4 to 3.6.

Common-mode amplifier margin at code 63
   With the I_B-referred string the branch current at code 63 is about 2.7 times that at code 32, and the bp and lp loops' crossover grows about as its square, to 3.3 MHz at code 63. With the amplifier's 1.35 Mohm load the phase margin there was 32, 25 and 37 degrees at tt, slow_cold and fast_hot and 30 to 42 degrees at the sf and fs crossings (cmfb_loop, schematic). Fix: 520 kohm, a gain near 11, which gives 57, 49 and 60 degrees at code 63 (cmfb_loop at codes 8, 16 and 63, schematic). The time constant at code 16, the lowest code that a search visits at the fast corners, is then 1.21 to 1.72 us for bp and 0.80 to 1.03 us for lp, and 3.5 to 5.2 us at code 8, against the plan's 1 us.

Common-mode amplifier time constant at code 16
   With the 520 kohm load the bp loop's time constant at code 16 was 1.21 to 1.72 us over tt, slow_cold and fast_hot and 2.43 us at sf_high, against the plan's 1 us, and a longer resistor cost margin at code 63. Cause: from code 16 to 63 the bp loop's transconductance grows 26 times at slow_cold while the amplifier's gain stays fixed. bp is also only 0.59 to 0.67 times as fast as lp at code 16, because hp sits 19 to 24 mV below vcm there and lowers the first integrator's branch current. A longer resistor has a second cost. Its poly parasitic (about 110 fF at 3 Mohm, half at each end) adds to the 110 fF of sense wiring in the drawn integrator and lowers the amplifier's output pole, which sets the margin at code 63. In scratch decks of cmfb_loop at slow_cold, 3 Mohm beside the new load gave 53 degrees at code 63 but left bp at 1.21 us at sf_high, and 10 Mohm fell to 41 degrees. Fix: the resistor is replaced by two weak-inversion diodes on one gate between sense and senseref, fed 2 to 1 from two unit fingers in series on vcm and vs. Their conductance follows the branch current (0.5 uS at code 16 and 2.2 uS at code 63 at slow_cold), so the amplifier's gain falls from about 31 to 9 over those codes. The amplifier gains a vs port and draws about 0.3 uA more at code 32 at slow_cold. cmfb_loop on the schematic with the integrators extracted then gave:

   .. list-table::
      :header-rows: 1

      * - corner
        - bp time constant at code 16 (us)
        - lp time constant at code 16 (us)
        - lowest bp or lp phase margin (degrees, at code 63)
      * - tt
        - 0.617
        - 0.407
        - 68.2
      * - slow_cold
        - 0.640
        - 0.401
        - 57.9
      * - fast_hot
        - 0.564
        - 0.380
        - 71.1
      * - sf_high
        - 0.943
        - 0.571
        - 71.3

   The other six crossings gave 0.41 to 0.66 us for bp at code 16 and 63.5 to 69.3 degrees for bp and lp. At code 8 bp is still 1.22 to 1.41 us at the three corners. A 1 mV mismatch between the two diodes moves bp by 0.08 mV at code 63 and 0.03 mV at code 32 (slow_cold), and the ac bench's ten samples at tt gave Q from 2.968 to 3.284 with bp within -2.5 to +4.5 mV and lp within -1.7 to +2.6 mV of vcm. hd3 at tt read -69.54 dBc at code 33. The lock bench at fast_hot ended at code 24 with f_o 1.0234 MHz (+2.34%), as with the resistor (code 24, +2.14%), and its largest node common-mode errors over the vote windows were 2.58 mV on bp and 2.52 mV on lp against 2.51 and 2.39 mV. Only the second window improved (bp from 2.51 to 1.71 mV). The other windows stayed near 1.4 to 1.7 mV, and the first window's peak came at the same instant (35.93 us) in both runs, so these errors are not set by the loop's time constant. At fast_hot code 63 the operating point of cmfb_loop needs source stepping after gmin stepping fails, and it converges there.

Q over mismatch samples at slow_cold and fast_hot (attempt 1)
   ``make mismatch`` ran the ac bench's ten fixed-seed samples at slow_cold and fast_hot on the design of the 99-minute fresh-clone run below, before the amplifiers' code-following load (extracted integrators). slow_cold gave Q from 2.77 to 3.09 and a peak gain from 0.94 to 0.99. fast_hot gave Q from 3.09 to 3.78, with one sample (3.78) above the specification's 3.6, and a peak gain from 1.04 to 1.21, beyond 1 dB in most samples, with bp and lp within 8.5 mV of vcm. Cause: fast_hot's nominal Q is 3.32 against the plan's 3.25, so the mismatch share of about 10% carries it past 3.6, and the peak gain follows Q because both come from the integrators' residual excess phase. Proposed next step: more R_z lead or a smaller spread of excess phase over the corners, with tt near 3.0 and slow_cold kept above 2.4 under mismatch.

Q over the corners (diagnosis for attempts 2 and 3)
   Scratch decks of the whole core's AC at each corner's trimmed code (33 at tt, 45 at slow_cold, 23 at fast_hot), built from the netlists of an earlier sign-off run with the integrators extracted, gave Q of 3.09, 2.90 and 3.34. The phase of bp over hp and of lp over bp at 1 MHz put both integrators 0.65 degree ahead at slow_cold, within 0.1 at tt and 0.5 to 0.6 behind at fast_hot. R_z C gives 1.82, 1.46 and 1.15 degrees of lead at slow_cold, tt and fast_hot, so the rest of the integrator lags 1.15, 1.38 and 1.68 degrees. Both follow the capacitor corner. A low C lowers the lead, and it also lowers the lock code and so the mirror current, which moves the mirror poles down. With R_z removed Q read 3.24, 3.40 and 3.60. Holding hp's common mode at vcm ideally moved Q by 0.06 or less, 0.2 pF more on each hp side raised it by 0.05 to 0.07, and mirrors shortened to l = 1.5 (NMOS) and 0.7 (PMOS) at the same W/L lowered every corner by 0.06 to 0.12 and left the spread at 0.37.

Q over mismatch samples at slow_cold and fast_hot (attempt 2)
   R_z grew from 133 to 178 ohm a side (l = 5 in each of its two segments). The same scratch decks gave Q of 2.75, 2.95 and 3.20 and a peak gain of 0.909, 0.980 and 1.064 at slow_cold, tt and fast_hot. With the mismatch spread of attempt 1 (up to 14% above nominal in Q and 9% in gain at fast_hot), fast_hot reaches about 3.65 and 1.16, so the attempt misses. Cause: R_z shifts every corner by about the same amount and leaves the spread of 0.45 between slow_cold and fast_hot.

Q over mismatch samples at slow_cold and fast_hot (attempt 3)
   R_z became a met1 resistor (res_generic_m1, w = 0.5, 201 ohm a side at tt), whose temperature coefficient of 3.2e-3 per kelvin cancels the resistor corner at slow_cold and fast_hot (387, 402 and 404 ohm per 1496 um segment at slow_cold, tt and fast_hot). The scratch decks gave Q of 2.76, 2.88 and 3.06 and a peak gain of 0.913, 0.956 and 1.019, which attempt 1's mismatch spread carries to at most 3.49 and 1.112 at fast_hot and to 0.891 at slow_cold, the edge of the peak_gain row. At ss, 105 C and 1.7 V with high passives the resistor is 44% above its tt value, and Q fell to 2.41 with a peak gain of 0.79 at code 59, against 2.81 and 0.93 with the poly R_z. The attempt is rejected, because its flat value holds only for the pairing of the resistor corner with temperature in slow_cold and fast_hot. The same decks put the present design's peak gain at 1.125 at ff, -40 C and 1.9 V with low passives (code 20), where the trim bench's own AC later read 1.121, inside the 1.122 of the peak_gain row by 0.001 (Crossings below). Next step: a lead that follows the lock G rather than R C, such as R_z drawn as a triode device whose conductance follows the pairs' G, which would hold the lead constant at lock and leave the units' own spread of about 0.5 degree.

Q over mismatch samples at slow_cold and fast_hot (amplifiers' code-following load)
   ``make mismatch`` ran again on the design of the 79-minute fresh-clone run, with the amplifiers' code-following load (schematic, integrators extracted). slow_cold gave Q from 2.80 to 3.07 and a peak gain from 0.940 to 0.995. fast_hot gave Q from 3.17 to 3.66 and a peak gain from 1.058 to 1.180, where sample 4 alone lies outside both the specification's 3.6 and the peak_gain row's 1.122, and every other sample is within both. bp and lp stayed within 5.4 mV of vcm and hp within 79 mV. On the design with a fixed amplifier load fast_hot had given 3.09 to 3.78 and 1.04 to 1.21. Which of the changes since then narrowed the spread was not isolated. The case still holds for one sample in ten, so the item stays open with the next step of attempt 3.

Q over mismatch samples at slow_cold and fast_hot (folded amplifiers)
   ``make mismatch`` on the design with the folded common-mode amplifiers (schematic, integrators extracted) gave Q from 2.78 to 3.10 and a peak gain from 0.920 to 1.000 at slow_cold, and Q from 3.17 to 3.70 and a peak gain from 1.048 to 1.185 at fast_hot, where sample 4 alone again lies outside both the specification's 3.6 and the peak_gain row's 1.122. bp and lp stayed within 3.6 mV of vcm and hp within 83 mV. The fold moved the worst sample from 3.66 to 3.70 and left the spread about as it was, so it is no attempt at this item.

Q and peak gain high with the drawn integrators
   With R_z at 92 ohm a side, set on the schematic, the trim bench with both integrators extracted read Q of 3.45 and a peak gain of 1.15 at fast_hot and Q of 3.21 at tt (a signoff run of this session, before the operating-point fix). Cause: the drawn unit lags 0.36 to 0.49 degrees more than its schematic, from wire capacitance on the mirror nodes, and Q and the peak gain both rise with the integrators' excess phase. Fix: R_z of 133 ohm a side (two 265 ohm segments), which gave Q of 3.07, 2.90 and 3.32 and a peak gain of 1.025, 0.963 and 1.108 at tt, slow_cold and fast_hot (.ci/run on a fresh clone).

Comparator input capacitance on the bp node
   The comparator came out at 0.44 pF a side instead of the 20 fF first assumed, which put bp 0.42 pF heavier than lp and raised Q by about 2%. Fix: the extra lp capacitor is 0.69 pF, the comparator input plus the centre of the output load.

Saturation margin of the PMOS stack at fast_hot (attempt 1)
   The last sign-off run's margins bench read -78.0, -44.5 and -89.8 mV at codes 0, 32 and 63 at fast_hot (extracted integrators), all in the gmr and hp-fed integrator units. Scratch operating points of the whole core, built from that run's netlists with the schematic integrator, showed three causes. The diode xmpdp and its cascode share V_SG of the diode between their two V_DSAT, and at code 32 that was 0.533 V against 0.321 and 0.211 V, so no pcas could hold both. At code 0 hp sat 57 mV below vcm, so the gmr pairs carried 0.06 uA a finger against 0.15 uA in the vcm-fed bias finger, and pcas fell far enough to put the cascode in triode. At code 63 xmpcp had 0.42 V against a V_DSAT of 0.51 V, because the ncas diodes took 1.48 V. In the first attempt one finger on each input replaced the vcm finger, the six PMOS cascodes grew from w = 3.75 to 11.25, the pcas diode became w = 0.42 l = 1.35, and ncas came from two separate lvt diodes (w = 0.84, l = 1.2). The scratch decks then gave +32.0 mV at fast_hot code 32, but -22.3 mV at code 0 in an NMOS cascode, and at code 63 an operating point with hp 0.39 V above vcm and integrator 1's xmpbcp in triode. Cause: the separate diodes lifted ncas at low current and let it rise too slowly at high current, so the NMOS mirrors could not follow hp upward once pcas followed the pair current. The attempt was rejected, and the next one kept a long diode for ncas.

Saturation margin of the PMOS stack at fast_hot (attempt 2)
   The PMOS change of attempt 1 with the original ncas diodes (two lvt devices of l = 5.5 with their gates on ncas) left xmpcp at -77.6 mV at fast_hot code 63 in the same scratch decks. With both devices shortened to l = 4.25 the decks gave +7.5, +32.0 and +28.1 mV at fast_hot codes 0, 32 and 63, and +22.0, +34.4 and +38.6 mV at ss, 105 C and 1.7 V with high passives, but -3.1 mV at slow_cold code 63 in integrator 2's NMOS output mirror. Cause: an lvt diode cannot put ncas low enough for xmpcp at fast_hot code 63 and high enough for the NMOS mirrors at slow_cold, where their needs differ by the triode drop and the threshold's spread.

Saturation margin of the PMOS stack at fast_hot (attempt 3)
   The ncas diodes of attempt 2 became regular-threshold nfet_01v8 devices of l = 3.25, which lift ncas by about 0.1 V at slow_cold and keep its slope. ota_core then no longer used vcm, so the attempt removed that port from ota_core and the integrator and from every deck that instantiates them. The margins bench, run alone at each corner by ``signoff sim`` with the integrators extracted (the last row at slow_cold with the temperature set to 105 C), read:

   .. list-table::
      :header-rows: 1

      * - corner
        - code 0 (mV)
        - code 32 (mV)
        - code 63 (mV)
        - current peaks (mV)
      * - tt
        - 72.7
        - 62.9
        - 72.9
        - -10.4
      * - slow_cold
        - 86.8
        - 76.9
        - 44.1
        - -24.3
      * - fast_hot
        - 9.2
        - 32.0
        - 34.1
        - -65.7
      * - ss, 105 C, 1.7 V, high passives
        - 71.1
        - 51.6
        - 25.4
        - -67.1

   With this attempt the DC margins held at every code and corner. The current peaks of the 200 mVpp sine still miss at every corner, though fast_hot improved from -133.2 mV and tt from -27.3 mV. At fast_hot the hp-fed units' diode and cascode both fall short at the peaks, because the low side's current drops to near code 0's while pcas follows the mean of both sides. At slow_cold and the hot slow crossing the NMOS mirrors of the integrators miss. The same changes moved the integrator's excess phase to -0.01, +0.28 and -0.25 degrees at tt, slow_cold and fast_hot (integrator_phase), the common-mode phase margin to 56.7, 48.9 and 59.5 degrees (cmfb_loop) and the output noise at fast_hot to 182.2 uVrms (noise), each from ``signoff sim`` with the integrators extracted. They were +0.09, +0.37 and -0.16 degrees, 57.2, 49.3 and 60.1 degrees and 180.2 uVrms before. Each unit spends two finger currents of twelve on pcas, against one of eleven before, about 9% more OTA current. The power bench was not run on this attempt.

   The trim bench at fast_hot (``signoff sim``, integrators extracted) then read code 23, f_o 0.9913 MHz (0.87%), no direction failure, Q of 3.403 and a peak gain of 1.1375, which misses the peak_gain row's 1.122 (3.317 and 1.108 before). The attempt is therefore not landed. Cause: the wider cascodes add lag in every unit and capacitance on hp, and Q and the peak gain rise with both. Next step: R_z from l = 3.4 to 4.2 a segment (about 164 ohm a side). AC of the whole core at the last sign-off run's trimmed codes (23, 34 and 44), with the R_z lengths edited in the extracted integrator, gave Q of 3.330, 3.058 and 2.863 and a peak gain of 1.113, 1.019 and 0.951 at fast_hot, tt and slow_cold, against 3.403, 3.134 and 2.943 and 1.1375, 1.045 and 0.979 with l = 3.4. The trim bench must confirm this at the three corners, and at ff, -40 C and 1.9 V with low passives, where the peak gain had only 0.001 to spare. The current peaks need more budget for the diode-side stack at low current, such as a narrower PMOS diode, with xmpcp's room at fast_hot code 63 checked again.

Saturation margin of the PMOS stack at fast_hot (attempt 4)
   Attempt 3's circuit was kept and the four R_z segments of the integrator were lengthened from l = 3.4 to 4.2, the step that the scratch AC of attempt 3 proposed. The layout script takes the segment length from the schematic, and ``signoff run`` on the integrator configuration passed with no DRC violation, an LVS match of 179 devices and 9 ports, and a unity-gain frequency of 0.996352, 0.78884 and 1.26461 MHz at tt, slow_cold and fast_hot on the extracted netlist. The trim bench then ran alone at fast_hot (``signoff sim signoff/arbitune.toml trim --corner fast_hot``) and at ff, -40 C and 1.9 V with low passives (``signoff sim benches/crossings.toml trim --corner ff_cold``), each on the schematic with the integrators extracted:

   .. list-table::
      :header-rows: 1

      * - corner
        - code (group)
        - f_o in MHz (error %)
        - Q
        - peak gain
        - direction failures
        - untrimmed f_o at codes 0, 32 and 63 (MHz)
      * - fast_hot
        - 23 (20)
        - 0.99417 (0.5832)
        - 3.3299
        - 1.1097
        - 0
        - 0.40588, 1.2159, 1.8735
      * - ff_cold
        - 20 (20)
        - 0.974 (2.5998)
        - 3.3811
        - 1.1312
        - 0
        - 0.39802, 1.3704, 2.379

   At fast_hot the bench met the fo_trim, q, peak_gain and trim_directions rows, with Q and the peak gain back near the 3.317 and 1.108 of the present design in the last sign-off run. At ff_cold it met fo_trim, q and trim_directions but missed the peak_gain row's 1.122 by 0.009, where the present design reads Q of 3.34 and a peak gain of 1.121 at the same code (Crossings). The attempt is therefore not landed, and the other benches (margins, trim at tt and slow_cold, noise, cmfb_loop, integrator_phase, vsbuf_loop, hd3, power and lock) were not run on it. Cause: the R_z step was sized from AC at the three main corners only. At ff_cold the PMOS change raises Q and the peak gain by more than the longer R_z takes back, and the 0.001 of room that the present design had there cannot absorb the rest. Next step: size the lead on ff_cold first, either a longer R_z with slow_cold's peak gain checked against the row's 0.891 or cascodes narrower than w = 11.25 that add less lag, and confirm it with the trim bench at ff_cold before the other corners.

Tuning path
-----------

Mixed-width PMOS copies off by 25%
   Copies of I_B made with different widths fell into different model bins. Fix: every copy repeats identical w = 2 fingers.

No current into the cmgen ladder
   The ports ib and vsq_hi cannot be one net in a subcircuit, so no current reached the ladder. Fix: equal 1.7 kohm tap resistors on both levels.

Wrong pair currents in the vsbuf bench
   The stand-in load's bulks were tied to a floating node named vss. Fix: bulks on the bench ground.

vsbuf pair in triode at code 63
   The open-loop gain fell to about 5 and the DC error reached 12 mV. Fix: output device w = 100 l = 0.35 and pair w = 4 l = 2.

vsbuf offset at fast_hot
   The offset was -6.6 mV because the mirror's two sides sat at different drain voltages. Fix: mirror load w = 16 l = 2, which keeps the error within 5 mV.

vsbuf phase margin at code 0, slow_cold
   53 degrees, from the low output gm at low current. Fix: a 4.8 uA pull-up, about 0.4 pF of Miller capacitance with a 6 kohm zero and 1.8 pF on vs.

A parameter named LN
   It clashed with ngspice's ``ln`` function and every device that used it failed to parse. Fix: renamed.

DAC string current at slow_cold
   The string drew 39.99 uA with 0.65 um segments. Fix: segments of l = 0.59 with the top and bottom resistors scaled to match.

Code span short at ss, 105 C and 1.7 V
   With segments of about 3.3 kohm the I_B-referred step reached only about 1.36 times the mid-code G at code 63 at ss, 105 C and 1.7 V with high passives (tuning-path dev bench, schematic), against 1.55. Cause: the step over the replica overdrive is lowest there, where the pair is deepest in strong inversion. Fix: segments of about 5.3 kohm (res_high_po_0p69, l = 10), which give 1.58 to 1.77 times at code 63 over the three corners and three crossings.

vsbuf pair in triode at the fast corners
   vsbuf's gain fell near 5 and the error of vs reached 15 mV at fast_hot code 63. Cause: with the bodies on the tail, the input pair's drains sat near 0.5 V above gates at 0.18 V with a low threshold, so the pair entered triode. Fix: bodies on vdd and a wider pair. The error is now 2.5 mV or less at the three corners and three crossings.

vsbuf loop-break artefact
   A 1 H break injected current into vs below about 10 kHz. Fix: 1 GH.

False phase lead from the vsbuf stand-in load
   With 175 stand-in fingers gated directly on vcm, vs coupled through their gate capacitance into vcm, through the replica into vsmid and through the tree into vdac, which looked like a right half-plane pole. Fix: the stand-in inputs sit on a buffered copy of vcm. The real filter shows no such path.

vsbuf margin at code 0
   52 degrees at code 0 with the light 12 pF filter, from the low output pole. Fix: a 9.6 uA pull-up, a 15 kohm zero resistor and a smaller decoupling capacitor.

vcm too slow after power-up at slow_cold
   In the trim bench at slow_cold (extracted integrators), test mode from the group above the answer kept bit 1 at code 50, about 8% above 1 MHz, so direction_failures read 1 and fo_trim was judged at 9.6%. A transient of that run showed vcm still at 0.60 V 10 us after reset release and 0.86 V at 20 us, against 0.92 V final, with bp and lp several hundred millivolts below it until about 22 and 26 us after release, so the first votes saw a filter that was not yet a bandpass. Cause: vcm, vsq_hi and vsq_lo hold about 10 pF of decoupling, and at power-up the cmgen copy of I_B (0.42 uA at slow_cold) charges them alone, about 25 us. Fix: a follower in cmgen charges vsq_hi from vdd until vcm comes within about 0.2 V of its final level above vs, where a wide sense device gated by vcm turns the follower off.

Lock path and tuner
-------------------

bp offset (attempt 1)
   bp's DC level is integrator 2's input offset, and it read 4.1 mV sigma over the ac bench's ten fixed-seed samples at tt. Scratch operating points of the whole core at each sample's trimmed code, from the same sign-off run's netlists with the integrators extracted, had each device group of both integrators doubled in area at the same W/L. The input pairs gave 4.25 mV sigma, the NMOS mirrors 3.92, the triode devices 4.05 and the PMOS mirrors 2.87, so the PMOS mirrors carry most of the offset and the input devices almost none. Growing the input devices, the remedy that the design review names, therefore cannot reach the plan's 4 mV at 3 sigma for both offsets together. The PMOS mirrors would need about ten times their area, which would lower their pole by the same factor and add several degrees of lag. The attempt is not landed. Next step: storing the offset of bp and the comparator together on the comparator before the search, with the input muted.

bp offset (attempt 2)
   The cmgen arms were lengthened from 120 to 160 um, which raised the square-wave step at slow_cold from 107.5 to 142.8 mV. The model bench at slow_cold (schematic, integrators extracted) then gave forced_q_offset_worst_pct of 2.44% against 4.32%, with the lock still at code 45, compression 0.9947 and cubic_ratio -0.328. The model's f_o table is small-signal, however, and a larger step raises bp's amplitude during the search, where the units' cubic term lowers the integrators' G and with it f_o. Scaling the model's f_o table by that term as a describing function (bp's fundamental, 4/pi of the step times the peak gain, on both integrators) was checked against the transistor search by replaying the block benches of the last sign-off run. It ends at codes 45, 34 and 24 at slow_cold, tt and fast_hot, as the lock bench does, where the small-signal model ends at 23 at fast_hot. Counted this way the longer arms gain nothing at slow_cold, because the largest 3-sigma offset that holds 4% at Q = 2.4 stays at 8.4 mV for a step of 107 or 143 mV, and at fast_hot, where the step grows to about 250 mV, the search ends at code 25, 5.1% from 1 MHz, with no offset at all. No step reached the 13.2 mV at any corner, since the amplitude that narrows the dead zone also adds compression. The change is not landed. Next step: the decision for a zero vote sum.

bp offset (attempt 3)
   Near the lock point an offset at bp splits the votes of rising and falling edges, so a decision inside the dead zone sums to zero. A zero sum kept the bit, which moved the lock up by half the dead zone, on top of the square wave's harmonic bias (+2.2% at Q = 2.4) and the compression above. The logic and the model's search now count a zero sum as above and clear the bit, which moves the lock down by the same amount, against those two. The step is unchanged. This departs from the rule of the architecture's Lock section, under which a zero sum keeps the bit so that the search's rounding down partly cancels the harmonic bias, because with the offsets of the mismatch samples the dead zone, not the rounding, sets the last decision.

   .. list-table::
      :header-rows: 1

      * - figure
        - slow_cold
        - tt
        - fast_hot
      * - forced_q_offset_worst_pct (model bench)
        - 1.25
        - 1.49
        - 0.02
      * - the same, zero sum keeping the bit (last sign-off run)
        - 4.32
        - 2.70
        - 2.54
      * - lock code, model bench
        - 45
        - 34
        - 23
      * - 13.2 mV at the model's own Q, worst % (replay)
        - 1.25 (was 2.47)
        - 1.49 (was 2.69)
        - 0.02 (was 0.02)
      * - forced Q and offset with compression counted, worst % (replay)
        - 1.25 (was 4.32)
        - 0.61 (was 4.77)
        - 2.54 (was 5.09)
      * - largest 3-sigma offset within 4% at Q = 2.4, mV (replay)
        - 34 (was 10.9)
        - 51 (was 18.3)
        - 58 (was 27.6)

   The model bench figures are from the schematic with the integrators extracted, and the model found no test-mode direction failure at any corner. The replay rows run the model's search on the block benches of the last sign-off run. The trim bench at slow_cold (schematic, integrators extracted) still ends at code 45, 1.0028 MHz (0.27%), with Q 2.897, peak gain 0.963 and no direction failure, the codes from the groups below and above being 43 and 48. The lock bench (same netlists) ends at code 24, 1.0214 MHz (2.14%), at fast_hot as before, and at code 44, 0.9841 MHz (-1.59%), at slow_cold, where it ended at 45 (0.27%) with a zero sum kept. Its last decision at code 45 therefore summed to zero, so code 45 sits inside the dead zone of the transistor search at slow_cold, while test mode decides it below with a negative sum. The logic bench passes its 536 checks against the model, and the flow has no violation, with 196.2 ns of setup and 0.19 ns of hold slack at its fast corner.

Comparator offset
   An lvt input pair needed too much area for the offset. Fix: nfet_01v8, which has 0.6 times the threshold mismatch for the same root area. Latch pairs of W 2 and an input pair of W 8 still gave 1.61 and then 1.05 mV sigma, so the cross-coupled pairs are W 4 L 1 and the preamplifier gain is 13.

False latch hysteresis
   The latch showed about 0.8 mV of hysteresis with the NAND latch loading it directly. Cause: ngspice's default reltol of 1e-3. Fix: every configuration sets reltol to 1e-4, and inverters in front of the NANDs give both latch outputs equal loads.

Comparator input capacitance through Miller
   Raising the preamplifier gain without a cascode took the input toward 800 fF. Fix: cascodes on the preamplifier. An lvt cascode then went into triode at slow_cold and the pole fell to 59 MHz, so the cascode is a narrow nfet_01v8 with more V_GS. The pole is now 167 MHz at slow_cold.

StrongARM input pair loading the preamplifier
   A W 16 pair cut the preamplifier pole. Fix: W 8.

Lock point above 4% at ff and 105 C (attempt 1)
   With cmgen arms of 120 um, the whole search at ff, 105 C and 1.75 V with low passives could end more than 4% above 1 MHz. A search keeps the highest code below its lock point, the f_o at which bp, sampled at the latch clock's rise after each rising edge of the square wave, changes sign from one code to the next, so it ends between the lock point less one code and the lock point. Square-wave runs of the core with the code frozen put the lock point there at 1.0457 MHz (+4.57%), with edge samples of -2.25 and +31.76 mV at codes 26 and 27 (f_o 1.0441 and 1.0681 MHz by AC), so code 26 lies 4.41% high (scratch ``signoff sim`` run of the lock point alone at that crossing, schematic with both integrators extracted). No row measured the lock point, and the searches at the four corners happened to end 2.0 to 3.4% from 1 MHz.

   Cause: the square wave's harmonic bias and the units' compression at its swing. The step is the replica current through fixed arms, so it follows I_B, and bp's fundamental reached 241 mV peak at that crossing against 125 mV at slow_cold. At code 24 there (0.9955 MHz), bp's edge sample over its peak read -0.308 with arms of 120 um, -0.177 with 60 um and -0.113 with 12 um (same kind of scratch runs), so about 1.3% of the lock point's 4.6% remains without swing and the rest grows with about the step squared. A shorter arm removes only part of what lies above that 1.3%, and it widens the dead zone that an offset at bp makes at slow_cold's smaller swing, so the arms were cut to 0.7 of their length, which about halves the compression.

   Fix: arms of 84 um. The hd3 bench now finds the lock point at every corner from square-wave runs at the codes around it (rows lock_point, at most 4% above 1 MHz, and lock_point_low, the lock point less one code step at most 4% below it), and benches/crossings.toml adds the supply ends that the crossings left out and ff, 105 C and 1.75 V (ff_hot_1v75). The trim bench's whole search and test mode end at code 25 there, 1.0197 MHz (+1.96%), and at ff, 105 C and 1.7 V, 1.0101 MHz (+1.01%), with no direction failure (``signoff sim benches/crossings.toml trim`` at those two, schematic with the integrator extracted). The lock points below come from an in-place ``signoff run`` of the sign-off configuration at the four corners and from ``signoff sim benches/crossings.toml hd3`` at the twelve crossings (schematic with the integrator extracted), where the hd3, cm_swing and replica_density rows also held and bp and lp stayed within 1.68 mV of vcm under swing:

   .. list-table::
      :header-rows: 1

      * - corner or crossing
        - lock point above 1 MHz (%)
        - f_o step between its codes (%)
        - lock point less that step (%)
      * - tt
        - 2.30
        - 2.08
        - +0.23
      * - slow_cold
        - 2.32
        - 1.86
        - +0.46
      * - slow_cold_low_rc
        - 2.18
        - 2.63
        - -0.45
      * - fast_hot
        - 2.92
        - 2.52
        - +0.40
      * - ss_hot
        - 2.86
        - 0.98
        - +1.89
      * - ss_hot_high_vdd
        - 2.40
        - 1.23
        - +1.17
      * - ss_cold_high_vdd
        - 2.25
        - 1.99
        - +0.25
      * - ff_cold
        - 1.02
        - 3.28
        - -2.25
      * - ff_cold_low_vdd
        - 1.40
        - 3.07
        - -1.68
      * - ff_hot_low
        - 3.23
        - 2.39
        - +0.84
      * - ff_hot_1v75
        - 3.16
        - 2.42
        - +0.74
      * - ff_hot_rc_high
        - 2.55
        - 1.63
        - +0.92
      * - sf_high
        - 2.29
        - 1.70
        - +0.59
      * - sf_low
        - 2.33
        - 2.53
        - -0.20
      * - fs_high
        - 2.42
        - 1.76
        - +0.66
      * - fs_low
        - 2.53
        - 2.61
        - -0.08

Crossings
---------

``make crossings`` runs each block's shortest bench and the trim bench through benches/crossings.toml at ss, 105 C and 1.7 V with high passives (ss_hot), ff, -40 C and 1.9 V with low passives (ff_cold), ff, 105 C and 1.7 V with low passives (ff_hot_low), and sf and fs at 1.8 V and 27 C with the passives high and low. It was run in parts on the schematic with the integrator extracted, and these are its figures.

.. list-table::
   :header-rows: 1

   * - bench
     - result
   * - vsbuf_loop
     - phase margin 74.75 to 80.07 degrees at all seven crossings, vs at code 63 from 0.162 to 0.176 V, DC error of vs within 3.0 mV
   * - bias_start
     - iref_ratio 1.000 at all seven
   * - integrator_phase
     - excess phase -0.16 to +0.39 degrees; sf_high (+0.39) lies outside the stretch row's 0.35
   * - cmfb_loop, 1.35 Mohm amplifier load
     - 30.6 to 41.6 degrees at every crossing, a miss of the 45 degree row. Mended by the 520 kohm load (design note above)
   * - cmfb_loop, 520 kohm
     - 53.3 to 63.2 degrees at all seven; bp time constant at code 16 from 0.89 (fs_low) to 2.43 us (sf_high)
   * - cmfb_loop, code-following diode load
     - 63.5 to 68.2 degrees at all seven; bp time constant at code 16 from 0.41 (fs_low) to 0.94 us (sf_high)
   * - trim, ss_hot (1.35 Mohm amplifier load)
     - code 59 (group 56), f_o 1.0231 MHz (2.31%), Q 2.82, peak gain 0.93, no direction failure
   * - trim, ff_cold (1.35 Mohm amplifier load)
     - code 20, f_o 0.9754 MHz (2.46%), Q 3.34, peak gain 1.118, no direction failure

The trim bench then ran at all seven crossings with the 520 kohm amplifier load (``signoff sim benches/crossings.toml trim``, three corners at a time after a first run of all seven together ran the machine out of memory, schematic with the integrator extracted). Every run met the fo_trim, q, peak_gain and trim_directions rows:

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - f_o in MHz (error %)
     - Q
     - peak gain
     - untrimmed f_o at codes 0, 32 and 63 (MHz)
   * - ss_hot
     - 59 (group 56)
     - 1.0231 (2.31)
     - 2.82
     - 0.931
     - 0.232, 0.697, 1.059
   * - ff_cold
     - 20 (group 20)
     - 0.9705 (2.95)
     - 3.34
     - 1.121
     - 0.378, 1.373, 2.385
   * - ff_hot_low
     - 26 (group 24)
     - 1.0338 (3.38)
     - 3.28
     - 1.095
     - 0.386, 1.174, 1.711
   * - sf_high
     - 46 (group 44)
     - 1.0074 (0.74)
     - 2.88
     - 0.956
     - 0.222, 0.762, 1.291
   * - sf_low
     - 24 (group 24)
     - 0.9983 (0.17)
     - 3.24
     - 1.085
     - 0.393, 1.200, 1.918
   * - fs_high
     - 43 (group 40)
     - 0.9965 (0.35)
     - 2.93
     - 0.975
     - 0.232, 0.796, 1.333
   * - fs_low
     - 23 (group 20)
     - 1.0105 (1.05)
     - 3.31
     - 1.106
     - 0.409, 1.243, 1.938

ff_cold's peak gain of 1.121 sits 0.001 inside the 1.122 of the peak_gain row. At ff_hot_low test mode ended one code above the nearest one (code 25, about 1.009 MHz by interpolation between codes 23 and 26), where a code moves f_o by about 2.4%. At ss_hot the lock sits four codes inside the top of the range.

``make crossings`` ran again on the design of the 79-minute fresh-clone run, with the amplifiers' code-following load (schematic with the integrator extracted, three corners at a time). Every trim run met the fo_trim, q, peak_gain and trim_directions rows:

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - f_o in MHz (error %)
     - Q
     - peak gain
     - untrimmed f_o at codes 0, 32 and 63 (MHz)
   * - ss_hot
     - 59 (group 56)
     - 1.0235 (2.35)
     - 2.82
     - 0.931
     - 0.239, 0.697, 1.060
   * - ff_cold
     - 20 (group 20)
     - 0.9755 (2.45)
     - 3.34
     - 1.117
     - 0.398, 1.374, 2.385
   * - ff_hot_low
     - 26 (group 24)
     - 1.0357 (3.57)
     - 3.28
     - 1.093
     - 0.402, 1.175, 1.713
   * - sf_high
     - 46 (group 44)
     - 1.0075 (0.75)
     - 2.88
     - 0.956
     - 0.234, 0.763, 1.291
   * - sf_low
     - 23 (group 20)
     - 0.9756 (2.44)
     - 3.25
     - 1.085
     - 0.411, 1.201, 1.919
   * - fs_high
     - 43 (group 40)
     - 0.9966 (0.34)
     - 2.93
     - 0.975
     - 0.240, 0.797, 1.333
   * - fs_low
     - 23 (group 20)
     - 1.0125 (1.25)
     - 3.31
     - 1.104
     - 0.422, 1.244, 1.939

The same run gave a vsbuf phase margin of 74.8 to 80.2 degrees, a common-mode phase margin of 63.5 to 68.2 degrees with bp's time constant at code 16 from 0.41 (fs_low) to 0.94 us (sf_high), a bias start-up ratio of 1.000 and an integrator excess phase of -0.16 to +0.39 degrees, where sf_high still lies outside the stretch row's 0.35. ff_cold's peak gain moved from 1.121 to 1.117, and ff_hot_low's error from 3.38 to 3.57% at the same code 26.

``make crossings`` ran again on the design with the folded common-mode amplifiers (schematic with the integrator extracted, three corners at a time), with the margins bench added and an eighth crossing, ff_hot_rc_high (ff, 1.9 V and 105 C with high passives), the fast end of the passives against the transistors. The slow end, ss at -40 C and 1.7 V with low passives, is now the sign-off corner slow_cold_low_rc. Every trim run met the fo_trim, q, peak_gain and trim_directions rows, and every margins run met cm_swing:

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - f_o in MHz (error %)
     - Q
     - peak gain
     - untrimmed f_o at codes 0, 32 and 63 (MHz)
     - bp and lp common mode over the test-mode votes (mV)
     - cm_swing (mV)
   * - ss_hot
     - 59 (group 56)
     - 1.0222 (2.22)
     - 2.82
     - 0.931
     - 0.238, 0.696, 1.059
     - 3.54
     - 2.73
   * - ff_cold
     - 21 (group 20)
     - 1.0056 (0.56)
     - 3.32
     - 1.111
     - 0.397, 1.370, 2.378
     - 1.63
     - 1.51
   * - ff_hot_low
     - 26 (group 24)
     - 1.0342 (3.42)
     - 3.28
     - 1.093
     - 0.402, 1.174, 1.709
     - 2.17
     - 1.97
   * - ff_hot_rc_high
     - 46 (group 44)
     - 1.0309 (3.09)
     - 2.89
     - 0.961
     - 0.232, 0.792, 1.291
     - 1.82
     - 1.23
   * - sf_high
     - 47 (group 44)
     - 1.0228 (2.28)
     - 2.87
     - 0.955
     - 0.233, 0.762, 1.288
     - 1.50
     - 1.00
   * - sf_low
     - 25 (group 24)
     - 1.0243 (2.43)
     - 3.23
     - 1.078
     - 0.410, 1.199, 1.915
     - 1.79
     - 1.66
   * - fs_high
     - 43 (group 40)
     - 0.9948 (0.52)
     - 2.93
     - 0.975
     - 0.240, 0.796, 1.331
     - 1.23
     - 1.18
   * - fs_low
     - 23 (group 20)
     - 1.0106 (1.06)
     - 3.31
     - 1.104
     - 0.422, 1.242, 1.936
     - 1.93
     - 1.79

The same run gave a vsbuf phase margin of 74.8 to 80.1 degrees, a common-mode phase margin of 59.9 to 64.5 degrees with bp's time constant at code 16 from 0.46 (fs_low) to 0.98 us (ff_hot_rc_high), a bias start-up ratio of 1.000, a replica density of 1.007 to 1.047 and an integrator excess phase of -0.16 to +0.39 degrees, where sf_high still lies outside the stretch row's 0.35. V_DS - V_DSAT at code 32 reads -42.3 mV at ff_hot_low and -29.7 mV at ff_hot_rc_high, and at the current peaks from -8.1 (ss_hot) to -129.0 mV (ff_hot_low) under the sine and from -150.8 (sf_high) to -387.0 mV (ff_hot_low) under the square wave at the searched code. The target ended with exit status 2, because the project row lock_corners reads the trim bench's whole search, which the trim bench runs only at the sign-off corners other than tt, so that row got no value at any crossing. The whole search was therefore not run at the crossings (pending crossings_whole_search).

Model
-----

The model (model/ and benches/model_bench.py) builds the filter's node equations from block benches and runs the tuner's search on them. Its failures while it was built:

vcm pulled by the held outputs
   The first integrator bench held its outputs with voltage sources tied to vcm and read vcm at 1.785 V and vs at 0.78 V. Cause: the units' DC output current flowed into vcm, which takes gate loads only. Fix: held nodes sit on an ideal copy of vcm.

vsbuf out of regulation with one unit
   With a single unit on vs, vs rose from 0.185 V at code 57 to 0.222 V at code 58, and G fell above code 58. Cause: vsbuf's output stage needs the current of the filter's fourteen units. Fix: the tuning-path bench carries all fourteen units.

A driven output in the forward sweep
   The integrator's forward admittance read 28 degrees of lag at 1 MHz. Cause: the held negative output kept an AC magnitude of 0.5 during the input sweep, so the output admittance added to the forward one. Fix: every held source starts at zero and is raised only for the output sweep. The lag is now 0.96 degrees, as in a single unit.

Operating point per code
   An operating point took about 5 s a code with the full tuning path, and a DC sweep point about 1.5 s, each with gmin stepping, so 64 codes with a differential sweep took 10 minutes. Fix: one DC sweep of the code on the tuning path and its loads, and the unit's G over code and input common mode on an ideal copy of vs and vcm (one unit, 2 s).

f_o at code 0 off by 6.8%
   At tt the model read 0.316 MHz at code 0 against the filter's 0.296 MHz, and 0.967 against 0.961 MHz at code 32 (model bench, extracted integrators). Cause: the nodes' common modes. At code 0 an operating point of the core puts hp 47.6 mV, bp 4.4 mV and lp 3.0 mV below vcm, and a unit's G there falls by about 1.1% a millivolt of input common mode (a 47.5 mV shift halves it). Fix: the tuning-path bench holds the filter's units at their nodes' common modes with each node's differential held near zero, and each unit's G is taken at its input node's common mode. The model then reads 0.299, 0.964 and 1.577 MHz at codes 0, 32 and 63 against 0.296, 0.961 and 1.577 MHz, 1.12% at worst.

Node common modes of a mismatch sample at the lowest codes
   In the model bench's twenty samples at tt, the node common-mode bench put bp 239 mV above vcm at code 0 in sample 1 and 534 mV in sample 7, and 15.7 mV in sample 3, beyond the unit's sweep of input common mode, so those runs failed, and in sample 4 the model's response at one code was no bandpass (phase 158 degrees at the peak). Cause: at the lowest codes the units' currents are small and the common-mode amplifier's range does not cover a sample's current mismatch, so the node drifts until the next stage's G moves with it. Fix in the model: the unit's G is swept over 0.35 V of input common mode either side, and a code that the model cannot solve is left out of its table, which fails a run only if a search visits it (model bench: ``model_codes_unsolved``). Whether the transistor filter drifts as far at code 0 is not measured.

No operating point at code 0 in a sample
   In sample 9 the transistor core found no operating point at code 0 (gmin and source stepping both failed). Fix: a mismatch sample compares the model with the filter at the model's lock code only (``fo_agree_at_code_pct``), and model_agreement is judged at the three corners' nominal runs.

A sample's model is not that sample's filter
   The block benches draw their own mismatch, so a sample's model is a part like the sample rather than the sample itself. Over the twenty samples at tt the model's search ended 0.10 to 1.46% from 1 MHz (``fo_trim_err_pct``), while the transistor filter at the model's code read 0.920 to 1.129 MHz (model bench in ``signoff sim``, samples 1 to 20 except 4, 7 and 9, which failed as described above before the fixes).

One time constant for a node's settling
   The settling bench's first fit took one exponential per code step and read 0.010 to 0.11 us at hp and 0.04 to 0.14 us at bp and lp at fast_hot, well below the 1.21 to 1.72 us that the common-mode loop bench gives for bp at code 16 (settling decks of the model bench at fast_hot, schematic with extracted integrators). Cause: a node settles in two parts. Its amplifier or the units' direct sense takes back a kick of about 1 mV a code within a microsecond, and a drift of a few tenths of a millivolt follows over the rest of the 8 us hold, which one exponential fitted to the whole hold leaves out. Fix: each step is fitted with a fast part below 0.7 us and a slow part from 0.7 to 20 us, and a time constant that runs to the end of its range is left out of the plant's table. The slow part is still not a clean exponential, and at codes 16 to 20 it outlasts the hold.

Model one code low at fast_hot
   The model's search ended at code 23 at fast_hot, where the lock bench's transistor search ends at 24 (the 99-minute fresh-clone run). Cause: the model took f_o from the small-signal AC at every code, while during the search bp carries the square wave's fundamental, about 4/pi of the drive times the peak gain, and every unit's G falls by its describing gain at that swing. The step is 187 mV at fast_hot against 107 mV at slow_cold, because it follows the replica's overdrive, so the loss is largest there. Fix: the plant's f_o during the search is the small-signal f_o times the unit's describing gain at bp's fundamental, and the small-signal f_o still judges the code reached. The unit's DC transfer is swept to 0.5 V so that it covers that swing, and a code whose swing runs beyond it is left unsolved. The describing gain at the lock code is 0.9799, 0.9909 and 0.9962 at fast_hot, tt and slow_cold, and the model bench (``signoff sim`` at each corner without samples, schematic with extracted integrators) then ends at codes 24, 34 and 45, as the lock bench's searches of the README's run do at fast_hot and tt. At fast_hot this puts the model's lock 2.76% above 1 MHz (small-signal f_o at code 24), the same figure as its stress search with Q forced to 2.4 and 3.6 and a 3-sigma offset, and half the step moves the lock to code 23 while one and a half steps move it to 25. The swing therefore costs about a code at the fast corners, a share that the plan's f_o budget leaves out; a step that does not grow with the overdrive at the fast corners would remove it.

Weight of the slow settling part in the search
   The slow part of each node's settling is fitted only roughly, and at codes 16 to 20 it outlasts the hold. Its weight in the model's figures was measured by replaying the model from the block-bench outputs of the 82-minute fresh-clone run below (its three corners and twenty samples at tt, schematic with extracted integrators), which reproduced each run's model code and forced_q_offset_worst_pct. With the slow part's time constants scaled by 0.5, 2 or 5 at every code, its kicks doubled, or the slow part removed, every run kept its lock code and the codes of its four searches with Q forced to 2.4 and 3.6 and a 3-sigma offset. Only a fixed time constant of 20 or 100 us at every code and node, which also slows the parts of hp and lp that fit at the range's lower end of 0.7 us, moved the lock by one code in three of the twenty samples, at worst to 2.15% from 1 MHz. So the fit's roughness leaves the model's figures unchanged, and the item is closed.

Drift with a frozen code
------------------------

``make drift`` runs the drift bench through benches/drift.toml at slow_cold, tt and fast_hot. At each corner the AC search on all six bits sets the code, which is then held while the corner's process and passives are simulated at -40, 27 and 105 C and at 1.7, 1.8 and 1.9 V. Its first run, on an earlier state of the design whose common-mode amplifiers had a fixed resistive load, gave 7.0% worst error, -3.5 to +7.5% drift, 7.5% over temperature and 5.4% over supply at fast_hot (code 23, 0.996 MHz at trim) and the same figures as below at slow_cold and tt. These are the figures of its run on the present design (schematic, integrator extracted).

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - f_o at trim (MHz)
     - worst error (%)
     - drift (%)
     - over temperature (%)
     - over supply (%)
   * - slow_cold
     - 44
     - 0.984
     - 14.6
     - -13.3 to +6.3
     - 16.0
     - 6.3
   * - tt
     - 33
     - 0.982
     - 8.9
     - -7.2 to +8.4
     - 12.0
     - 6.1
   * - fast_hot
     - 23
     - 0.998
     - 7.4
     - -3.5 to +7.6
     - 7.6
     - 5.3

f_o falls as the part warms and rises with the supply at every corner. The worst points are slow_cold's code at 105 C and 1.7 V (0.854 MHz) and the tt and fast_hot codes at -40 C and 1.9 V (1.065 and 1.074 MHz). The supply share alone is larger than the 4% less the trim error that the drift may take, and the reference voltage across R_B rises 3.6% from 1.7 to 1.9 V at tt (operating point of the bias cell), so the material of R_B cannot close the gap by itself.

Kit resistors over temperature
   From 27 C to -40 and 105 C at tt, ngspice gives -2.8 and +4.7% for res_high_po_0p69 (l = 165), -9.2 and +11.5% for res_generic_nd, -18.2 and +28.6% for res_iso_pw and -5.6 and +7.5% for res_generic_po, while res_xhigh_po_0p69 and res_generic_pd stay flat within 0.01%. The kit gives high_po's body tc1 = +0.514e-3 and its heads no coefficient, and xhigh_po's body tc1 = -2.47e-3 at 2 kohm/sq, the only negative coefficient among the kit's resistors. ngspice drops that coefficient, apparently because the body's resistance is an expression of its own voltage, so a compensated R_B cannot be shown in simulation here.

Frozen-code drift (attempt 1)
   R_B was res_high_po_0p69 l = 136 in series with res_xhigh_po_0p69 l = 4.3, 13.6 of 78.1 kohm, which the kit's coefficients hold within +0.8% from -40 to 105 C. In ngspice R_B moved -2.3 and +3.8% (against -2.8 and +4.7%), I_B was 0.855, 1.222 and 1.753 uA at slow_cold, tt and fast_hot, and bias_start read 1.000 at all three. The drift bench gave a worst error of 13.1, 8.3 and 5.8%, 15.4, 11.0 and 6.2% over temperature and 6.4, 6.1 and 5.3% over supply. Cause of the miss: simulation sees only the diluted high_po share, so the attempt cannot be judged in ngspice.

Frozen-code drift (attempt 2)
   R_B was 78 segments of res_high_po_0p69 l = 1, 77.7 kohm at tt, whose heads (41% of a segment) have no coefficient in the kit's model. R_B moved -1.7 and +2.8%, I_B was 0.863, 1.231 and 1.761 uA, and bias_start read 1.000 at all three corners. The drift bench gave a worst error of 12.8, 7.4 and 5.6%, 13.9, 9.8 and 5.1% over temperature and 6.3, 6.1 and 5.2% over supply, and the output noise at fast_hot was 180.15 uVrms against 180.22. Cause of the miss: dilution takes only part of the 1/R_B term, and the gain rests on the heads' unmodelled temperature behaviour, so the design keeps one resistor.

Frozen-code drift (attempt 3, a bound)
   R_B was res_xhigh_po_0p69 l = 24.8 alone, flat over temperature in ngspice only, so this is a bound and not a design. I_B was 0.804, 1.220 and 1.895 uA, and bias_start read 1.000 at all three corners. The drift bench gave a worst error of 9.6, 6.0 and 5.8%, 11.2, 6.5 and 2.4% over temperature and 6.5, 6.0 and 5.0% over supply. Even a flat R_B therefore leaves 11% at slow_cold, where the lock code lies above mid-code and its own ratio shrinks as the pair warms, and 5 to 6.5% over supply at every corner. The drift needs a reference current held against the supply and a repeat search by rst_n after a large change of temperature.

Layout
------

Contact spacing
   Stacked mcon on licon at 0.34 um pitch broke the 0.19 um mcon spacing. Fix: 0.36 um pitch for both.

Wiring counted under the capacitor plates
   Magic counts met4 over a MIM plate as wiring to the met3 bottom plate, although the top plate shields it, so full met4 covers gave about 535 fF a side on 12 pF. Fix: each column of plates is tied by a 2 um met4 strap.

Mirror nodes lag in the drawn unit
   The first placement (every NMOS, then every PMOS) made the extracted integrator lag 1.1 degrees more than its schematic at tt, almost all from wire capacitance on pmir_p and pmir_n. Fix: each side's mirrors are placed beside the input devices, nearest the input drain first, and local nets take the lowest tracks. A wider track pitch did not help.

Overlapping nwells
   Two PMOS groups met where one side's NMOS group came out empty, which broke the nwell spacing. Fix: neighbouring groups of one polarity are merged.

Parallel R_z segments drawn as one
   When R_z became two parallel segments a side, the script drew only the last one, and LVS read W = 5.73 against the schematic's merged 11.46. Fix: every segment of a side is drawn and joined.

CI time
-------

The first ``.ci/run`` of a fresh clone with the drawn integrator took 70 minutes on 8 cores, with other simulations of the same session sharing the machine for its first 25 minutes. The bench folders give these wall times: lock 54 minutes at tt and 35 at slow_cold and fast_hot, trim and power 40 each, hd3 7 to 8, ac 4 to 6 a sample, margins 2 to 6, bias_start 4, noise 2 to 3, vsbuf_loop and cmfb_loop 1 to 2, integrator_phase under one. A full-search transient alone takes about 28 minutes of one core and a test-mode transient about 13, and a larger maximum time step did not shorten them (9.5 minutes for 38 us at tt with 10 ns and with 25 ns), so the aim of 30 minutes is not met.

In the first fresh-clone run of the release that added the model, the model bench took about 4 minutes a run alone and 7 to 8 minutes a run beside the other benches, most of it in the node common-mode sweep, and its twenty samples at tt made the run's longest bench group together with lock and trim. That run was stopped after 63 minutes, because the pending list still held fo_trim_model, which its samples met; the flow took 2 minutes and the logic and reset benches under one. The next fresh-clone run took 93 minutes on 8 cores with three faults, within the 120 minutes allowed to CI and still far from the aim of 30. The one after it took 99 minutes. Its model bench ran two more decks a run for the common mode's settling, three decks at a time, because a first run of the seven crossings' trim benches together, with three whole-circuit transients of about 0.7 GB each, ran this 24 GB machine out of memory.

The fresh-clone run that made the present README's figures, the first with every long deck on KLU and the common-mode amplifiers' code-following load, took 79 minutes on 8 cores: 73 for the filter's rows, 5 for its three faults and under one for the integrator's configuration. One niced simulation of another attempt and a few short scratch decks shared the machine for its first 35 minutes. From the bench folders, the model took 9 to 17 minutes a sample and 4 to 7 a corner, 260 minutes of bench time over its 23 runs, each running up to three decks at once. The trim bench took 31 to 32 minutes a corner, the lock bench 47 at tt beside the rest and 15 at slow_cold and fast_hot nearly alone, power 18, the ac bench 1 to 5 a sample, hd3 4, margins 2 to 3 and the flow 2, and every other bench a minute or less. The rows run in their order, so the lock bench at slow_cold and fast_hot, which a project row needs, started 57 minutes into the run and held the machine with little else for its last quarter of an hour. The twenty model samples are now the largest share of the work, and the aim of 30 minutes is not met. A second fresh-clone run, with only documents changed and nothing else on the machine, printed every figure of the first to the last digit in 65 minutes: 59 for the filter's rows and 5 for its faults. There the lock bench took 36 minutes at tt and 14 to 15 at slow_cold and fast_hot, trim 22 to 24 a corner, power 16 and the model 6 to 12 a sample. The README's table and the datasheet's plots come from these two runs, whose figures are the same.


The next fresh-clone run, of the same circuits with only documents changed, took 82 minutes: 74 for the filter's rows, 6.5 for its faults and under one for the integrator's configuration, and it printed every figure of the README's runs again. Niced scratch decks of the solver experiments below shared the machine for about its first 40 minutes. Its folders show the lock bench at slow_cold and fast_hot starting 53 minutes into the run and ending at 75, with only those two transients running for most of that time. Cause: signoff starts a project row's runs only after the runs of every locked row, and the lock bench at those corners served the project row lock_corners alone. Fix: the trim bench, which the locked fo_trim row starts at every corner in the first minutes, runs the whole search at slow_cold and fast_hot beside its test-mode searches, and lock_corners reads it there (``trim.search_fo_err_pct``). The lock bench now runs at tt only, for the locked lock_typical row. The trim bench at slow_cold with this change (``signoff sim``, beside the faults of that run) took 19 minutes and printed code 44 and 1.5712% for the whole search and a largest bp and lp common-mode error of 2.88 mV, the lock bench's figures. The fresh-clone run of this change took 78 minutes: 67 for the filter's rows, 8 for its faults and under one for the integrator's configuration, with nothing else on the machine, and it printed every figure of the run before it to the last digit. The trim bench took 27 minutes at tt and 41 at slow_cold and fast_hot, where it now holds four whole-circuit transients at once, and ended 43 minutes into the run, with the lock bench at tt. The power bench's whole-search transient at tt then became the tail: the power row starts after the noise row, 49 minutes into the run, and took 20 minutes, 11 of them nearly alone. The model's 23 runs took 4 to 14 minutes each and ended at 58 minutes. Over the last four fresh-clone runs the same work took 65 to 82 minutes, so the change gains nothing that these runs can show by itself, and the aim of 30 minutes is not met.

The fresh-clone run of the folded common-mode amplifiers, the first with the fourth corner slow_cold_low_rc, without the power bench (its row reads the lock bench's transient) and with the margins bench's two square-wave transients, took 66 minutes on 8 cores and 483 CPU-minutes of user and system time (``/usr/bin/time -v`` around ``.ci/run``): 58 for the filter's rows, 6 for its faults and under one for the integrator's configuration. A niced ``make crossings`` shared its first 15 minutes until it was stopped, because the two together left under 2 GB of the machine's memory free. From the bench folders, the lock bench at tt took 39 minutes and the trim bench 29 at tt and 39 to 41 at the other three corners, where it holds the whole search beside its three test-mode transients, and all of these ran from the start. The model took 13 to 14 minutes a sample for the first six samples beside them and 6 to 8 after, and 4 to 7 minutes a corner. hd3 took 4 to 5 minutes, margins 4, the ac bench 1 to 3 a sample, the flow 2 and every other bench a minute or less. A second fresh-clone run, with only documents changed and nothing else on the machine, in a folder beside the shared documents so that the lock was compared, took 68 minutes and 490 CPU-minutes and printed every figure of the first to the last digit. The aim of 30 minutes and the 240 CPU-minutes that a 2-core machine can give CI are not met.

Solver of the long decks
   The whole-circuit transients and the model's tuning-path sweep ran on ngspice's default sparse solver. The full-search transient of the tt lock bench, rerun from the 99-minute run's folder with ``.options klu``, took 17.9 minutes of one core against about 28, with the same done time, final code and common-mode figures to every printed digit, and the model's tuning-path sweep took 5.9 against 8.2 minutes with its output within 1e-10 V (both beside other simulations of the session). The settling deck of the model agreed within 1e-10 V, while the 200 mVpp sine transient moved by 6.5 uV, a few percent of its third harmonic, so the sine decks stay on the default solver. Fix: the whole-circuit transients, the tuning-path sweep and the settling decks use KLU. The model bench on KLU then printed the same model code, fo_trim_err_pct, fo_agree_pct and forced_q_offset_worst_pct to every printed digit as the README's run at tt and in its samples 1 to 18 (``signoff sim`` of the model bench at tt, samples 19 and 20 stopped unfinished). The tuning-path sweep still starts dynamic gmin stepping at every one of its 64 codes, and neither a larger DC iteration limit (400) nor steps of 0.1 and 0.25 code avoided it.

Gmin stepping in the tuning-path sweep
   The tuning-path sweep is the longest deck of every model run, about 11 minutes in a fresh-clone sign-off run with the other benches beside it. Its log shows a failed Newton solve and dynamic gmin stepping at each of the 64 codes. A scratch copy of the tt sample 1 deck from that run showed the same fallback at codes 30.0 and 30.1, where no bit changes, so the failure does not come from the size of the code step. Newton did not converge from the previous point even with 1000 iterations. Without the filter's units the tuning path alone fell back at 10 of 21 codes, 2 of 21 with cmgen's start-up devices removed, and 1 of 21 without vsbuf. Skipping the first full Newton attempt (``noopiter`` with an iteration limit of 8) gave the same output within 1e-11 V in about 20% less time, a larger gmin factor or fewer gmin steps did not help, and disabling gmin and source stepping fell back to a transient operating point that found a singular matrix at the pcas node of integrator 1. None of these changes was adopted. Further scratch decks with the bits on fixed sources and only a dummy source swept, so that nothing in the circuit changed from point to point, still fell back at three of five points, and the solutions agreed within 10 nV, so Newton fails to re-converge from an exact solution. With vs held by a source and cmgen working, the same deck converged at every point without gmin stepping, while with vcm held by a source and vsbuf working it still fell back at three of five. The failure therefore needs vsbuf's loop with the fourteen units as its load, and it also needs the DAC: with vdac on a source it converged at every point after the first, while ideal bias currents in place of the bias block changed nothing. A 10 nS shunt on every node (``rshunt`` of 100 Mohm) made the deck with ideal bias currents converge at every point, which points at high-impedance nodes, but on the whole tuning-path deck the shunt still fell back at every code and moved vs by 0.12 V, so it is no fix. The DAC's switch tree has many such nodes. Each hangs from a tap through conducting switches that carry no DC current, so those devices sit at V_DS = 0, where the transistor model changes its source and drain. A 100 Mohm resistor from each of the tree's 62 inner nodes to ground, which gives those switches a current, did not remove the fallback in either deck. A larger pivot tolerance, a larger gmin and more iterations did not change it either. The cause is still open, and it is the first lead for shortening the model bench. A later round of scratch decks (copies of the tt sample 1 tuning-path deck, codes 28 to 33 only, each deck alone on one core) gave these results. A larger relative tolerance (1e-3), a larger absolute current tolerance (1e-10 A) and a larger voltage tolerance (1e-5 V) each still fell back at all six points, in the same time. Gmin stepping switched off so that source stepping took over converged in 151 s against 23 s. Holding every unit's and both integrators' pcas node on a source at 1.005 V (the operating point's mean) still fell back at every point, so the pcas node is not the cause. With the default sparse solver in place of KLU and node sets taken from a converged operating point at code 32, the first point converged by Newton alone, and steps of 0.1 code that change no bit then converged at every point with gmin and source stepping off, while the step to code 33, which changes bit 0, failed Newton. So on the sparse solver only a change of the bits defeats Newton, while on KLU a point fails even where no bit changes. A sweep in steps of 0.05 code on the sparse solver, so that each bit's ramp between codes takes several points, still fell back at 17 of its 101 points, at the two points after the first and at the one or two points after each ramp, and took 67 s for five codes against 23 s for the same five codes in whole steps. With the DAC's transmission-gate tree replaced in a scratch copy by an ideal selection of the same taps, the sparse solver converged by Newton at every code from 30 to 34 after the first, while the same deck with the transistor tree fell back at every code, and removing cmgen's start-up devices changed nothing; so in the whole tuning-path deck the fallback comes from the switch tree. Bit levels that ramp over nine points between codes, swept in steps of 0.1 code, still fell back at about one point in ten and ran far slower. The sweep stays on KLU with gmin stepping, whose output matches the sparse solver's, and the tree is simulated on transistors, because the model takes the DAC from the netlist that it is judged by. The model now solves the tuning path only at the codes that its searches visit, each from scratch with the same gmin stepping (Sign-off cost).

Sign-off cost
-------------

What each bench cost before the cut, from ``signoff sim`` of one bench at tt with at most three other simulations on the machine (schematic, integrators extracted): the model bench 6.2 CPU-minutes, of which the 64-code tuning-path sweep took 147 s, the two settling decks 104 s, the comparator deck 58 s, the unit deck 23 s, the integrator deck 10 s and the filter's AC at four codes 25 s; the trim bench 24.3 CPU-minutes, about 7 for each of its three test-mode transients; the lock bench 14.8; margins 5.7; hd3 2.4; ac 1.1 a sample; noise 0.8. signoff gives each bench one core (it sets OMP_NUM_THREADS to 1), while the model ran three decks at once and trim up to four.

Sign-off cost (attempt 1)
   Changes, each checked on one corner (tt) against the run before it:

   - The model simulates the tuning path only at the codes that its searches visit. Codes 0, 32 and 63 come first; then, round by round, each search (unsettled, settled, half and one and a half times the step, the four forced cases, and test mode) runs on what is simulated so far, a visit to a code not yet simulated stops it and asks for that code, and the round ends when no search asks for another. Each code is one operating point from scratch, about 2 s with its dynamic gmin stepping, which gave the sweep's values to the six digits printed (vs 0.370174 V at code 0 both ways). At tt this took 12 codes in 8 rounds, and every figure of the model bench equalled the 64-code run's to its last printed digit, except ``test_mode_starts``: test mode now starts from the answer's group and the groups on either side of it (3 starts) rather than from all 64 codes, and no row reads it. A unit test runs the rounds on a known f_o table and checks that every search ends where it ends on the whole table.
   - The comparator on its slow ramp now runs beside the reference alone, with its inputs about the tuning path's vcm at mid-code, and the square wave's delay at the gK gates comes from a 6 us deck of the tuning path with inmux, one unit and the comparator clocked beside them: 7 s each against 43 s for the one deck. The model at tt printed the same figures, except the comparator's clock-to-output delay (``cmp_delay_ns``), 1.889 against 1.899 ns, which no other figure uses; in the old deck the comparator's inputs followed vcm, which moved with the square wave's edges.
   - KLU also solves the core's AC and operating points, the model's integrator, comparator and drive decks and the margins transients. A core AC deck at tt gave f_o, Q and gain equal within 1e-9 in 4.5 s against 7.8 s; the integrator and comparator decks agreed within 1e-10. The margins figures at tt were equal to their last printed digit (fresh-clone run below). The hd3 bench's sine and the noise deck keep the default solver (Solver of the long decks).
   - Every bench runs its decks one at a time, within the one core that signoff gives it, the longest first.
   - The whole-circuit transients set ``xtrtol=7``. ngspice cuts the time-step tolerance trtol from 7 to 1 in any circuit that holds an XSPICE device, as d_cosim is, and 7 is what every analog deck here runs at. The test-mode transient at tt took 268 s against 414 s (scratch copies, each beside at most one other simulation) and printed the same done time, code, square-wave step and node common modes to their printed digits. The lock bench at tt took 9.1 CPU-minutes against 14.8 and printed the same code, done time, f_o, Q and gain, with the power 0.8560 against 0.8559 mW; its largest hp common-mode error over the votes moved from 7.99 to 8.76 mV and the bp and lp ones from 1.53 to 1.54 mV. No row reads these.
   - The whole-circuit transients stop 2 us after the search's last clock rather than 8 (the lock bench's stays 12 us for normal operation's power).
   - The trim bench's direction check now reads the whole search's six decisions against AC at each step's code: where that code's f_o lies more than 4% from 1 MHz, the bit must be kept below 1 MHz and cleared above it. The trim bench runs the whole search at every corner but tt (and at the crossings), where the lock bench runs it, so the project row trim_directions holds slow_cold, slow_cold_low_rc and fast_hot and the new row lock_directions holds tt. This replaces test mode from the groups below and above the trimmed one, two transients a corner. At fast_hot the search judged five of its six decisions, all right (trim bench, ``signoff sim``).
   - Tried and not used: device bypass (``.options bypass=1``) took the test-mode transient to 193 s on top of ``xtrtol`` and moved its common modes by up to 0.01 mV, and the lock's by up to 0.04 mV, but in scratch copies of the model's settling decks it moved the code-step kicks by up to 0.5 V, so it is used nowhere. A maximum step of 40 ns in the settling decks (against 20 ns) cut them by a quarter but moved the kicks by up to 1.5 mV. reltol = 1e-3 in a core AC deck gave the same f_o within 1e-10 but took longer (4.2 against 3.2 s), so the tolerance stays at 1e-4 everywhere. Skipping the first Newton attempt (``noopiter``) saved about 10% of a core AC deck and was not adopted.

   The fresh-clone ``.ci/run`` of this change (commit d120f05, empty HOME, alone on the machine) took 31.7 minutes and 202 CPU-minutes (user 11814 s and system 312 s), with SIGNOFF PASS on both configurations: 2.7 minutes of setup (1.6 of them installing the Python packages and 1 building the gm/ID tables three sweeps at a time), 25.0 for the filter's rows, 5.35 for its faults and 0.3 for the integrator's configuration. All eight cores were busy until 21.5 minutes; then the margins bench, which only project rows need and which signoff therefore starts last, ran alone at its four corners for 3.5 minutes. In the faults, signoff gives each of the three faults a third of the cores (two), so fourth_ga0's four model runs went two at a time. The CPU budget is met; the 30 minutes are missed by 1.7.

Sign-off cost (attempt 2)
   The margins bench's work moved into the hd3 bench, which a locked row starts in the middle of the run: the sine at f_o is the hd3 bench's own (on the default solver, as the margins bench had it before attempt 1), so the AC search and the sine are run once for both, and the common-mode swings, margins and density follow it. The merged bench at tt printed every figure of the two benches of the attempt-1 run to its last digit in 4.6 CPU-minutes against 5.6 for the two. The gm/ID tables are built one sweep a core.

   The fresh-clone run of attempt 2 (commit 2d64157, empty HOME, alone on the machine) took 30.7 minutes and 207 CPU-minutes (user 12071 s and system 351 s), with SIGNOFF PASS on both configurations and the figures of attempt 1's run: 0.9 minutes of setup (the Python packages took 14 s this time, 98 s in attempt 1), 24.6 for the filter's rows, 5.1 for its faults and 0.2 for the integrator's configuration. All eight cores were busy until 23.3 minutes, so the rows' time follows their total work, and on a full machine every deck ran 1.3 to 1.8 times slower than alone: the model's settling decks took 52 and 39 s in the rows against 29 and 28 s in the faults, where two runs shared the machine. The faults took 5.1 minutes: signoff gives each of the three faults two of the eight cores, so fourth_ga0's four model runs (141 to 162 s each) went two at a time. The 30 minutes are missed by 0.7.

Sign-off cost (attempt 3)
   An ngspice run spends about 1.4 s parsing the kit's models before its first analysis: the tuning-path deck of one code took 2.9 s, 1.4 of them before its operating point, and a core AC deck 3.2 s, 1.6 before. The model's tuning path now stays loaded in one ngspice session over its rounds (``spice.Session``, ngspice's pipe mode), which printed every figure of the model bench at tt to its last digit. A mismatch sample's model starts test mode from its own group only: a sample is judged by its search's error, and test mode from the neighbouring groups, a check of the model's plant that no row reads, runs at the four corners. Samples 1 and 2 then printed every figure of attempt 2's run but ``test_mode_starts``, from 9 and 11 codes in 6 rounds against 13 in 8.

   The fresh-clone run of attempt 3 (commit 6541298, empty HOME, alone on the machine) took 28.8 minutes and 194 CPU-minutes (user 11390 s and system 264 s), with SIGNOFF PASS on both configurations and every figure of the README's table as in attempts 1 and 2: 0.7 minutes of setup, 23.1 for the filter's rows, 4.9 for its faults and 0.1 for the integrator's configuration. Both targets are met. The table below is printed by tools/bench_times.py from that run's folders (``tools/bench_times.py build/signoff/arbitune build/signoff/integrator --total-cpu-min 194.2``, generated, not edited): a run's wall time runs from its command file to its log's last write, a command bench's CPU time is its own ``bench_cpu_min`` (its process and every ngspice run it waited for), a deck's CPU time is its wall time, one ngspice thread, and "other" is what the whole run's user and system time leaves beside the benches (setup, pytest, extraction, the checks).

   .. csv-table::
      :header: "budget line", "bench", "corner", "runs", "longest run, wall min", "CPU min"
   
      model, model, fast_hot, 1, 2.7, 2.7
      model, model, slow_cold, 1, 3.0, 3.0
      model, model, slow_cold_low_rc, 1, 2.9, 2.9
      model, model, tt, 1, 2.6, 2.6
      model, model, tt samples, 20, 3.2, 58.5
      trim, trim, fast_hot, 1, 17.5, 17.4
      trim, trim, slow_cold, 1, 17.9, 17.7
      trim, trim, slow_cold_low_rc, 1, 17.6, 17.4
      trim, trim, tt, 1, 5.8, 5.7
      hd3, hd3, fast_hot, 1, 4.4, 4.4
      hd3, hd3, slow_cold, 1, 4.5, 4.5
      hd3, hd3, slow_cold_low_rc, 1, 4.4, 4.4
      hd3, hd3, tt, 1, 4.4, 4.3
      lock, lock, tt, 1, 11.4, 11.3
      ac, ac, tt samples, 10, 1.2, 10.1
      decks, bias_start, fast_hot, 1, 1.3, 1.3
      decks, bias_start, slow_cold, 1, 1.4, 1.4
      decks, bias_start, slow_cold_low_rc, 1, 1.3, 1.3
      decks, bias_start, tt, 1, 1.3, 1.3
      decks, cmfb_loop, fast_hot, 1, 0.2, 0.2
      decks, cmfb_loop, slow_cold, 1, 0.3, 0.3
      decks, cmfb_loop, slow_cold_low_rc, 1, 0.2, 0.2
      decks, cmfb_loop, tt, 1, 0.2, 0.2
      decks, integrator_phase, fast_hot, 1, 0.0, 0.0
      decks, integrator_phase, slow_cold, 1, 0.0, 0.0
      decks, integrator_phase, slow_cold_low_rc, 1, 0.0, 0.0
      decks, integrator_phase, tt, 1, 0.0, 0.0
      decks, integrator_row, fast_hot, 1, 0.0, 0.0
      decks, integrator_row, slow_cold, 1, 0.0, 0.0
      decks, integrator_row, slow_cold_low_rc, 1, 0.0, 0.0
      decks, integrator_row, tt, 1, 0.0, 0.0
      decks, vsbuf_loop, fast_hot, 1, 0.4, 0.4
      decks, vsbuf_loop, slow_cold, 1, 0.7, 0.7
      decks, vsbuf_loop, slow_cold_low_rc, 1, 0.6, 0.6
      decks, vsbuf_loop, tt, 1, 0.4, 0.4
      noise, noise, fast_hot_temp_105, 1, 0.7, 0.7
      noise, noise, slow_cold_low_rc_temp_105, 1, 0.6, 0.6
      noise, noise, slow_cold_temp_105, 1, 0.7, 0.7
      noise, noise, tt_temp_105, 1, 0.6, 0.6
      flow, flow, tt, 1, 1.3, 1.7
      logic, logic, tt, 1, 0.1, 0.1
      logic, reset, tt, 1, 0.0, 0.0
      fault fourth_ga0, model, fast_hot, 1, 2.0, 2.0
      fault fourth_ga0, model, slow_cold, 1, 2.8, 2.8
      fault fourth_ga0, model, slow_cold_low_rc, 1, 2.4, 2.4
      fault fourth_ga0, model, tt, 1, 2.5, 2.5
      fault cmamp_mirror_long, cmfb_loop, fast_hot, 1, 0.2, 0.2
      fault cmamp_mirror_long, cmfb_loop, slow_cold, 1, 0.2, 0.2
      fault cmamp_mirror_long, cmfb_loop, slow_cold_low_rc, 1, 0.3, 0.3
      fault cmamp_mirror_long, cmfb_loop, tt, 1, 0.2, 0.2
      fault vote_sign, logic, tt, 1, 0.1, 0.1
   
   .. csv-table::
      :header: "budget line", "CPU min used", "budget, CPU min"
   
      model, 69.6, 80
      trim, 58.2, 60
      hd3, 17.6, 18
      lock, 11.3, 12
      ac, 10.1, 11
      decks, 8.4, 10
      noise, 2.7, 4
      flow, 1.7, 4
      logic, 0.1, 2
      fault fourth_ga0, 9.6, 12
      fault cmamp_mirror_long, 0.8, 2
      fault vote_sign, 0.1, 1
      other, 3.9, 24
      total, 194.2, 240

   The second fresh-clone run of attempt 3 (commit 24b3277: the same code with a test of the ngspice session and documents added, empty HOME) ran with one more whole-search transient beside it, the lock bench at tt by ``signoff sim`` started with it (12.8 CPU-minutes over 14.6 minutes). It took 32.0 minutes and 208 CPU-minutes (user 12212 s and system 271 s), with SIGNOFF PASS on both configurations and the same values.csv as the run alone: 0.8 minutes of setup, 26.5 for the filter's rows, 4.6 for its faults and 0.1 for the integrator's configuration. One more process on the full machine slowed the rows by 3.4 minutes, more than its own share of the cores, because the decks here are limited by memory more than by the cores: the same decks run 1.3 to 1.8 times slower on a full machine than alone. So the 240 CPU-minutes are met in all four runs of this work (194 to 208), and the 30 minutes alone (28.8) but not with the transient beside the run (32.0). After three recorded attempts this stays in signoff/pending (``ci_time``) with these figures. What sets the wall time is the total work of the filter's rows on a full machine (about 185 CPU-minutes, of which the model's 24 runs take 70, the trim bench's whole-search and test-mode transients 58 and the hd3 bench 18) and then the faults' 4.6 to 5.1 minutes, where fourth_ga0's four model runs go two at a time. The next levers are the model's settling decks (about 40% of a model run, and the most slowed on a full machine), the AC searches' one ngspice run a step (each spends half its time parsing the kit's models, as the tuning path did before its session), and the model runs of the fourth_ga0 fault.

   A last fresh-clone run of main after a refactor of the model bench's list of test-mode ends (commit 5118098, empty HOME, alone on the machine) took 28.6 minutes and 192 CPU-minutes (user 11255 s and system 249 s), with SIGNOFF PASS on both configurations and the same values.csv as attempt 3's runs.

   The fresh-clone run of commit 59286b3 (cmgen arms of 84 um and the lock point in the hd3 bench, empty HOME, alone on the machine) had not finished after 58 minutes, with its hd3 bench still running. This machine ran every deck about twice as slowly as the machine of the runs above: the model's twenty tt samples, whose decks the change left alone, took 5.5 to 7.2 CPU-minutes each against 2.9 on average in attempt 3, the lock bench 24.7 against 11.3 and the trim bench 34.1 to 34.8 at the corners against 17.4 to 17.7. The hd3 bench's lock point adds two to four 12 us square-wave runs and their AC runs at each corner, about as much work again as the bench had before. Every figure that run had printed equalled the in-place run's.

   The fresh-clone run of commit 98c7ebe (the circuits of 59286b3 with two datasheet paragraphs changed, empty HOME, alone on the machine) took 60.9 minutes and 350 CPU-minutes (user 20656 s and system 367 s), with SIGNOFF PASS on both configurations and a values.csv equal to the in-place run's of 59286b3 (whose logic rows are missing): about 1 minute of setup, 45.2 for the filter's rows, 14.4 for its faults and 0.2 for the integrator's configuration. tools/bench_times.py on its folder gives these CPU-minutes against the budgets:

   .. csv-table::
      :header: "budget line", "CPU min used", "budget, CPU min"

      model, 101.7, 80
      trim, 72.8, 60
      hd3, 78.8, 36
      lock, 12.3, 12
      ac, 15.5, 11
      decks, 24.7, 10
      noise, 5.3, 4
      flow, 2.3, 4
      logic, 0.1, 2
      fault fourth_ga0, 28.3, 12
      fault cmamp_mirror_long, 2.6, 2
      fault vote_sign, 0.1, 1
      total, 344.4 (benches only), 240

   The hd3 bench took 18.1 to 21.6 CPU-minutes a corner against 18 for all four corners in attempt 3, so the lock point's square-wave runs are the largest share of the rise. The lock bench (12.3) and the trim bench (20.8 to 22.9 at the three whole-search corners) ran within 1.3 times attempt 3's figures, while each model run took 5.9 to 7.9 CPU-minutes against about 2.9, so this machine's speed differed from the 59286b3 run's too.
