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
     - trim bench: ``fo_code0_mhz`` and ``fo_code63_mhz`` at every corner, and the fo_trim row at fast_hot. The unit-to-replica density at code 32 is not printed yet (pending ``density``).
   * - 2
     - The noise budget counted one OTA where the filter has fourteen units, so the 10 pF design gave 205 to 218 uVrms against 200.
     - serious
     - C is 12 pF a side with G at 37.7 uS, and the mirrors run at 0.45 or less of the input gm.
     - noise bench: the noise row at every corner at 105 C. The unit noise factor xi is not printed by a committed bench yet (pending ``xi``).
   * - 3
     - pfet_01v8 mirrors need about 1.3 V of source-gate voltage at slow_cold, which leaves the input devices in triode at 1.7 V.
     - serious
     - The OTA mirrors and the vsbuf input pair are pfet_01v8_lvt.
     - vsbuf_loop at slow_cold; the lock and trim benches fail if the filter does not work there. The V_DS - V_DSAT margins are not printed by a committed bench yet (pending ``margins``).
   * - 4
     - At slow_cold the square-wave step falls to about 70 mV and the undecoupled vsq nodes delay sq by 4 to 6 ns, so the f_o error reached 4.1 to 4.4% at low Q.
     - serious
     - 1 pF or more of MIM on vsq_hi and vsq_lo, a step of at least 100 mV at slow_cold, comparator offset within 2.6 mV at 3 sigma and 3 ns of skew including the sq path.
     - the fo_trim row at every corner. vsq_hi - vsq_lo, the sq-to-cmp_clk delay and the model's search at Q of 2.4 and 3.6 are not printed yet (pending ``vsq_step``, ``model``).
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
     - lock and trim benches: ``done_us``. The logic bench around the model is not built yet (pending done_time).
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
     - The trim bench also runs test mode from the groups below and above. The group below must keep both bits and the group above must clear bit 1. Where either fails, fo_trim is judged at the worst of the three end codes.
     - trim bench: ``direction_failures``, ``code_from_below`` and ``code_from_above`` at every corner.
   * - 12
     - The square wave follows the replica overdrive and reaches about 196 mV at fast_hot, where gain compression moves the lock point by up to 3%.
     - serious
     - Hold the step near 100 mV at every corner and add compression to the budget and the model.
     - open (pending ``vsq_step``). The step measured 102, 136 and 179 mV at slow_cold, tt and fast_hot in the tuning-path testbench, and the compression itself was not simulated.
   * - 13
     - With the code frozen after a search at -40 C, warming to 105 C leaves f_o about 8% low, and no bench trims at one temperature and measures at another.
     - serious
     - A repeat search by an rst_n pulse, with the largest temperature and supply change allowed before it, derived from a bench that trims at one extreme and measures at the other.
     - open (pending ``retrim``). The case holds and is larger than estimated: a slow part trimmed at -40 C to 1.016 MHz reads 0.823 MHz at 105 C with the code frozen, and a fast part trimmed at 105 C reads 0.883 MHz at -40 C (AC at the trimmed code, schematic).
   * - 14
     - The filter's own offset at bp adds to the comparator's and widens the dead zone to 0.9 to 1.6%, against 0.43% budgeted.
     - serious
     - One offset limit for integrator 2 and the comparator together, and integrator 2's offset in the model's mismatch samples.
     - open (pending ``bp_offset``). Not simulated yet.
