Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan, and a second set of cases was found later by reading the plan. Each row gives the failing case, its severity, the fix and the bench figure or test that shows it. A row whose cover is not built yet says so, and its item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With vcm 50 mV above the replica's diode, units ran 1.56 times the replica density at mid-code, and at fast_hot the search pinned at code 0 with about +8% error.
     - serious
     - The replica's gate is on vcm and its drain is vsq_lo, with vsq_hi and vsq_lo symmetric about vcm. The lock must fall 3 LSB inside either end of the code range.
     - trim bench: ``fo_code0_mhz`` and ``fo_code63_mhz`` at every corner, and the fo_trim row at fast_hot. hd3 bench (headroom part, benches/margins.py): ``density_code32`` at every corner (project row replica_density, 0.95 to 1.05).
   * - 2
     - The noise budget counted one OTA where the filter has fourteen units, so the 10 pF design gave 205 to 218 uVrms against 200.
     - serious
     - C is 12 pF a side with G at 37.7 uS, and the mirrors run at 0.45 or less of the input gm.
     - noise bench: the noise row at every corner at 105 C. noise bench: ``xi`` and ``unit_g_us`` of one unit at 1 MHz and 105 C.
   * - 3
     - pfet_01v8 mirrors need about 1.3 V of source-gate voltage at slow_cold, which leaves the input devices in triode at 1.7 V.
     - serious
     - The OTA mirrors and the vsbuf input pair are pfet_01v8_lvt.
     - vsbuf_loop at slow_cold; the lock and trim benches fail if the filter does not work there. hd3 bench (headroom part, benches/margins.py): the smallest V_DS - V_DSAT of every input and mirror device at codes 0, 32 and 63 (pending ``margins`` for the misses).
   * - 4
     - At slow_cold the square-wave step falls to about 70 mV and the undecoupled vsq nodes delay sq by 4 to 6 ns, so the f_o error reached 4.1 to 4.4% at low Q.
     - serious
     - 1 pF or more of MIM on vsq_hi and vsq_lo, a step of at least 100 mV at slow_cold, comparator offset within 2.6 mV at 3 sigma and 3 ns of skew including the sq path.
     - the fo_trim row at every corner. trim bench: ``vsq_step_mv`` and ``sq_delay_ns``. model bench: ``forced_q_offset_worst_pct``, the model's full search with Q forced to 2.4 and 3.6 and a 3-sigma offset of integrator 2 and the comparator together, which ends 0.68, 1.23 and 2.76% from 1 MHz at tt, slow_cold and fast_hot in the run that made the README's figures, with a vote sum of zero clearing the bit.
   * - 5
     - The output load and comparator input sit on the bp node and move Q by +2.5%, and the hp-node limit of 85 fF could not be met, so the Q shares summed past 20%.
     - serious
     - The bp capacitors are smaller than the lp ones by the comparator input plus 0.25 pF, and the hp node's design limit is 130 fF at 12 pF.
     - ac bench: ``q`` (0.5 pF a side) and ``q_unloaded``; the q and q_mismatch rows.
   * - 6
     - One LSB moves G by 1.1% at code 63 and 3.5% at code 0 and 1.9 V, not 1.6 to 2.2%.
     - minor
     - The tuning path and the f_o budget use the corrected step.
     - trim bench: ``fo_code0_mhz`` and ``fo_code63_mhz`` at every corner.
   * - 7
     - Code 63 at fast_hot draws about 85 uA from vsbuf, which was sized for 70 uA.
     - minor
     - vsbuf sinks up to 100 uA.
     - vsbuf_loop at fast_hot and code 63, with ``vs_error_mv``.
   * - 8
     - A settle of 16 cycles left about 3 mV of ringing after a 16-code step.
     - minor
     - The settle is 24 cycles, so a full search ends at 76 us and test mode at 36 us.
     - lock and trim benches: ``done_us``; logic bench: ``done_us`` (row done_time) and the full search's code against the model's.
   * - 9
     - Above about 2.03 MHz the third harmonic of the square wave reads "below" and a step there keeps its bit.
     - minor
     - f_o at code 63 stays below 1.9 MHz at fast_hot.
     - trim bench: ``fo_code63_mhz`` at fast_hot.
   * - 10
     - 1 degree of excess phase in each integrator raises Q by about 12%, and strong-inversion mirrors put their poles at 20 to 40 MHz.
     - serious
     - R_z cancels the excess phase at tt, and the mirror poles stay at 50 MHz or above at slow_cold.
     - integrator_phase bench: ``excess_deg`` at every corner (a stretch project row at 0.35 degrees an integrator), and the q row at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The AC search fixes bits 5 to 2 from the true f_o, so a comparator that never decides keeps both searched bits and test mode still reports a small error.
     - serious
     - Each of the whole search's six decisions is checked against AC at the code that its step tried: where that code's f_o lies more than 4% from 1 MHz, the bit must be kept below 1 MHz and cleared above it. The trim bench runs the whole search at every corner but tt and the lock bench at tt. Where the trim bench finds a failure, fo_trim is judged at the worse of the test-mode and whole-search ends. (Until the sign-off's cost was cut, the trim bench ran test mode from the groups below and above instead, two more transients a corner.)
     - trim bench: ``direction_failures`` at slow_cold, slow_cold_low_rc and fast_hot (row trim_directions) and at the crossings (row crossing_directions of ``make crossings``), lock bench: ``direction_failures`` at tt (row lock_directions), both with each step's ``step*_code``, ``step*_fo_mhz`` and ``step*_kept``. tests/test_measure.py feeds the check a comparator that never decides, in both directions, and a swapped decision.
   * - 12
     - The square wave follows the replica overdrive and reaches about 196 mV at fast_hot, where gain compression moves the lock point by up to 3%.
     - serious
     - Hold the step near 100 mV at every corner and add compression to the budget and the model.
     - The trim bench prints the step (``vsq_step_mv``), which still grows with the replica overdrive because the architecture keeps it as the replica current through fixed arms. The model takes the unit's compression at the step from its DC transfer (model bench: ``compression``, 0.992 at fast_hot), and its search ends at the same code with half and one and a half times the step (``code_at_half_step``, ``code_at_one_and_a_half_step``).
   * - 13
     - With the code frozen after a search at -40 C, warming to 105 C leaves f_o about 8% low, and no bench trims at one temperature and measures at another.
     - serious
     - A repeat search by an rst_n pulse, with the largest temperature and supply change allowed before it, derived from a bench that trims at one extreme and measures at the other.
     - open (pending ``retrim``). drift bench (``make drift``, outside CI, on the present design): with the code frozen after the search, f_o is up to 14.6, 8.9 and 7.4% from 1 MHz over -40 to 105 C and 1.7 to 1.9 V at slow_cold, tt and fast_hot. The datasheet states the repeat search by rst_n.
   * - 14
     - The filter's own offset at bp adds to the comparator's and widens the dead zone to 0.9 to 1.6%, against 0.43% budgeted.
     - serious
     - One offset limit for integrator 2 and the comparator together, and integrator 2's offset in the model's mismatch samples.
     - open (pending ``bp_offset``). ac bench: integrator 2's offset ``bp_offset_mv`` over the ten samples; model bench: ``bp_offset_mv`` and ``cmp_offset_mv`` of each mismatch sample, which the model's search takes. No common limit is set.

Review of the revised plan and of the first design's runs
----------------------------------------------------------

The plan was revised for noise, common mode, the tuning path and drift, and read again, and the first design's own benches were run outside CI at the crossings of the specification's ranges and at slow_cold and fast_hot for the whole search.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A lower mirror share with a 100 mV sense leaves 0.38 V at 1.7 V for a PMOS copy and cascode that need 0.60 to 0.75 V at the current peaks, and a vcm-gated sense taking 100 mV saturates at 1.9 times its DC current.
     - serious
     - The noise margin comes from C of 30 pF (five input fingers a side) at the first unit's mirror densities, and bp and lp get a common-mode amplifier each.
     - hd3 row and fo_trim at every corner; ac bench: ``cm_hp_mv``, ``cm_bp_mv`` and ``cm_lp_mv``. hd3 bench (headroom part, benches/margins.py): ``margin_peak_mv`` at the current peaks of the 200 mVpp sine and ``margin_code0_mv`` to ``margin_code63_mv`` at DC, at every corner (stretch row saturation_margin). Open: the peaks read below zero at every corner and fast_hot's gmr cascode is in triode at DC (pending ``margins``), and the lock transient's peaks are not printed.
   * - 16
     - Five input fingers a side leave integrator 2 about 5 mV of offset at 3 sigma, which with the comparator's 2.6 mV widens the dead zone past the f_o budget at Q of 2.4.
     - serious
     - Integrator 2's offset and the comparator's are printed over the mismatch samples and the model draws both. The input devices of both integrators grow in area if the model's stress search misses 4%.
     - ac bench: ``bp_offset_mv`` over the ten samples at tt; model bench: both offsets in each of its twenty samples, and ``forced_q_offset_worst_pct``, within 4% at every corner since a vote sum of zero clears the bit, while the offset itself still misses the plan's figure (pending ``bp_offset``). Scratch operating points over the same ten samples found that doubling the input devices' area leaves the offset unchanged and that the PMOS mirrors carry it, so the input devices were not grown (design notes, bp offset).
   * - 17
     - fast_hot read Q of 3.34, and the mismatch share of 8% takes a fast_hot part to 3.61, while q_mismatch runs only at tt.
     - serious
     - About 20% more R_z lead, so that the corners straddle 3.0, and mismatch samples at slow_cold and fast_hot as well.
     - q row at every corner. Ten samples at slow_cold and fast_hot are a make target (``make mismatch``, outside CI): Q from 2.80 to 3.07 at slow_cold and from 3.17 to 3.66 at fast_hot, one sample above 3.6, so the case still holds at fast_hot (pending ``q_mismatch_corners``). More R_z lead shifts every corner alike, and a met1 R_z fails at ss, 105 C and 1.7 V (design notes, attempts 2 and 3).
   * - 18
     - A frozen code does not hold f_o over the specified range: a slow part trimmed at -40 C read 0.823 MHz at 105 C.
     - serious
     - vsmid stays on a vdd divider and only the step is I_B-referred. A temperature-compensated R_B and a drift bench follow.
     - open (pending ``retrim``). drift bench (``make drift``): three attempts at a compensated R_B in the design notes, none within 4%.
   * - 19
     - The gate charge of the larger gK inputs closes the two square-wave levels by 8.4% at each edge with 1 pF, and the fundamental lags by 1 to 2 ns.
     - minor
     - 4 pF or more on vsq_hi and on vsq_lo.
     - trim bench: ``vsq_step_mv`` and ``sq_delay_ns`` (the delay of the square wave's fundamental at the gK gates behind cmp_clk) at every corner.
   * - 20
     - The hp limit, the input current and the output-load share were figures for 12 pF.
     - minor
     - The plan gives 330 fF against 500 fF, five fingers at about 3 uA a side and 0.5%.
     - ac bench: ``cm_hp_mv``. The hp node capacitance itself is not printed by a committed bench.
   * - 21
     - With a vdd-referred DAC the codes spanned 0.216 to 2.355 MHz at ff, -40 C and 1.9 V with low passives and the trim bench ended 13.2% off, and at ss, 105 C and 1.7 V with high passives the search pinned at code 63 at 0.948 MHz.
     - serious
     - An I_B-referred step around a vdd-referred anchor, so that codes 0 to 63 span at least 0.65 to 1.55 of the mid-code G.
     - trim bench at every corner and at the crossings (``make crossings``, recorded in the design notes), with ``fo_err_pct`` and f_o at codes 0, 32 and 63, and the whole search's ``direction_failures`` at every corner but tt.
   * - 22
     - The node common modes settled with a time constant near 5 us, so at slow_cold the full search kept bit 4 and ended at +5.3%, two codes above test mode.
     - serious
     - A common-mode amplifier on each of bp and lp, and the full search on transistors at slow_cold and fast_hot.
     - the whole search at slow_cold and fast_hot in the trim bench (project row lock_corners), with ``search_cm_bp_mv`` and ``search_cm_lp_mv`` over the vote windows, and the lock bench's ``cm_bp_mv`` and ``cm_lp_mv`` at tt.
   * - 23
     - The peak gain was 1.054 at tt, 1.133 at fast_hot and 0.80 to 1.93 over the mismatch samples.
     - minor
     - The common-mode amplifiers, and the peak gain held within 1 dB of unity.
     - trim bench: ``gain`` at every corner (project row peak_gain); ac bench: ``gain`` over the samples.
   * - 24
     - With the middle tap anchored, vs at code 63 fell to 0.098 V at ff, 105 C and 1.7 V, where neither vsbuf's output device nor the string's sink stays saturated.
     - serious
     - The code-63 tap is anchored at about 0.16 V, the replica's current returns through its own I_B sink, and vsbuf sinks about 475 uA.
     - vsbuf_loop: ``vs_code63_v``, ``vs_error_code63_mv``, ``sink_code63_ua`` and ``pm_deg`` at every corner, and at ff, 105 C and 1.7 V in the crossings run.
   * - 25
     - The direct triode sense cannot reach a 1 us common-mode time constant on 30 pF, and a sense small enough saturates at the current peaks.
     - serious
     - One common-mode amplifier each for bp and lp, driving the triode gates of that node's output branches.
     - cmfb_loop: the phase margin, DC gain and unity-gain frequency of each amplifier's loop; lock bench (tt) and trim bench (slow_cold and fast_hot): the bp and lp common-mode errors of the whole search.
   * - 26
     - An I_B-referred step does not move G by the same ratio at every corner, because the pair moves toward weak inversion when cold.
     - serious
     - The span is required only at the corners that need it, and the drift bench measures the ratio term.
     - trim bench: f_o at codes 0, 32 and 63 at every corner and crossing. drift bench: 11.2% over temperature at slow_cold even with R_B held flat (attempt 3 in the design notes, pending ``retrim``).
   * - 27
     - Step 2 of every search runs 10 us at code 48, about 1.2 mW, which the power budget omitted.
     - minor
     - The power row takes the larger of the search's average and normal operation, and the bench prints the step.
     - lock bench at tt: ``search_mw``, ``normal_mw``, ``step2_code`` and ``step2_mw`` from its own transient.
   * - 28
     - A 650 ohm segment is mostly contact head, whose spread and missing temperature coefficient move the step by +13% and -18% against R_B.
     - minor
     - One copy of I_B through segments of about 3.3 kohm, heads under 15%.
     - the segments are about 5.3 kohm (res_high_po_0p69, l = 10), heads about 8%, because 3.3 kohm missed the span at ss, 105 C and 1.7 V. trim bench: f_o at codes 0, 32 and 63 at every corner. The step I_B R_s is not printed by a committed bench.
   * - 29
     - The diode-side triode gates sit on vcm while the branch current grows with the code, so a sense sized at slow_cold mid-code runs out of room at tt code 48 and at ss, 105 C and 1.7 V.
     - serious
     - The sense is sized at the largest I / (vcm - V_T)^2 over the corners, crossings and visited codes.
     - hd3 bench (headroom part, benches/margins.py): ``triode_code0`` to ``triode_code63`` and ``triode_peak`` (V_DS / (V_GS - V_T) of every triode sense device) at every corner. The diode-side triode gates of the bp and lp units take the amplifier's reference node, which sits -14 to +83 mV from vcm rather than 0.3 V above it.
   * - 30
     - At ss, 105 C and 1.7 V the PMOS output copy and cascode need 0.82 to 1.07 V against 0.82 V available at the lock code.
     - serious
     - The PMOS stack is designed at that crossing, at the lock code and code 63.
     - trim bench at ss, 105 C and 1.7 V with high passives (crossings run, recorded in the design notes: code 59, 2.35%). It is not kept as a row of the sign-off configuration, to hold CI time.
   * - 31
     - 2.6 kohm segments reach only 1.41 times the mid-code G at ss, 105 C and 1.7 V.
     - minor
     - About 3.3 kohm a segment, and the datasheet limits test mode to a code_in within two groups of the answer.
     - trim bench: f_o at codes 0, 32 and 63 at every corner and crossing.
   * - 32
     - The search's step at code 48 reaches about 1.27 mW and the search averages about 1.0 mW.
     - minor
     - The power row is the average, and the datasheet gives the step.
     - lock bench at tt: ``step2_mw`` beside ``search_mw`` and ``normal_mw``.
   * - 33
     - 33 uS on 30.7 pF is a 0.93 us time constant, and the slowest case is a low visited code at ff and -40 C.
     - minor
     - A loop time constant of 1 us or less at each corner's lowest visited code.
     - cmfb_loop: each loop's time constant at codes 8, 16 and 63 at every corner. In the run that made the README's figures, bp reads 0.56 to 0.64 us and lp 0.38 to 0.41 us at code 16, the lowest code that the full search visits at the three corners, and bp reads 1.22 to 1.41 us at code 8, which only test mode reaches. The crossings run read bp from 0.41 to 0.94 us at code 16 (design notes, common-mode amplifier time constant).
   * - 34
     - With the sense cut back, hp's sixteen branches leave 15 to 20 mV at the worst of ten samples, though hp's error cancels in omega_o and Q.
     - minor
     - hp is held within its swing's headroom, and bp and lp within 15 mV.
     - ac bench: ``cm_hp_mv``, ``cm_bp_mv`` and ``cm_lp_mv`` over the ten samples at tt.

Production margins and sign-off cost
------------------------------------

Once every locked row was met, the plan's production margins and the cost of the sign-off were reviewed once more against the specification, the plan and the built netlists, and a crossing run outside CI added one case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - ff, 105 C and 1.7 V ended test mode at +3.57%, about 2% of it from compression at the square wave's swing, which no finer step removes.
     - serious
     - Compression enters the lock's error budget, the square-wave step follows the code in use, and a sampling delay, if used, centres the whole error band.
     - not built yet (pending ``lock_margin``).
   * - 36
     - ss, 105 C and 1.7 V already locks at code 59 of 63, so a uniform string cannot halve the step, and the global mismatch of the tuning path moves every unit at once with no mismatch run where the range ends bind.
     - serious
     - The span holds each end's lock plus 3 sigma of the global spread, the replica and bias pair grow, the step is finer where the locks fall, and mismatch runs at both range ends.
     - not built yet (pending ``lock_margin``).
   * - 37
     - A triode R_z at the capacitors' output end has no gate room at slow_cold.
     - serious
     - R_z goes between each capacitor's bottom plate and vss as an NMOS triode device gated from a copy of a unit finger's current.
     - not built yet (pending ``q_mismatch_corners``).
   * - 38
     - A cascoded reference removes well under half of the frozen code's supply drift.
     - serious
     - Split the supply term with forced-I_B and forced-vs sweeps first, then cut the largest share.
     - not built yet (pending ``retrim``).
   * - 39
     - Deleting the power bench would leave the locked power row without a figure, and the CPU budget did not close.
     - serious
     - The power row reads ``lock.power_mw`` from the lock bench's own transient at tt, and each bench gets a CPU budget.
     - lock bench: ``power_mw``, the larger of ``search_mw`` and ``normal_mw``, with ``step2_mw`` beside them. The model simulates the tuning path only at the codes that its searches visit (model bench: ``model_codes_simulated``, ``model_tuning_rounds``), every command bench prints its own ``bench_cpu_min``, and tools/bench_times.py lists every bench run of a sign-off folder against the budgets that sum to 240 CPU-minutes (design notes, Sign-off cost, with the table from the fresh-clone run, 194 CPU-minutes). The 30 minutes are met alone on the machine but not with one more whole-search transient beside the run (pending ``ci_time``).
   * - 40
     - At ss, -40 C and 1.7 V with low passives the whole search ended at code 0, 59.8% from 1 MHz, with bp and lp 140 to 320 mV from vcm in every vote, and a 200 mVpp sine at f_o read -11.8 dBc.
     - serious
     - The common-mode amplifiers' PMOS tails had 63 mV against a vdsat of 69 mV there, so the pairs rectified the differential swing into a common mode at 2 f_o that pumped the integrators. The pairs are now NMOS with tails to vss and PMOS folds (design notes, common modes pumped at slow_cold_low_rc), and slow_cold_low_rc is a corner of the sign-off.
     - hd3 bench (headroom part, benches/margins.py): ``cm_swing_mv``, the largest bp and lp common-mode error under the 200 mVpp sine at f_o and the square wave at mid-code and at the searched code (row cm_swing, 15 mV, every corner), with ``margin_peak_mv`` and ``margin_square_peak_mv`` beside it; trim bench: the whole search at slow_cold_low_rc (row lock_corners) and ``test_cm_error_mv`` over the test-mode votes at every corner and crossing.
   * - 41
     - Both edge columns of the capacitor array belong to one side, which gives the sides a systematic capacitance difference.
     - minor
     - Dummy plates at both edges, or an order whose edge columns belong one to each side, at the next drawing work.
     - not built yet (pending ``mim_edge_columns``).
   * - 42
     - ff, 105 C, 1.75 V: the whole search ended 4.41% high, below a lock point 4.57% high.
     - serious
     - cmgen arms of 84 um, 0.7 of the step.
     - hd3 bench, rows lock_point and lock_point_low; trim bench at ff_hot_1v75, row crossing_lock.
