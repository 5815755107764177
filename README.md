# csdac

csdac is a 10-bit, 200 MS/s current-steering DAC with analog background self-calibration, delivered as hard IP on IHP SG13G2 for an industrial motor-control chip. It drives 4 mA full scale into 50 ohm on each of OUTP and OUTN. Seventeen floating sg13_hv PMOS cascode cells of 64 LSB each feed the output: 15 form the 4-bit thermometer segment, one feeds a 6-bit binary splitter, and a spare stands in at the position of whichever cell is being refreshed. A refresh loop compares each cell in turn with the reference current and rewrites the trim voltage held on the cell's MOS capacitor, one slot of 256 clocks a cell, while the output never loses a cell. Latches, drivers and switches are sg13_lv devices on 1.2 V, and the cells, loop and bias run on 3.3 V. The 17 cells and their hold capacitors (`cell_array`) are drawn in common centroid and extracted, and the other blocks are schematics with estimated wire loads.

```
 D[9:0] ─► csdac_logic ──T[14:0],B[5:0]──► ccl_latch ─► lowcross_driver ─► switch_pair ─► OUTP / OUTN
  CLK ──┬► (input register, decoder,         ▲ CLKI                           ▲ POS[14:0]     ▲ COMB[5:0]
        │   refresh_sequencer)               │                                │               lsb_splitter
        └► clock_buffer ─────────────────────┘                                │               ▲ POS[15]
              SEL[16:0], HOLD[16:0] ─► cell_control ─► cell_array (drawn: 16 cells + spare, hold capacitors)
  IREF ─► bias ──VBP,VBC,VBS─────────────────────────────────────────────────────┘  CALB │ HB
                 └─VBN,VREFD,IBOTA,IBF─► refresh_loop (reference_sink, clamp_ota, follower) ◄┘
```

## Results

Figures from `bash .ci/run` in a clean clone of commit 1358329 on 2026-12-20 (8 cores, empty HOME); the commits after it change only documents and plots. `signoff/csdac.toml` ended in SIGNOFF PASS, with every row and goal met. `signoff/cell_array.toml` ended in SIGNOFF OPEN, because its residual row is met on the extracted array but its refresh deck still holds `bias`, `cell_control` and `refresh_loop` as schematics (`signoff/pending`). `cell_array` is its extracted layout (C only, the project's reduction of Magic's netlist) in every bench, and the other blocks are schematics with estimated wire loads, which is why the sign-off tool labels the rows "met on the schematic". Worst case over the corners tt, ss_cold and ff_hot and, for DNL and INL, over 8 fixed-seed mismatch samples at each corner and all 17 slot states.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| sfdr | at least 60 dBc | 72.4 dBc | tt | extracted array |
| power | at most 40 mW | 17.5 mW (15.9 at ss_cold, 19.1 at ff_hot) | tt | extracted array, clock buffer on VDDD |
| function_typical | at most 0.5 LSB | 0.019 LSB | tt, 256 samples across the 0-to-1 boundary | extracted array |
| function | at most 1 LSB | 0.197 LSB (0.177 at ss_cold) | ff_hot, 32 samples across the 15-to-16 boundary | extracted array |
| settling | at most 4 ns | 2.80 ns | ss_cold at 105 C, code held for nine periods | extracted array |
| dnl | at most 0.5 LSB | 0.059 LSB (0.15 to 0.25 before calibration) | ss_cold, sample 8 | extracted array, loaded outputs |
| inl | at most 1 LSB | 0.068 LSB (0.13 to 0.48 before calibration) | ss_cold, sample 8 | extracted array, loaded outputs |
| residual | at most 0.25 LSB | 0.0023 LSB | ff_hot at 105 C | extracted array |
| startup | at most 0.25 LSB | 0.0078 LSB | ff_hot, worst of six starts | extracted array |
| clamp_stability | at least 60 deg | 84.0 deg | ff_hot | extracted array |
| refresh_stability | at least 60 deg | 70.9 deg | ss_cold | extracted array |
| logic_bench | 0 failures | 0 | three refresh periods, two resets | RTL with the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | 55 output bits, in reset and 300 clocks after | RTL, Icarus |
| flow_setup | at least 0 ns | 1.021 ns | slow Liberty corner, 5% derate | routed logic, stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.097 ns | fast Liberty corner, 5% derate | routed logic |
| flow_violations | 0 | 0 | routing, DRC and antenna | routed logic |
| model_sfdr (stretch) | at least 66 dBc | 80.1 dBc (refresh spur -84.0 dBc) | tt, 16 refresh periods | model, parameters from block runs at tt |
| model_record (stretch) | | 72.8 dBc | tt, the sfdr row's record | model |
| goal model_agreement_db | at most 3 dB | 0.41 dB | tt | model against the transistor record |
| goal model_harmonic_error_pct | at most 70% | 49.8% | tt | model against the transistor record |
| goal model_boundary_error_pct | at most 40% | 20.3% | tt | model against the transistor record |
| goal total_power_mw | at most 40 mW | 19.0 mW | tt | power row plus the routed logic's 1.5 mW |
| cell_array: residual | at most 0.25 LSB | 0.0023 LSB | ff_hot at 105 C | extracted array, `signoff/cell_array.toml` |

