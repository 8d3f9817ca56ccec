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

Q over mismatch samples at slow_cold and fast_hot (attempt 1)
   ``make mismatch`` ran the ac bench's ten fixed-seed samples at slow_cold and fast_hot on the design of the README's run (extracted integrators). slow_cold gave Q from 2.77 to 3.09 and a peak gain from 0.94 to 0.99. fast_hot gave Q from 3.09 to 3.78, with one sample (3.78) above the specification's 3.6, and a peak gain from 1.04 to 1.21, beyond 1 dB in most samples, with bp and lp within 8.5 mV of vcm. Cause: fast_hot's nominal Q is 3.32 against the plan's 3.25, so the mismatch share of about 10% carries it past 3.6, and the peak gain follows Q because both come from the integrators' residual excess phase. Proposed next step: more R_z lead or a smaller spread of excess phase over the corners, with tt near 3.0 and slow_cold kept above 2.4 under mismatch.

Q over the corners (diagnosis for attempts 2 and 3)
   Scratch decks of the whole core's AC at each corner's trimmed code (33 at tt, 45 at slow_cold, 23 at fast_hot), built from the netlists of the README's sign-off run with the integrators extracted, gave Q of 3.09, 2.90 and 3.34. The phase of bp over hp and of lp over bp at 1 MHz put both integrators 0.65 degree ahead at slow_cold, within 0.1 at tt and 0.5 to 0.6 behind at fast_hot. R_z C gives 1.82, 1.46 and 1.15 degrees of lead at slow_cold, tt and fast_hot, so the rest of the integrator lags 1.15, 1.38 and 1.68 degrees. Both follow the capacitor corner. A low C lowers the lead, and it also lowers the lock code and so the mirror current, which moves the mirror poles down. With R_z removed Q read 3.24, 3.40 and 3.60. Holding hp's common mode at vcm ideally moved Q by 0.06 or less, 0.2 pF more on each hp side raised it by 0.05 to 0.07, and mirrors shortened to l = 1.5 (NMOS) and 0.7 (PMOS) at the same W/L lowered every corner by 0.06 to 0.12 and left the spread at 0.37.

Q over mismatch samples at slow_cold and fast_hot (attempt 2)
   R_z grew from 133 to 178 ohm a side (l = 5 in each of its two segments). The same scratch decks gave Q of 2.75, 2.95 and 3.20 and a peak gain of 0.909, 0.980 and 1.064 at slow_cold, tt and fast_hot. With the mismatch spread of attempt 1 (up to 14% above nominal in Q and 9% in gain at fast_hot), fast_hot reaches about 3.65 and 1.16, so the attempt misses. Cause: R_z shifts every corner by about the same amount and leaves the spread of 0.45 between slow_cold and fast_hot.

Q over mismatch samples at slow_cold and fast_hot (attempt 3)
   R_z became a met1 resistor (res_generic_m1, w = 0.5, 201 ohm a side at tt), whose temperature coefficient of 3.2e-3 per kelvin cancels the resistor corner at slow_cold and fast_hot (387, 402 and 404 ohm per 1496 um segment at slow_cold, tt and fast_hot). The scratch decks gave Q of 2.76, 2.88 and 3.06 and a peak gain of 0.913, 0.956 and 1.019, which attempt 1's mismatch spread carries to at most 3.49 and 1.112 at fast_hot and to 0.891 at slow_cold, the edge of the peak_gain row. At ss, 105 C and 1.7 V with high passives the resistor is 44% above its tt value, and Q fell to 2.41 with a peak gain of 0.79 at code 59, against 2.81 and 0.93 with the poly R_z. The attempt is rejected, because its flat value holds only for the pairing of the resistor corner with temperature in slow_cold and fast_hot. The same decks put the present design's peak gain at 1.125 at ff, -40 C and 1.9 V with low passives (code 20), where the trim bench's own AC later read 1.121, inside the 1.122 of the peak_gain row by 0.001 (Crossings below). Next step: a lead that follows the lock G rather than R C, such as R_z drawn as a triode device whose conductance follows the pairs' G, which would hold the lead constant at lock and leave the units' own spread of about 0.5 degree.

