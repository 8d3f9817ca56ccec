# arbitune

arbitune is a self-tuning, fully differential gm-C bandpass biquad on SKY130. It is the receive filter ahead of the ADC in an ultrasonic time-of-flight flow meter, and it holds a centre frequency of 1 MHz within 4% at a Q of 3 and unity peak gain, from 1.7 to 1.9 V and from -40 to 105 C.

The filter is a KHN state-variable biquad built from fourteen identical OTA units, two common-mode amplifiers and two integrating MIM arrays of 30 pF a side. Every unit has a tail-less nfet_01v8_lvt input pair of five fingers a side whose sources sit on one shared node, vs. After reset the tuner feeds the filter a 1 MHz square wave, samples the bandpass output with a comparator at the square wave's edges and runs a 6-bit binary search on the tap string that sets vs. It then returns the filter to its input and holds the code. The string carries a copy of the bias current, so one code moves the units' overdrive by a similar ratio at every corner. One integrator is drawn by a gdstk script and enters the sign-off run as its extracted netlist.

```
 inp,inn ──┐
           ├─ inmux ──► filter (gK, ga1, ga0, gmr, integrator 1, integrator 2) ──► bpp,bpn
 vsq_hi/lo ┘    ▲ sq, tune                          │ vs                │ bp
                │                                   │                   ▼
 clk ──► tuner (SystemVerilog, d_cosim) ◄──────────────────────── comparator ◄── cmp_clk
           │ code[5:0], done                        │
           ▼                                        │
          dac ── vdac ──► vsbuf ────────────────────┘
           └── vsmid ──► cmgen ──► vcm, vsq_hi, vsq_lo
 bias (constant gm) ──► cmgen, vsbuf, comparator, dac, cmamp
 cmamp (bp, lp) ──► triode gates of the integrators' output branches
```

## Results

Every figure below comes from two runs of the circuits of commit 59286b3: `signoff run signoff/arbitune.toml` in the working tree, with other simulations beside it, and the fresh-clone `.ci/run` of commit 98c7ebe (the same circuits, two datasheet paragraphs changed), which printed the same figures for every row. The logic bench's figures come from the fresh-clone run alone, because the in-place run was started outside make, where cocotb is not on the PATH. Transistors are on the schematic, both integrators come from the extracted layout and the tuner runs as RTL in d_cosim. The model's rows are the model's own figures, from block benches on the same netlists. slow_cold_low_rc is ss, 1.7 V and -40 C with low passives, the highest bias current against the least headroom. doc/design_notes.rst (Sign-off cost) lists every bench's CPU time in the fresh-clone run against its budget.