The three model goals are the project's own. The record's error is the period-averaged output less a least-squares fit of gain, offset and one delay tap on the ideal codes. `model_harmonic_error_pct` is the vector difference of the error's second and third harmonics, model against transistors, over the transistors' own magnitudes, and `model_boundary_error_pct` the difference of the first sample after the slot boundary over the transistors' own, so an ideal model is 100% off on both. The figures behind them are stretch rows of `signoff/csdac.toml` (the datasheet's Model section lists them).

`signoff/cell_array.toml` signs off the drawn array: zero DRC errors in the kit's KLayout deck, an LVS match and the planted layout fault caught by LVS. In `signoff/csdac.toml` the planted circuit fault on `refresh_loop` (`circuit_calb_cap`, caught by refresh_stability) and the planted logic fault are caught. Every open item is listed in `signoff/pending`, which CI prints.

Beside the rows the benches print the review's figures, all from the same CI run:

| Figure | Value | Bench |
|---|---|---|
| largest bin of the record's error against the tone | -79.2 dBc at bin 99 (model -78.6 dBc) | `dynamic`, `model` |
| least saturation margin, main source, output and calibration cascodes, cell at either end of its trim range | 0.22, 0.66 and 0.31 V (0.15 V needed) | `dynamic` (the `margins` deck, schematic cell) |
| least saturation margin of the splitter units | 0.067 V (ss_cold) to 0.44 V (ff_hot) | `linearity` |
| DNL at the 31-to-32 step | -0.041 to 0.052 LSB | `linearity` |
| DNL and INL by the old forced-output method | at most 0.056 and 0.056 LSB | `linearity` |
| switch-pair COM nodes | 0.62 to 0.83 V over corners and samples | `linearity` |
| VBC at the slot boundary, largest move in the first sample and left at its end | 2.23 to 3.01 mV and 1.99 to 2.74 mV | `dynamic` |
| settling, what is left one period after the step | at most 0.027 LSB | `settling` |
| noise a refresh leaves on a cell, an estimate from `.noise` with flicker noise | at most 0.0091 LSB rms (ff_hot, strong end of the trim) | `stability` |

### Mismatch sweep

`make mismatch` runs the linearity bench with 30 samples at each corner on seed 5, which CI does not use. It was run once, outside CI, on the schematic array (`MISMATCH_FLAGS=--schematic`) before the commits of this table, whose linearity bench is unchanged since. Every one of the 90 runs met both rows.

| Corner | Sigma of the DNL at the 31-to-32 step | Worst DNL | Worst INL | Splitter margin |
|---|---|---|---|---|
| tt | 0.035 LSB | 0.081 LSB | 0.060 LSB | 0.234 to 0.262 V |
| ss_cold | 0.042 LSB | 0.109 LSB | 0.085 LSB | 0.070 to 0.096 V |
| ff_hot | 0.031 LSB | 0.069 LSB | 0.059 LSB | 0.414 to 0.442 V |

