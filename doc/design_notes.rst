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
   Every AC step of the search spent about 10 s in gmin stepping, which never converged on the core, before source stepping succeeded. Fix: the core decks skip straight to source stepping, which takes 3 s. The two methods were not compared on the same netlist, and a failed source stepping still fails the run.

Supply current lost in the power bench
   ngspice prints an averaging measurement with its window on the same line, which the first figure parser rejected, so the bench failed with no power figure. Fix: the parser accepts trailing text after the number, with a test on such a line.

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

Lock path and tuner
-------------------

Comparator offset
   An lvt input pair needed too much area for the offset. Fix: nfet_01v8, which has 0.6 times the threshold mismatch for the same root area. Latch pairs of W 2 and an input pair of W 8 still gave 1.61 and then 1.05 mV sigma, so the cross-coupled pairs are W 4 L 1 and the preamplifier gain is 13.

False latch hysteresis
   The latch showed about 0.8 mV of hysteresis with the NAND latch loading it directly. Cause: ngspice's default reltol of 1e-3. Fix: every configuration sets reltol to 1e-4, and inverters in front of the NANDs give both latch outputs equal loads.

Comparator input capacitance through Miller
   Raising the preamplifier gain without a cascode took the input toward 800 fF. Fix: cascodes on the preamplifier. An lvt cascode then went into triode at slow_cold and the pole fell to 59 MHz, so the cascode is a narrow nfet_01v8 with more V_GS. The pole is now 167 MHz at slow_cold.

StrongARM input pair loading the preamplifier
   A W 16 pair cut the preamplifier pole. Fix: W 8.
