arbitune datasheet
==================

arbitune is a fully differential gm-C bandpass biquad with its own start-up tuning loop, for SKY130. It is built as a KHN state-variable filter from fourteen identical OTA units, two common-mode amplifiers and two integrating cap_mim_m3_1 arrays of 30 pF a side, and it centres itself on a 1 MHz reference derived from a 4 MHz clock.

Operation
---------

Every unit has a tail-less nfet_01v8_lvt input pair of five 0.5 um fingers a side, with its sources on the shared node vs, which vsbuf drives from a 6-bit res_high_po tap string. Lowering vs raises every unit's overdrive and so G and f_o together, while Q and the peak gain are unit ratios and track the code. A replica input finger in cmgen sets vcm one V_GS above the string's middle tap, so at code 32 every unit runs at the replica's current density and its G follows the constant-gm bias resistor R_B.

The string carries a copy of the bias current I_B through equal segments of the same resistor type as R_B, and its code-63 tap is held near 0.087 of vdd by a divider. One code therefore moves vs by I_B R_s, which follows the replica's overdrive, and codes 0 to 63 span from about 0.3 times the mid-code G to 1.6 to 1.8 times it at every corner and crossing (tuning-path testbench, schematic). The bp and lp nodes each have a common-mode amplifier that compares the node with vcm through NMOS difference pairs folded into PMOS sources and drives the triode gates under the output branches of the integrator on that node. The pairs' tails sink to vss, so at the lowest supply and the highest bias current they keep their current under the full signal swing and pass none of it to the common-mode loop. The amplifier's load is a pair of diodes fed from a copy of two unit input fingers, so its gain falls as the code raises the branch current. This holds the loop's phase margin at code 63, where the loop's crossover is highest, and keeps its time constant within 1 us at the lowest code that a search visits. The hp node is held by the units' own triode sense.

After rst_n is released the tuner waits 64 clock cycles, then runs six steps of 24 settle and 16 decide cycles. In each step the inmux drives the filter with a 1 MHz square wave of plus and minus (vsq_hi - vsq_lo), the comparator samples bp at the eight square-wave edges, and a vote is counted at each edge: plus one at a rising edge when bp is positive and at a falling edge when bp is negative. A positive sum means f_o is above the lock point and clears the step's bit. A sum of zero clears it too, because near the lock point an offset at bp splits the votes of the rising and falling edges, and clearing the bit there moves the lock down against the square wave's harmonic bias. The search therefore ends at its lock point or up to one code below it. The lock point lies above 1 MHz by the square wave's harmonic bias and by the units' compression at the square wave's swing, which grows with the step (74 to 129 mV over the corners), and it lies 2.18 to 2.92% above 1 MHz at the corners and 1.02 to 3.23% at the twelve crossings of the supply, temperature and process ranges (hd3 bench). After the last step done is asserted, tune falls, the inmux returns the filter to inp and inn, and the code is held until rst_n falls again.

In test mode (test_en high at reset release) bits 5 to 2 are taken from code_in and only bits 1 and 0 are searched. Test mode therefore ends inside the group that code_in names, and it meets the specification's 4% only when that group holds the code that a full search reaches (the trim bench takes the group from an AC search of bits 5 to 2 at 1 MHz). Started from any other group, it ends at that group's code nearest the answer, one to four codes from it when the group lies next to the answer's, where one code moves f_o by 0.98 to 3.28% over the corners and crossings (hd3 bench, schematic with the integrators extracted). The group must also lie within two groups (eight codes) of the answer, and that bound only keeps the search away from the false lock near 2 MHz: at the fast corners and at slow_cold_low_rc (1.984 MHz) code 63 lies near or above 2 MHz, where the square wave's third harmonic sits near the filter's peak and the edge votes read "below" again, so a test mode started far above the answer can return a wrong code with done asserted. A full search never visits such a code.

Timing
------

.. list-table::
   :header-rows: 1

   * - phase
     - clk cycles at 4 MHz
     - time
   * - start-up wait after reset release
     - 64
     - 16 us
   * - each step, settle
     - 24
     - 6 us
   * - each step, eight decisions
     - 16
     - 4 us
   * - full search to done
     - 304
     - 76 us
   * - test mode to done
     - 144
     - 36 us

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, one supply for analog and logic
   * - inp, inn
     - input
     - signal input, common mode at vcm, driven from 1 kohm a side or less
   * - bpp, bpn
     - output
     - bandpass output, common mode at vcm, 0 to 0.5 pF a side
   * - vcm
     - output
     - common-mode reference for the driver, gate loads only
   * - clk
     - input
     - 4 MHz
   * - rst_n
     - input
     - active low, the search starts at its release
   * - test_en, code_in[5:0]
     - input
     - test mode and its start code, read at the first clock edge after reset release
   * - code[5:0], done
     - output
     - the code in use, and the end of the search