| row | limit | tt | slow_cold | slow_cold_low_rc | fast_hot | bench | status |
|---|---|---|---|---|---|---|---|
| lock_typical (tt) and lock_corners (project row), f_o error after the full search | at most 4% | 2.22% (code 35, done at 75.9 us) | 2.02% (code 46) | 1.98% (code 25) | 2.13% (code 24) | lock at tt, trim elsewhere | met |
| largest bp and lp common-mode error over the vote windows of the full search | | 1.2 mV | 1.0 mV | 1.7 mV | 2.5 mV | lock at tt, trim elsewhere | |
| fo_trim, f_o error after test mode | at most 4% | 2.22% (code 35) | 2.02% (code 46) | 1.98% (code 25) | 0.41% (code 23) | trim | met |
| lock_point (project row), f_o at which bp's edge sample changes sign, above 1 MHz | at most 4% | 2.30% | 2.32% | 2.18% | 2.92% | hd3 | met |
| lock_point_low (project row), the lock point less one code step | at least -4% | +0.23% (step 2.08%) | +0.46% (step 1.86%) | -0.45% (step 2.63%) | +0.40% (step 2.52%) | hd3 | met |
| q at the trimmed code | 2.4 to 3.6 | 3.07 | 2.89 | 3.24 | 3.32 | trim | met |
| peak_gain (project row) | 0.891 to 1.122 | 1.021 | 0.959 | 1.078 | 1.105 | trim | met |
| lock_directions (tt) and trim_directions (the other corners), project rows: decisions of the full search that moved the code away from 1 MHz where AC at the step's code lies more than 4% from it | 0 | 0 (4 of 6 decisions judged) | 0 (3 judged) | 0 (4 judged) | 0 (5 judged) | lock at tt, trim elsewhere | met |
| q_mismatch, 10 samples at tt | 2.4 to 3.6 | 2.96 to 3.27 | | | | ac | met |
| hd3, 200 mVpp at f_o | at most -36 dBc | -64.0 dBc | -56.3 dBc | -58.2 dBc | -64.8 dBc | hd3 | met, stretch met |
| noise at 105 C, 0.5 to 2 MHz | at most 200 uVrms | 165.8 | 154.1 | 180.3 | 179.9 | noise | met |
| power at 1.8 V, larger of the search average and normal operation, from the lock bench's transient | at most 1.2 mW | 0.829 mW (search), 0.786 mW (normal), 1.114 mW during step 2 at code 48 | | | | lock | met |
| vsbuf phase margin, worst of codes 0 and 63 | at least 60 deg | 77.7 | 80.1 | 75.7 | 74.6 | vsbuf_loop | met |
| common-mode loops' phase margin, worst of hp, bp and lp at codes 8, 16 and 63 | at least 45 deg | 62.5 | 61.5 | 58.7 | 62.8 | cmfb_loop | met |
| bias start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | bias_start | met |
| cm_swing (project row), largest bp and lp common-mode error under the 200 mVpp sine at f_o and the square wave at codes 32 and the searched one | at most 15 mV | 1.21 | 0.57 | 0.87 | 2.05 | hd3 | met |
| V_DS - V_DSAT at the current peaks of the sine and of the square wave at the searched code | | -26.8, -112.2 mV | -14.1, -47.6 mV | -26.4, -73.6 mV | -133.1, -256.2 mV | hd3 | |
| replica_density at code 32 (project row) | 0.95 to 1.05 | 1.015 | 0.987 | 0.983 | 1.032 | hd3 | met |
| saturation_margin at code 32 (project stretch row) | at least 0 mV | 66.5 | 54.8 | 70.2 | -44.6 | hd3 | stretch missed |
| integrator excess phase (project stretch row) | within 0.35 deg | +0.08 | +0.37 | -0.03 | -0.16 | integrator_phase | stretch missed |
| untrimmed f_o at code 32 | | 0.959 MHz | 0.757 MHz | 1.203 MHz | 1.218 MHz | trim | |
| f_o at codes 0 and 63 | | 0.307, 1.575 MHz | 0.227, 1.330 MHz | 0.400, 1.984 MHz | 0.408, 1.854 MHz | trim | |
| model_agreement, model f_o against the filter's AC at codes 0, 32, 63 and the model's code | at most 2% | 1.18% | 1.64% | 1.53% | 1.01% | model | met |
| fo_trim_model, f_o error after the model's full search, with the common mode's settling in its plant | at most 4% | 0.48% (code 34); 0.02 to 1.48% over 20 samples | 0.48% (code 45) | 0.04% (code 24) | 0.01% (code 23) | model | met |
| model's search with Q forced to 2.4 and 3.6 and a 3-sigma offset | | 1.60% | 1.38% | 0.04% | 0.01% | model | within 4% |
| logic_bench, failed checks of the tuner's cocotb bench | 0 | 0 of 536 | | | | logic | met |
| done_time, reset release to done around the model | at most 100 us | 75.875 us | | | | logic | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | | reset | met |
| flow_violations, routing DRC and antenna | 0 | 0 | | | | flow | met |
| setup and hold slack, slow and fast corners with a 5% derate | at least 0 ns | slow 196.23 and 0.82 ns, fast 198.64 and 0.19 ns | | | | flow | met |