Q and peak gain high with the drawn integrators
   With R_z at 92 ohm a side, set on the schematic, the trim bench with both integrators extracted read Q of 3.45 and a peak gain of 1.15 at fast_hot and Q of 3.21 at tt (a signoff run of this session, before the operating-point fix). Cause: the drawn unit lags 0.36 to 0.49 degrees more than its schematic, from wire capacitance on the mirror nodes, and Q and the peak gain both rise with the integrators' excess phase. Fix: R_z of 133 ohm a side (two 265 ohm segments), which gave Q of 3.07, 2.90 and 3.32 and a peak gain of 1.025, 0.963 and 1.108 at tt, slow_cold and fast_hot (.ci/run on a fresh clone).

Comparator input capacitance on the bp node
   The comparator came out at 0.44 pF a side instead of the 20 fF first assumed, which put bp 0.42 pF heavier than lp and raised Q by about 2%. Fix: the extra lp capacitor is 0.69 pF, the comparator input plus the centre of the output load.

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

Comparator offset
   An lvt input pair needed too much area for the offset. Fix: nfet_01v8, which has 0.6 times the threshold mismatch for the same root area. Latch pairs of W 2 and an input pair of W 8 still gave 1.61 and then 1.05 mV sigma, so the cross-coupled pairs are W 4 L 1 and the preamplifier gain is 13.

False latch hysteresis
   The latch showed about 0.8 mV of hysteresis with the NAND latch loading it directly. Cause: ngspice's default reltol of 1e-3. Fix: every configuration sets reltol to 1e-4, and inverters in front of the NANDs give both latch outputs equal loads.

Comparator input capacitance through Miller
   Raising the preamplifier gain without a cascode took the input toward 800 fF. Fix: cascodes on the preamplifier. An lvt cascode then went into triode at slow_cold and the pole fell to 59 MHz, so the cascode is a narrow nfet_01v8 with more V_GS. The pole is now 167 MHz at slow_cold.

StrongARM input pair loading the preamplifier
   A W 16 pair cut the preamplifier pole. Fix: W 8.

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

Drift with a frozen code
------------------------

``make drift`` runs the drift bench through benches/drift.toml at slow_cold, tt and fast_hot. At each corner the AC search on all six bits sets the code, which is then held while the corner's process and passives are simulated at -40, 27 and 105 C and at 1.7, 1.8 and 1.9 V. These are the figures of its first run (schematic, integrator extracted).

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
     - 0.996
     - 7.0
     - -3.5 to +7.5
     - 7.5
     - 5.4

f_o falls as the part warms and rises with the supply at every corner. The worst points are slow_cold's code at 105 C and 1.7 V (0.854 MHz) and the tt and fast_hot codes at -40 C and 1.9 V (1.064 and 1.070 MHz). The supply share alone is larger than the 4% less the trim error that the drift may take, and the reference voltage across R_B rises 3.6% from 1.7 to 1.9 V at tt (operating point of the bias cell), so the material of R_B cannot close the gap by itself.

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

The ``.ci/run`` of a fresh clone that made the README's figures took 70 minutes on 8 cores, with other simulations of the same session sharing the machine for its first 25 minutes. The bench folders give these wall times: lock 54 minutes at tt and 35 at slow_cold and fast_hot, trim and power 40 each, hd3 7 to 8, ac 4 to 6 a sample, margins 2 to 6, bias_start 4, noise 2 to 3, vsbuf_loop and cmfb_loop 1 to 2, integrator_phase under one. A full-search transient alone takes about 28 minutes of one core and a test-mode transient about 13, and a larger maximum time step did not shorten them (9.5 minutes for 38 us at tt with 10 ns and with 25 ns), so the aim of 30 minutes is not met.

In the first fresh-clone run of the release that added the model, the model bench took about 4 minutes a run alone and 7 to 8 minutes a run beside the other benches, most of it in the node common-mode sweep, and its twenty samples at tt made the run's longest bench group together with lock and trim. That run was stopped after 63 minutes, because the pending list still held fo_trim_model, which its samples met; the flow took 2 minutes and the logic and reset benches under one. The next fresh-clone run, which made the README's figures, took 93 minutes on 8 cores with three faults, within the 120 minutes allowed to CI and still far from the aim of 30. The run that made the present README's figures took 99 minutes. Its model bench ran two more decks a run for the common mode's settling, three decks at a time, because a first run of the seven crossings' trim benches together, with three whole-circuit transients of about 0.7 GB each, ran this 24 GB machine out of memory.