Characteristics
---------------

The figures are from the sign-off run quoted in the README: transistors on the schematic, both integrators from the extracted layout (capacitance only), and the tuner as RTL in d_cosim. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -40 C, high resistance and capacitance), slow_cold_low_rc (ss, 1.7 V, -40 C, low resistance and capacitance) and fast_hot (ff, 1.9 V, 105 C, low resistance and capacitance).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - slow_cold
     - slow_cold_low_rc
     - fast_hot
     - limit
   * - f_o before trim, code 32 (MHz)
     - 0.959
     - 0.757
     - 1.203
     - 1.218
     -
   * - f_o at codes 0 and 63 (MHz)
     - 0.307, 1.575
     - 0.227, 1.330
     - 0.400, 1.984
     - 0.408, 1.854
     -
   * - f_o error after test-mode trim (%)
     - 2.22
     - 2.02
     - 1.98
     - 0.41
     - 4
   * - code after trim
     - 35
     - 46
     - 25
     - 23
     -
   * - f_o error after the full search (%)
     - 2.22 (code 35)
     - 2.02 (code 46)
     - 1.98 (code 25)
     - 2.13 (code 24)
     - 4
   * - lock point above 1 MHz, and the lock point less one code step (%)
     - 2.30, +0.23
     - 2.32, +0.46
     - 2.18, -0.45
     - 2.92, +0.40
     - 4, -4
   * - Q at the trimmed code
     - 3.07
     - 2.89
     - 3.24
     - 3.32
     - 2.4 to 3.6
   * - peak gain at the trimmed code
     - 1.021
     - 0.959
     - 1.078
     - 1.105
     - 0.891 to 1.122 (1 dB)
   * - HD3, 200 mVpp differential at f_o (dBc)
     - -64.0
     - -56.3
     - -58.2
     - -64.8
     - -36
   * - output noise, 0.5 to 2 MHz at 105 C (uVrms)
     - 165.8
     - 154.1
     - 180.3
     - 179.9
     - 200
   * - unit noise factor xi at 1 MHz, 105 C
     - 8.65
     - 9.20
     - 8.80
     - 8.45
     -
   * - vsq_hi - vsq_lo (mV)
     - 99
     - 74
     - 84
     - 129
     -
   * - delay of the square wave's fundamental at the gK gates behind cmp_clk (ns)
     - 1.31
     - 1.32
     - 1.51
     - 1.45
     -
   * - largest bp and lp common-mode error under the 200 mVpp sine and the square wave (mV)
     - 1.21
     - 0.57
     - 0.87
     - 2.05
     - 15
   * - unit-to-replica current density at code 32
     - 1.015
     - 0.987
     - 0.983
     - 1.032
     - 0.95 to 1.05
   * - supply power at 1.8 V, larger of search and normal operation (mW)
     - 0.829 (search), 0.786 (normal)
     -
     -
     -
     - 1.2

