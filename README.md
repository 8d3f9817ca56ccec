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

Every figure below comes from one `signoff run signoff/arbitune.toml` made by `.ci/run` in a fresh clone, on the schematic (no layout is extracted yet), with the tuner running as RTL in d_cosim. Worst means the worst of the corners that the row names. The model, the logic bench, the reset test and the flow are not built yet, so their rows are not measured.

| row | limit | tt | slow_cold | fast_hot | bench | status |
|---|---|---|---|---|---|---|
| lock_typical, f_o error after the full search | at most 4% | 1.14% (code 35, done at 75.9 us) | | | lock | met |
| fo_trim, f_o error after test mode | at most 4% | 1.14% (code 35) | 1.60% (code 46) | 0.63% (code 19) | trim | met |
| q at the trimmed code | 2.4 to 3.6 | 3.12 | 2.99 | 3.34 | trim | met |
| q_mismatch, 10 samples at tt | 2.4 to 3.6 | 2.60 to 5.35 | | | ac | missed, pending |
| hd3, 200 mVpp at f_o | at most -36 dBc | -69.8 dBc | -60.0 dBc | -63.7 dBc | hd3 | met, stretch met |
| noise at 105 C, 0.5 to 2 MHz | at most 200 uVrms | 259.6 | 234.6 | 284.5 | noise | missed, pending |
| power at 1.8 V | at most 1.2 mW | 0.471 mW | | | power | met |
| vsbuf phase margin, worst of codes 0 and 63 | at least 60 deg | 80.0 | 70.8 | 82.8 | vsbuf_loop | met |
| common-mode loop phase margin | at least 45 deg | 77.7 | 78.3 | 75.3 | cmfb_loop | met |
| bias start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | bias_start | met |
| trim_directions (project row) | 0 | 0 | 0 | 0 | trim | met |
| integrator excess phase (project stretch row) | within 0.35 deg | -0.04 | +0.32 | -0.46 | integrator_phase | stretch missed |
| untrimmed f_o at code 32 | | 0.959 MHz | 0.747 MHz | 1.216 MHz | trim | |
| f_o at codes 0 and 63 | | 0.375, 1.465 MHz | 0.143, 1.319 MHz | 0.664, 1.648 MHz | trim | |

The verdict of that run is SIGNOFF OPEN: every failed item stands in signoff/pending, which CI prints.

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

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 (with d_cosim), Icarus Verilog, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. gdstk, NumPy, matplotlib and pytest come from PyPI into build/venv. Only a run whose last line reads SIGNOFF PASS is signed off. Any other verdict leaves the items listed in signoff/pending open.

On a fresh machine, the first command sets up the Python environment, compiles the tuner, draws the integrator and runs the main job: the whole search on transistors at the typical corner, which prints the code reached, the done time and f_o. The second runs every test: pytest, then `signoff run` on each configuration in signoff/ (arbitune, and integrator for the drawn cell), then the pending list.

    make lock
    make test

`.ci/run` installs what is missing and calls `make test`.

Two longer runs are make targets outside CI, whose results are recorded in doc/design_notes.rst once run: `make crossings` runs each block's shortest bench and the trim bench at the crossings of the supply, temperature and process ranges (benches/crossings.toml), and `make mismatch` runs the ten mismatch samples of the ac bench at slow_cold and fast_hot.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits |
| layout/ | integrator.py, the gdstk script of the drawn integrator |
| rtl/ | tuner.sv |
| benches/ | ngspice decks and the Python command benches, with the measurement routines |
| tools/ | gm/ID tables from ngspice sweeps, and their plot |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| tests/ | pytest, with cases/ for inputs written here and faults/ for the planted faults |
| doc/ | datasheet, design review table, design notes and plots |

doc/plots/gmid.png is generated by tools/plot_gmid.py from the tables that tools/gmid.py writes into build/gmid, doc/plots/integrator_layout.png by layout/integrator.py (`make plots`), and spice/dac.spice by tools/dac_netlist.py (`make dac`). A test checks that the committed netlist equals its generator's output.