The drawn integrator passes `signoff run signoff/integrator.toml` in the same run: no DRC errors, an LVS match, and a unity-gain frequency of 0.995, 0.788 and 1.264 MHz at tt, slow_cold and fast_hot on its extracted netlist, and 1.255 MHz at slow_cold_low_rc in a run of that configuration alone once the corner was added to it. All four planted faults are caught, three in the filter's configuration and one in the integrator's, and both runs end SIGNOFF PASS. The items that no row gates (stretch misses and the project's own open items) stand in signoff/pending, which CI prints.

A search ends at its lock point or up to one code below it. The lock point lies above 1 MHz by the square wave's harmonic bias and by the units' compression at the square wave's swing, and the hd3 bench finds it from square-wave runs at the codes around it (rows lock_point and lock_point_low). At every corner the whole search ends one code above the model's, where one code moves f_o by 1.9 to 2.6%. At slow_cold_low_rc code 63 reaches 1.984 MHz, above the 1.9 MHz that test mode wants, so a code_in there must also stay within two groups of the answer.

At the twelve crossings of benches/crossings.toml (supply, temperature and process, fast transistors with high passives among them), `signoff sim benches/crossings.toml hd3` (outside CI, schematic with the integrator extracted) placed the lock point 1.02 to 3.23% above 1 MHz, highest at ff, 105 C and 1.7 V with low passives, and the lock point less one code step no lower than -2.25% (ff, -40 C, 1.9 V), so no supply or temperature between the corners can end a search more than 4% from 1 MHz. The hd3, cm_swing and replica_density rows held at every crossing. The trim bench's whole search and test mode at ff, 105 C with low passives ended at code 25 at 1.75 V (+1.96%) and at 1.7 V (+1.01%). The trim bench has not run at the other ten crossings on the present design, nor have the block benches (pending crossings_whole_search). On the design before the square-wave arms were shortened to 84 um (cmgen), whose AC figures at the four corners lie within 0.3% of today's, `make crossings` met the fo_trim, q, peak_gain and trim_directions rows at eight crossings, with the largest peak gain 1.111 at ff, -40 C and 1.9 V, and `make mismatch` (extracted integrators) gave Q from 2.78 to 3.10 over ten samples at slow_cold and from 3.17 to 3.70 at fast_hot, where one sample exceeds 3.6 and its peak gain reaches 1.185, so that item is open.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, one supply for analog and logic |
| inp, inn | input | signal input, common mode at vcm |
| bpp, bpn | output | bandpass output, common mode at vcm, 0 to 0.5 pF a side |
| vcm | output | common-mode reference for the driver, gate loads only |
| clk | input | 4 MHz |
| rst_n | input | active low, the search starts at its release |
| test_en | input | test mode: bits 5 to 2 come from code_in, bits 1 and 0 are searched |
| code_in[5:0] | input | start code in test mode |
| code[5:0], done | output | the code in use, and done when the search has ended |

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 (with d_cosim), Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenROAD with its flow scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. gdstk, NumPy, matplotlib, pytest and cocotb come from PyPI into build/venv. Only a run whose last line reads SIGNOFF PASS is signed off. Any other verdict leaves the items listed in signoff/pending open.

On a fresh machine, the first command sets up the Python environment, compiles the tuner, draws the integrator and runs the main job: the whole search on transistors at the typical corner, which prints the code reached, the done time and f_o. The second runs every test: pytest, then `signoff run` on each configuration in signoff/ (arbitune, and integrator for the drawn cell), then the pending list.

    make lock
    make test

`.ci/run` installs what is missing and calls `make test`.

Three longer runs are make targets outside CI, whose results are recorded in doc/design_notes.rst once run: `make crossings` runs each block's shortest bench, the hd3 bench with its margins, common-mode swings and lock point, and the trim bench with its test mode and whole search at the crossings of the supply, temperature and process ranges, fast transistors with high passives among them (benches/crossings.toml), `make mismatch` runs the ten mismatch samples of the ac bench at slow_cold and fast_hot, and `make drift` trims at slow_cold, tt and fast_hot and then measures f_o with the code frozen from -40 to 105 C and 1.7 to 1.9 V (benches/drift.toml).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| layout/ | integrator.py, the gdstk script of the drawn integrator |
| model/ | the Python model: the filter's node equations, the plant that the tuner sees, and the search |
| flow/ | the OpenROAD flow of the tuner on sky130hd, its SDC and its timing scripts |
| rtl/ | tuner.sv |
| benches/ | ngspice decks and the Python command benches, with the measurement routines |
| tools/ | gm/ID tables from ngspice sweeps and their plot, the datasheet's plots, and the table of bench times |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| tests/ | pytest, logic/ for the tuner's cocotb bench and reset test, cases/ for inputs written here and faults/ for the planted faults |
| doc/ | datasheet, design review table, design notes and plots |

doc/plots/bandpass_tt.png, fo_code.png and noise_density.png are generated by tools/plot_datasheet.py from the bench folders of a sign-off run (`make datasheet-plots` after `make test`). doc/plots/gmid.png is generated by tools/plot_gmid.py from the tables that tools/gmid.py writes into build/gmid, doc/plots/integrator_layout.png by layout/integrator.py (`make plots`), and spice/dac.spice by tools/dac_netlist.py (`make dac`). A test checks that the committed netlist equals its generator's output. tools/bench_times.py prints the wall and CPU minutes of every bench run in a sign-off run's folders against each bench's budget (`build/venv/bin/python tools/bench_times.py build/signoff/arbitune build/signoff/integrator --total-cpu-min N`, with N the user and system minutes of the whole run).