Over ten fixed-seed mismatch samples at tt, Q ranges from 2.96 to 3.27, the peak gain from 0.975 to 1.042, bp and lp stay within 2.8 mV of vcm, hp within 50.2 mV, and bp's DC offset (integrator 2's input offset) ranges from -8.4 to +4.5 mV. Ten samples at fast_hot (``make mismatch``, outside CI, extracted integrators, run on the design before the square-wave arms were shortened to 84 um, whose AC figures at the four corners lie within 0.3% of today's) give Q from 3.17 to 3.70 and a peak gain from 1.048 to 1.185, and ten at slow_cold give Q from 2.78 to 3.10 and a peak gain from 0.920 to 1.000. The search's power is the average over reset release to done in the lock bench's own transient, normal operation is the average from 3 to 11 us after the search's last clock, and step 2 (code 48 at tt) draws 1.114 mW for its 10 us. Noise is an estimate from .noise with the comparator clock and the inmux still, because ngspice has no periodic noise analysis.

The bandpass response at codes 0, 32 and 63 at tt and the output noise density at 105 C come from the same run (model and noise benches, transistor AC and .noise).

.. image:: plots/bandpass_tt.png

.. image:: plots/noise_density.png

At the eight crossings of the specification's ranges (ss at 105 C and 1.7 V with high passives, ff at -40 C and 1.9 V and at 105 C and 1.7 V with low passives, ff at 105 C and 1.9 V with high passives, and sf and fs at 27 C and 1.8 V with the passives high and low), the trim bench reaches 0.52 to 3.42% from 1 MHz with Q from 2.82 to 3.32 and a peak gain from 0.931 to 1.111, untrimmed f_o at code 32 lies between 0.696 and 1.370 MHz, and bp and lp stay within 2.73 mV of vcm under the sine and the square wave (``make crossings``, schematic with the integrator extracted, figures in the design notes). The largest error is at ff, 105 C and 1.7 V. At ss, 105 C and 1.7 V the lock sits four codes below code 63, whose f_o is 1.059 MHz. The whole search itself was not run at the crossings.

Tuning model
------------

The Python model in model/ predicts what the tuner will find from short block benches, so that the search can be studied over corners, mismatch and stress cases in seconds. The model bench (benches/model_bench.py) simulates the blocks at the corner or mismatch sample it is given:

.. list-table::
   :header-rows: 1

   * - block bench
     - what it gives the model
   * - tuning path with the filter's fourteen units, each at its node's common mode, at codes 0, 32 and 63 and then at each code that the model's searches visit, round by round until none asks for another
     - vs, vcm, vsq_hi - vsq_lo and the hp, bp and lp common modes at those codes
   * - one unit on an ideal copy of each code's vs and vcm
     - G at those codes and every input common mode, the admittances at 1 MHz, the DC transfer for the cubic term and compression, and the output noise density
   * - one integrator at mid-code with the filter's node loads and the comparator input
     - forward, output and input admittances from 0.1 to 10 MHz, the integrating capacitance, integrator 2's offset
   * - the square wave through inmux into one unit, with the comparator clocked beside it
     - the square wave's delay at the gK gates
   * - the comparator on a slow ramp about the tuning path's vcm, its current from the reference
     - the comparator's threshold and clock-to-output delay
   * - the summer with integrator 1 and its amplifier, and integrator 2 with its amplifier and the ga0 inputs, stepped through ten codes of a search
     - each node's common-mode kick per code of step and its fast and slow time constants

The filter is then the three node equations of hp, bp and lp, with each unit's G taken at its input node's common mode. Their solution gives f_o, Q and the peak gain at every code, the third harmonic from each unit's cubic term, and the output noise from each unit's current noise. The plant that the tuner sees is the biquad of that f_o, Q and gain, driven by the square wave with the unit's compression at its step, with f_o lowered by the unit's describing gain at bp's fundamental during the search, advanced exactly over each clock period, with f_o moved after each code step by the nodes' common-mode errors as they settle, and sampled at the comparator's edges with integrator 2's offset less the comparator's threshold. The search itself is a cycle-by-cycle copy of rtl/tuner.sv.

.. list-table::
   :header-rows: 1

   * - figure (model bench)
     - tt
     - slow_cold
     - slow_cold_low_rc
     - fast_hot
     - limit
   * - model f_o at codes 0, 32 and 63 (MHz)
     - 0.311, 0.963, 1.575
     - 0.231, 0.761, 1.332
     - 0.406, 1.209, 1.986
     - 0.413, 1.222, 1.848
     -
   * - transistor f_o at the same codes, whole filter by AC (MHz)
     - 0.307, 0.959, 1.575
     - 0.227, 0.757, 1.330
     - 0.400, 1.203, 1.984
     - 0.408, 1.218, 1.854
     -
   * - model_agreement, worst over those codes and the model's lock code (%)
     - 1.18
     - 1.64
     - 1.53
     - 1.01
     - 2
   * - code after the model's full search (transistor trim bench in brackets)
     - 34 (35)
     - 45 (46)
     - 24 (25)
     - 23 (23)
     -
   * - f_o error after the model's full search (%)
     - 0.48
     - 0.48
     - 0.04
     - 0.01
     - 4
   * - model Q and peak gain at that code
     - 3.08, 1.028
     - 2.98, 0.991
     - 3.17, 1.055
     - 3.21, 1.068
     -
   * - model HD3 at 200 mVpp (dBc) and noise from 0.5 to 2 MHz at the corner's temperature (uVrms)
     - -71.9, 144.6
     - -73.7, 114.6
     - -67.7, 135.3
     - -69.7, 181.3
     -

Over the twenty fixed-seed mismatch samples at tt, the model's search ends 0.02 to 1.48% from 1 MHz (row fo_trim_model, limit 4%), with integrator 2's offset from -6.6 to +6.0 mV and the comparator's threshold from -1.3 to +2.3 mV in the samples' block benches (the comparator's ramp bench holds only the reference and the comparator since the sign-off's cost was cut, so its devices draw other values than in the bench before, which gave -1.5 to +1.9 mV). The model's noise is at the corner's own temperature, where the noise row is judged at 105 C, and the model leaves out the noise of R_z and of the common-mode amplifiers.

.. image:: plots/fo_code.png

Because the block benches draw their own mismatch, a mismatch sample's model is a part like the sample and not the sample's own filter. The model's stress case (Q forced to 2.4 and 3.6 and a 3-sigma offset of integrator 2 and the comparator together, 13.2 mV) ends 1.60% from 1 MHz at tt, 1.38% at slow_cold, 0.04% at slow_cold_low_rc and 0.01% at fast_hot. Test mode from the answer's group and from the groups on either side of it keeps bits 5 to 2 and moves bits 1 and 0 toward the answer at all four corners (``test_mode_direction_failures`` is 0).

Tuner logic
-----------

rtl/tuner.sv is checked by a cocotb testbench in Icarus with the model's plant answering the comparator (tests/logic/). It compares the code of every full search with the model's, runs test mode from each of the 64 start codes, pulses rst_n in mid-search and drives the comparator to follow sq and its inverse. A separate Icarus test drives every input to X and then asserts reset. The logic is placed and routed by the stock OpenROAD flow on sky130hd (flow/).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - failed checks of the logic testbench
     - 0 of 536
   * - reset release to done
     - 75.875 us
   * - outputs unknown after reset
     - 0
   * - standard cells, of which flip-flops, and cell area
     - 191, 31, 1996 um2 on a die of 66.3 by 66.3 um
   * - routing DRC and antenna violations
     - 0 and 0
   * - worst setup and hold slack, slow corner (ss, 100 C, 1.60 V, maximum RC), 5% derate
     - 196.23 ns and 0.82 ns
   * - worst setup and hold slack, fast corner (ff, -40 C, 1.95 V, minimum RC), 5% derate
     - 198.64 ns and 0.19 ns

rst_n is timed as a synchronous input, so its release must come from logic clocked by clk.

Drift and repeat search
-----------------------

The code found by a search is held until rst_n falls again, and f_o then moves with temperature and supply. With the code frozen after a search (drift bench, ``make drift`` on the design before the common-mode amplifiers' pairs were folded, schematic with the integrator extracted), f_o moves 7.6 to 16.0% over -40 to 105 C and 5.3 to 6.3% over 1.7 to 1.9 V, which is about 0.05 to 0.11% a degree and 2.7 to 3.2% for 0.1 V. The search must therefore be repeated by a pulse on rst_n after a change of more than 15 C or 0.05 V since the last search. Those steps move f_o by at most 1.7% and 1.6%, and a search ends up to 3.23% above 1 MHz, at or below the highest lock point over the corners and the twelve crossings (ff, 105 C, 1.7 V with low passives; hd3 bench at the crossings, run outside CI, schematic with the integrators extracted), so after such a search the rule does not hold the specification's 4% (up to 4.9%); steps of 6 C or 0.02 V, or of 3 C and 0.01 V together, keep the drift within the 0.77% left and so hold it. Both sets of steps come from the drift bench's grid of three temperatures and three supplies, not from a finer sweep.

Layout
------

One integrator (three units, R_z and the MIM arrays) is drawn by layout/integrator.py, a gdstk script, and written to build/gds/integrator.gds by ``make layout``. The units sit in three rows with each side's five input fingers interdigitated, and the forty 1.5 pF plates form an array whose two sides alternate by column in the pattern A B B A, so that both sides share one centroid. Every port is labelled on metal 3 in the top cell.

.. image:: plots/integrator_layout.png

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 400.7 by 185.6 um (74,382 um2)
   * - Magic and KLayout DRC
     - no errors (antenna and density rules not run)
   * - netgen LVS
     - match
   * - extracted wiring capacitance
     - 1,327 fF in all, most of it on vss and vdd
   * - unity-gain frequency with its common-mode amplifier, tuning path held at mid-code
     - 0.997, 0.789 and 1.266 MHz at tt, slow_cold and fast_hot
   * - excess phase at 1 MHz in the same bench
     - +0.13, +0.42 and -0.12 degrees

These figures come from ``signoff run signoff/integrator.toml`` on the extracted layout. Both integrators of the filter are simulated from that extraction in every bench of signoff/arbitune.toml.

Limitations
-----------

The following are open and listed in signoff/pending:

- With the code frozen, f_o drifts with temperature and supply after the search, so the search must be repeated by an rst_n pulse (see Drift and repeat search). No compensated R_B could be shown in simulation, and the supply share alone is 5 to 6%.
- Under mismatch at fast_hot, one sample in ten reaches a Q of 3.66 and a peak gain of 1.180, beyond 3.6 and 1 dB.
- Integrator 2's DC offset at bp is about 4.3 mV at one sigma, three times what the lock's dead zone allows together with the comparator. The model takes both offsets, but no common limit is set.
- At fast_hot one PMOS cascode of the hp load units is in triode at DC, and at the current peaks of a 200 mVpp input some mirror devices leave saturation at every corner. HD3 stays within its limit.