The sigma must be at most 0.125 LSB. `make linearity-check` compares the composed code table with a loaded sweep of all 1024 codes in slot 16: at ss_cold with nominal devices on the extracted array the two differed by at most 0.0001 LSB (an earlier run, on Magic's netlist of the array).

### Runs outside CI

Each was run once on the design of the commit named above, or on the commit named in its row, through `signoff sim`.

| Target | What it showed |
|---|---|
| `make boundary` | the record's last segment with the sequencer in slots 13, 14, 15 and 16, across the boundaries into 14, 15, 16 and 0, at three corners. The boundary sample is 0.077, 0.103, 0.021 and 0.011 LSB off at tt, 0.076, 0.033, 0.177 and 0.032 LSB at ss_cold, and 0.071, 0.131, 0.197 and 0.015 LSB at ff_hot. The 15-to-16 figures agree with the function row in CI. The aim is 0.02 LSB at every boundary and corner, which the handover at position 15 does not yet meet (`doc/design_failures.rst`, position-15 handover) |
| `make compliance` | the linearity bench at ss_cold with nominal devices and 62.5 ohm per side, 0.2496 V at full scale: DNL 0.0028 LSB, INL 0.0265 LSB, splitter margin 0.0948 V, against 0.0972 V with 50 ohm (commit 4f86dce, whose splitter, bias and switch pairs are those of this table) |
| `make fault-model` | the model bench at tt on the clean tree and on a copy with the planted fault `circuit_calb_cap` (the CALB capacitor at a tenth of its length), which refresh_stability catches in CI: refresh phase margin 71.8 to 36.4 deg, `model.refresh_noise_lsb` 0.0072 to 0.0120, `model.cell_after_error_lsb` +0.0010 to -0.0024, `model.inl_lsb` 0.037 to 0.057, `model.dnl_lsb` 0.024 to 0.038, `model.kick_first_ppm` -136 to -193 (commit f2fd33f with the cell_control of commit 4f86dce, tt) |
| `make wrong-models` | the model with every parameter ideal and the model with its toggle charges sign-flipped, each a patch on a copy (`tests/faults/model_ideal.patch`, `tests/faults/model_toggle_sign.patch`), judged against the transistor figures of the CI run on commit b7ee3b7, whose circuits and benches are those of this table. Every parameter ideal: model_agreement_db 0.24 dB (met), model_harmonic_error_pct 100% and model_boundary_error_pct 100% (both missed). Toggle charges sign-flipped: 0.29 dB (met), 162.4% and 52.5% (both missed). The real model in the same run: 0.41 dB, 49.8% and 20.3% (all met) |
| `make stall` | the last record segment's deck started eight times side by side, twice, with the logic as XSPICE gates: 0 of 16 runs stopped (tt, an earlier commit) |
| crossed corners | every block's shortest bench at ss_cold with VDDA 3.6 V and VDDD 1.08 V, at ff_hot with VDDA 3.0 V and VDDD 1.08 V, and (refresh, stability, margins) at tt with the passives at wcs and at bcs (`benches/crossings.toml`): every row met on an earlier commit, see the datasheet |

### Run times

The whole of `.ci/run` used 230 CPU-minutes, the processor time of every process that it started, as the shell accounts for its children and .ci/run prints at its end, and took 34.5 minutes on 8 cores. `make wrong-models` ran beside it for its first 18 minutes (up to six ngspice processes), which raised both figures. The run before it, of the same circuits and benches (commit b7ee3b7) with twelve ngspice processes of `make boundary` beside it, used 195 CPU-minutes in 45 minutes, and the run of the position-15 trial with the leaner `cell_control` (commit 4f86dce, 30 devices a control instead of 48) used 154 CPU-minutes in 26 minutes. The CPU time of the same work moves by some 15% with the load on this machine's virtual cores. The budget of 200 CPU-minutes and 30 minutes on 8 cores is therefore not shown for this commit: the leaner control met it and was not kept (`doc/design_failures.rst`, position-15 handover). The table gives each bench's runs and the wall minutes of one run in that CI run, where up to 16 processes shared the 8 cores, and the CPU-minutes of its runs, each measured alone outside CI with `/usr/bin/time` on this commit's circuits or, where marked, on the commit named. The record at tt takes what is left of the total.

| Bench | Runs | Minutes a run in CI | CPU-minutes | `minutes` |
|---|---|---|---|---|
| dynamic (trim search, margins deck, eight record segments side by side at tt, one at ss_cold and ff_hot) | 3 | 29.9 to 31.8 | about 145 at tt (the rest of the total), about 10 each at ss_cold and ff_hot (9.3 at ff_hot on commit 4f86dce) | 110 |
| linearity (17 trim decks, loaded pattern sweep in slot 16, forced check) | 24 | 1.9 to 3.2 | 25 (1.03 a run) | 20 |
| model (static and dynamic block runs, then three Icarus runs of the model) | 1 | 11.2 | 9.5 (commit f2fd33f) | 30 |
| settling (code held for nine periods) | 2 | 15.1 to 16.0 | 9.7 | 45 |
| refresh | 6 | 2.9 to 3.6 | 6.2 | 10 |
| stability (with the `.noise` estimate) | 3 | 1.2 to 1.6 | 2.0 | 15 |
| flow (stock OpenROAD flow on 2 cores, then its reports) | 1 | 4.9 | 3.1 (commit 99d0796) | 30 |
| logic (Icarus testbench and reset test) | 1 | 0.3 | 0.2 | 2 |
| faults `circuit_calb_cap` (stability at 3 corners), `logic_hold_window` | 3 + 1 | | 2.2 | |
| `signoff/cell_array.toml` (DRC, LVS, extraction, refresh at 3 corners at 105 C, layout fault) | 1 | 3.8 to 4.0 (refresh) | about 5 | 10 |
| `make test` with the build | 1 | 1.4 | 1.5 | |

A last fresh-clone run on commit fd3fa37 (documents only after 1358329), with nothing else running, passed in 30.3 minutes and used 214 CPU-minutes, still over the budget. The record at tt is the longest run, and its rows come first in the locked limits, so the sign-off tool starts it first. On a 2-core runner the same CI would need about 108 to 128 minutes by the two runs' CPU-minutes over 1.8 cores, at or past CI's 120, so this commit does not yet fit a 2-core runner with margin. Each bench's `minutes` is at least its CPU-minutes a run over the share of the two cores that it gets beside the rest of CI.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification against the locked limits in `signoff/csdac.limits.toml` and `signoff/cell_array.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, which CI prints.

## Building and testing

On a fresh machine these two commands do all the set-up that the project needs beyond the machine image, each installing its own Python packages:

| Command | What it does |
|---|---|
| `make signoff` | builds everything, then `signoff run` on every configuration in `signoff/` and the pending list |
| `make test` | builds everything, then the tests of the measurement code, the model, the logic bench's script, the flow's report reader and the logic's XSPICE netlist against the RTL; the test command of this project |

| Other targets | What they do |
|---|---|
| `make build` | the logic as XSPICE gates (Yosys, then `csdac/logic_netlist.py`, into `build/rtl`), the drawn array (Magic, into `build/layout`), Magic's netlist of it (`signoff extract`) and the reduced netlist that the configurations simulate (`layout/reduce_extraction.py`, `build/layout/cell_array.spice`) |
| `make sim BENCH=dynamic CORNER=tt` | one bench at one corner, through `signoff sim`; `handover`, `margins` and `clock_skew` have no row and run only this way |
| `make flow` | `csdac_logic` through the stock OpenROAD flow into `build/flow`, and its slack and violation figures |
| `make mismatch`, `make linearity-check`, `make boundary`, `make compliance`, `make stall`, `make fault-model` | the runs outside CI above |
| `make wrong-models RECORD=build/signoff/csdac/report.json` | the model with every parameter ideal and with its toggle charges sign-flipped, each on a patched copy, judged against the transistor figures of a sign-off run |
| `make layout_png` | the layout picture in `doc/` |
| `make plots` | the datasheet's plots, from the last sign-off run (needs matplotlib) |

`.ci/run` installs make, runs `make test`, runs `signoff run` on both configurations side by side, prints their reports and `signoff/pending`, then its core count, wall time and CPU time, and fails if either run fails.

The tools that the project uses and does not install are on the machine image: ngspice 45 with the IHP SG13G2 OSDI models (`$PDK_ROOT/ihp-sg13g2`), Yosys with read_slang, Icarus Verilog 13 (the tests, the logic bench and the model), OpenROAD-flow-scripts with the ihp-sg13g2 platform (`$FLOW_HOME`), Magic, KLayout's Python module (`$PYTHON_EXE`) and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE, and the grouping netlist `csdac_analog.sp` |
| `layout/` | the Magic Tcl script that draws `cell_array`, with its GDS fix-up, netlist reduction and picture scripts |
| `rtl/` | `refresh_sequencer`, `thermometer_decoder`, `csdac_logic` in SystemVerilog, and the Yosys script for the benches |
| `model/` | `csdac_model`, the real-number model of the analog DAC |
| `flow/` | the OpenROAD flow's script, configuration and constraints for `csdac_logic` |
| `benches/` | ngspice decks, the command benches and the Icarus testbenches, with the logic's bridges in `benches/lib/` |
| `csdac/` | measurement code (INL, DNL, SFDR, settling, code error), the logic netlist writer and the bench helpers |
| `tests/` | tests of the measurement code, the model and the logic netlist, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
