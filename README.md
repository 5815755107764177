# csdac

csdac is a 10-bit, 200 MS/s current-steering DAC with analog background self-calibration, delivered as hard IP on IHP SG13G2 for an industrial motor-control chip. It drives 4 mA full scale into 50 ohm on each of OUTP and OUTN. Seventeen floating sg13_hv PMOS cascode cells of 64 LSB each feed the output: 15 form the 4-bit thermometer segment, one feeds a 6-bit binary splitter, and a spare stands in at the position of whichever cell is being refreshed. A refresh loop compares each cell in turn with the reference current and rewrites the trim voltage held on the cell's MOS capacitor, one slot of 256 clocks a cell, while the output never loses a cell. Latches, drivers and switches are sg13_lv devices on 1.2 V, and the cells, loop and bias run on 3.3 V. The 17 cells with their hold and S-node capacitors (`cell_array`) are drawn in common centroid and extracted, and the other blocks are schematics with estimated wire loads.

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

Figures from `taskset -c 0,1 bash .ci/run` in a clean clone of commit 5d4c93b on 2026-12-21 (two cores, empty HOME); the commits after it change only documents and plots. `signoff/csdac.toml` ended in SIGNOFF OPEN: every row is met, and the one item that fails is the project's own goal `model_boundary_error_pct`, which stands in `signoff/pending` after three recorded attempts. `signoff/cell_array.toml` ended in SIGNOFF OPEN, because its residual row is met on the extracted array but its refresh deck still holds `bias`, `cell_control` and `refresh_loop` as schematics. `cell_array` is its extracted layout (C only, the project's reduction of Magic's netlist) in every bench, and the other blocks are schematics with estimated wire loads, which is why the sign-off tool labels the rows "met on the schematic". Worst case over the corners tt, ss_cold and ff_hot and, for DNL and INL, over 8 fixed-seed mismatch samples at each corner and all 17 slot states.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| sfdr | at least 60 dBc | 72.28 dBc | tt | extracted array |
| power | at most 40 mW | 17.48 mW (15.87 at ss_cold, 19.14 at ff_hot) | tt | extracted array, clock buffer on VDDD |
| function_typical | at most 0.5 LSB | 0.0237 LSB | tt, 256 samples across the 0-to-1 boundary | extracted array |
| function | at most 1 LSB | 0.1055 LSB (0.0885 at ss_cold) | ff_hot, 32 samples across the 15-to-16 boundary | extracted array |
| settling | at most 4 ns | 2.80 ns | ss_cold at 105 C, final value read at the same clock phase nine periods later, because every clock edge, rising and falling, puts a feedthrough on the outputs while the code is held | extracted array |
| dnl | at most 0.5 LSB | 0.082 LSB (0.16 to 0.26 before calibration) | ss_cold, sample 1 | extracted array, loaded outputs |
| inl | at most 1 LSB | 0.068 LSB (0.16 to 0.50 before calibration) | ss_cold, sample 1 | extracted array, loaded outputs |
| residual | at most 0.25 LSB | 0.0019 LSB | ff_hot at 105 C | extracted array |
| startup | at most 0.25 LSB | 0.0077 LSB | ff_hot, bias settled, worst of six starts | extracted array |
| clamp_stability | at least 60 deg | 84.0 deg | ff_hot | extracted array |
| refresh_stability | at least 60 deg | 70.6 deg | ss_cold | extracted array |
| logic_bench | 0 failures | 0 | three refresh periods, two resets | RTL with the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | 55 output bits, in reset and 300 clocks after | RTL, Icarus |
| flow_setup | at least 0 ns | 1.021 ns | slow Liberty corner, 5% derate | routed logic, stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.097 ns | fast Liberty corner, 5% derate | routed logic |
| flow_violations | 0 | 0 | routing, DRC and antenna | routed logic |
| model_sfdr (stretch) | at least 66 dBc | 79.87 dBc (refresh spur -83.67 dBc) | tt, 16 refresh periods | model, parameters from block runs at tt |
| model_record (stretch) | | 72.15 dBc | tt, the sfdr row's record | model |
| goal model_agreement_db (locked) | at most 3 dB | 0.13 dB | tt | model against the transistor record |
| goal model_h2_error_pct | at most 41% | 14.4% | tt | model against the transistor record |
| goal model_h3_error_pct | at most 41% | 16.3% | tt | model against the transistor record |
| goal model_harmonic_error_pct | at most 70% | 15.5% | tt | model against the transistor record |
| goal model_boundary_error_pct | at most 40% | 102.4%, not met (pending) | tt | model against the transistor record |
| goal total_power_mw | at most 40 mW | 18.98 mW | tt | power row plus the routed logic's 1.5 mW |
| cell_array: residual | at most 0.25 LSB | 0.0019 LSB | ff_hot at 105 C | extracted array, `signoff/cell_array.toml` |

The five model goals are the project's own, beside the locked `model_agreement_db`. The record's error is the period-averaged output less a least-squares fit of gain, offset and one delay tap on the ideal codes. `model_h2_error_pct` and `model_h3_error_pct` are the vector difference of the error's second and of its third harmonic, model against transistors, over the transistors' own magnitude (or over 0.0162 LSB, -90 dBc, where theirs is smaller). `model_harmonic_error_pct` takes both harmonics together, and `model_boundary_error_pct` is the difference of the first sample after the slot boundary over the transistors' own, so an ideal model is 100% off on each. The figures behind them are stretch rows of `signoff/csdac.toml` (the datasheet's Model section lists them). The boundary goal is not met: the new handover brought the transistors' boundary sample from 0.55 to 0.072 LSB, and the model follows it only in part (`doc/design_failures.rst`, model boundary sample after the mirror-image cell_control).

`signoff/cell_array.toml` signs off the drawn array: zero DRC errors in the kit's KLayout deck, an LVS match and the planted layout fault caught by LVS. In `signoff/csdac.toml` the planted circuit faults `circuit_calb_cap` (on `refresh_loop`, caught by refresh_stability) and `circuit_clamp_input` (on `clamp_ota`, caught by residual) and the planted logic fault are caught. Every open item is listed in `signoff/pending`, which CI prints.

Beside the rows the benches print the review's figures, all from the same CI run:

| Figure | Value | Bench |
|---|---|---|
| largest bin of the record's error against the tone | -79.73 dBc at bin 99 (model -78.79 dBc) | `dynamic`, `model` |
| least saturation margin, main source, output and calibration cascodes, cell at either end of its trim range | 0.22, 0.66 and 0.31 V (0.15 V needed) | `dynamic` (the `margins` deck, schematic cell) |
| least saturation margin of the splitter units | 0.074 V (ss_cold) to 0.43 V (ff_hot) | `linearity` |
| DNL at the 31-to-32 step | -0.082 to 0.019 LSB | `linearity` |
| DNL and INL by the old forced-output method | at most 0.081 and 0.056 LSB | `linearity` |
| switch-pair COM nodes | 0.61 to 0.82 V over corners and samples | `linearity` |
| VBC at the slot boundary, largest move in the first sample and left at its end | 2.14 to 2.96 mV and 1.93 to 2.79 mV | `dynamic` |
| settling, what is left one period after the step | at most 0.026 LSB | `settling` |
| noise a refresh leaves on a cell, an estimate from `.noise` with flicker noise | at most 0.0091 LSB rms (ff_hot, strong end of the trim) | `stability` |

### Mismatch sweep

`make mismatch` runs the linearity bench with 30 samples at each corner on seed 5, which CI does not use. It was run once, outside CI, on the schematic array (`MISMATCH_FLAGS=--schematic`) of an earlier commit, whose linearity bench and static blocks are those of this table; the S-node capacitors added since carry no DC current. Every one of the 90 runs met both rows.

| Corner | Sigma of the DNL at the 31-to-32 step | Worst DNL | Worst INL | Splitter margin |
|---|---|---|---|---|
| tt | 0.035 LSB | 0.081 LSB | 0.060 LSB | 0.234 to 0.262 V |
| ss_cold | 0.042 LSB | 0.109 LSB | 0.085 LSB | 0.070 to 0.096 V |
| ff_hot | 0.031 LSB | 0.069 LSB | 0.059 LSB | 0.414 to 0.442 V |

The sigma must be at most 0.125 LSB. `make linearity-check` compares the composed code table with a loaded sweep of all 1024 codes in slot 16: at ss_cold with nominal devices on the extracted array the two differed by at most 0.0001 LSB (an earlier run, on Magic's netlist of the array).

### Runs outside CI

Each was run once through `signoff sim` on the extracted array, on the commit named in its row.

| Target | What it showed |
|---|---|
| `make boundary` | the record's last segment with the sequencer in slots 13, 14, 15 and 16, across the boundaries into 14, 15, 16 and 0, at three corners. After the mirror-image `cell_control` and the S-node capacitors (commit db39b8d, whose circuits are those of this table) the boundary sample is -0.021, +0.005, -0.091 and -0.009 LSB at tt, -0.027, -0.029, -0.088 and -0.019 LSB at ss_cold, and -0.019, -0.015, -0.106 and -0.006 LSB at ff_hot. Before them, with the position-15 resistors (commit 1358329), it was 0.077, 0.103, 0.021 and 0.011 LSB at tt, 0.076, 0.033, 0.177 and 0.032 LSB at ss_cold, and 0.071, 0.131, 0.197 and 0.015 LSB at ff_hot. At tt on commit 5d4c93b, with the record's shorter start-up, it reads -0.022, +0.008, -0.091 and -0.009 LSB. The 15-to-16 boundary stays near -0.1 LSB at every corner, above the 0.02 LSB aim. Traced after the CI run: every boundary leaves about +5.5 fC on the returning position, mostly from a 28 ps make skew, and POS15 releases it through the splitter over about 3.3 ns, past the end-of-period read (`doc/design_failures.rst`, handover charge at the splitter's input) |
| `handover_charge` | the whole analog DAC with the clock held, each boundary crossed at a code that puts its two positions on opposite outputs, a worst case that the record's codes rarely meet: +0.83 to +0.92 LSB at every thermometer boundary at tt before (commit 74397b0), and -0.05 to +0.35 LSB after, with -0.34 LSB at 14 to 15 (commit 18193ef) |
| `make fault-model` | the model bench at tt on the clean tree and on a copy with `circuit_calb_cap` (the CALB capacitor at a tenth of its length), commit 5d4c93b: refresh phase margin 71.6 to 35.3 deg, `model.refresh_noise_lsb` 0.0072 to 0.0121, `model.cell_after_error_lsb` +0.0006 to -0.0028, `model.inl_lsb` 0.0445 to 0.0641, `model.dnl_lsb` 0.0292 to 0.0429, `model.droop_lsb_per_us` 2.9e-5 to 1.9e-4, `model.kick_first_ppm` -476 to -506 |
| `make wrong-models` | the model with every parameter ideal and the model with its toggle charges sign-flipped, each a patch on a copy (`tests/faults/model_ideal.patch`, `tests/faults/model_toggle_sign.patch`), judged against the transistor figures of the two-core CI run on commit 5d4c93b (outside CI, same commit): the model with every parameter ideal gives model_agreement_db 0.37 dB (met) and 100% on each of model_h2_error_pct, model_h3_error_pct, model_harmonic_error_pct and model_boundary_error_pct (all missed); the model with its toggle charges and slopes sign-flipped gives 0.51 dB (met), 210.6%, 183.4%, 195.1% and 345.7% (all missed). The real model in the same CI run: 0.13 dB, 14.4%, 16.3%, 15.5% (met) and 102.4% (missed) |
| position voltage | the refresh bench with POS0 to POS14 held at 0.6, 0.7 and 0.9 V in place of 0.7 V (commit 74397b0, a patched copy): residual at 105 C at most 0.0029, 0.0023 and 0.0014 LSB and start-up at most 0.0083, 0.0078 and 0.0069 LSB, all at ff_hot, so the bench's ideal position sources do not hide a sensitivity |
| `make compliance` | the linearity bench at ss_cold with nominal devices and 62.5 ohm per side, 0.2496 V at full scale: DNL 0.0028 LSB, INL 0.0265 LSB, splitter margin 0.0948 V, against 0.0972 V with 50 ohm (commit 4f86dce, whose splitter, bias and switch pairs are those of this table) |
| `make stall` | the last record segment's deck started eight times side by side, twice, with the logic as XSPICE gates: 0 of 16 runs stopped (tt, an earlier commit) |
| crossed corners | every block's shortest bench at ss_cold with VDDA 3.6 V and VDDD 1.08 V, at ff_hot with VDDA 3.0 V and VDDD 1.08 V, and at tt with the passives at wcs and at bcs (`benches/crossings.toml`): every row met on an earlier commit, and the handover deck make-before-break with at least 0.49 ns of overlap on commit 5d4c93b, see the datasheet |

### Run times

The whole of `.ci/run` on two cores (`taskset -c 0,1 bash .ci/run` in a clean clone of commit 5d4c93b, with an empty HOME) passed in 37.5 minutes and used 73 CPU-minutes, the processor time of every process that it started as the shell accounts for its children, which .ci/run prints at its end. Nothing else ran on those two cores; the machine's other six ran `make fault-model`, `make wrong-models` and short handover runs during it. The budget is 150 CPU-minutes with the array drawn and 100 minutes on two cores. On 8 cores, `bash .ci/run` in a fresh clone of commit 2e1c0cd (the same circuits and benches, with two bench helpers shared and every printed figure equal) passed in 12.1 minutes and used 82 CPU-minutes, more than on two cores because twenty processes then share the 8 cores. That clone had no copy of the locked limits beside it, so its lock check was not applicable; the two-core run's lock check passed.

CPU-minutes depend on the host as well as on the load. On a later host (8 cores, Xeon at 2.0 GHz), `bash .ci/run` in a clean clone of commit a340110, which changes only documents and a deck comment after 2e1c0cd, passed in 29.5 minutes and used 199 CPU-minutes, over the 150 CPU-minute budget on that host, with every printed figure equal to the two-core run's. On that host the tt segment deck of the paragraph below took 607 s of CPU alone, 2.3 times the 264 s it took on the host of the two-core run, so the whole difference is the host's speed. The two-core run was not repeated there.

The table gives each bench's runs, the wall minutes of one run in that two-core run (from its run folders), and the CPU-minutes of its runs measured alone with `/usr/bin/time` on `signoff sim`, on commit 5945177, whose circuits and benches are those of 5d4c93b but for the model (model and flow on 5d4c93b and 52c8f58). Each bench's `minutes` covers its run on two cores with more than a third to spare.

| Bench | Runs | Minutes a run on two cores | CPU-minutes alone | `minutes` |
|---|---|---|---|---|
| dynamic at tt (trim search, margins deck, eight record segments side by side) | 1 | 19.9 | 28.1 | 110 |
| dynamic at ss_cold and ff_hot (trim search, margins deck, one segment) | 2 | 18.2 and 8.6 | 8.0 for both | 110 |
| linearity (17 trim decks, loaded pattern sweep in slot 16, forced check) | 24 | 0.3 to 0.6 | 7.7 (0.32 a run) | 20 |
| model (static and dynamic block runs, then three Icarus runs of the model) | 1 | 6.1 | 8.5 | 45 |
| settling (code held for nine periods) | 2 | 2.0 to 2.3 | 4.3 | 45 |
| refresh | 6 | 0.3 | 1.9 | 10 |
| stability (with the `.noise` estimate) | 3 | 0.2 | 0.6 | 15 |
| flow (stock OpenROAD flow on 2 cores, then its reports) | 1 | 1.0 | 1.4 | 30 |
| logic (Icarus testbench and reset test) | 1 | under 0.1 | 0.1 | 2 |
| faults `circuit_calb_cap` (refresh_stability at 3 corners), `circuit_clamp_input` (residual at 3 corners), `logic_hold_window` | 7 | 1.3 in all | not measured alone | |
| `signoff/cell_array.toml` (DRC 1.1 minutes, LVS, extraction, refresh at 3 corners at 105 C, layout fault 0.4 minutes) | 3 | 1.6 to 3.2 (refresh) | 0.9 (refresh) | 10 |
| `make test` with the build | 1 | | 0.5 | |

One record segment at tt (segment 7, the deck of the two-core run, run alone on one core while another run used the machine) took 264 s of CPU and accepted 6,954 time points. The start-up (operating point, 0.2 us pre-roll, one clock at code 0, two lead codes and two latency clocks) took 42 s and 1,158 points, 16%, and the 32 samples the other 84%, about 181 accepted points a clock period. Before the changes of this commit a segment accepted 7,619 points, of which start-up took 20% of the CPU. The whole-DAC deck holds these devices:

| Block | Instances | Devices each | Devices |
|---|---|---|---|
| `cell_control` | 17 | 30 (48 before) | 510 (816 before) |
| `cell_array`, reduced extraction | 1 | | 167 (134 MOS, 17 rppd, 16 MIM) and 1,092 extracted capacitors |
| `ccl_latch` | 21 | 14 | 294 |
| `lowcross_driver` | 21 | 10 | 210 |
| `switch_pair` | 22 | 4 | 88 |
| `lsb_splitter` | 1 | 64 | 64 |
| `bias` | 1 | 21 | 21 |
| `refresh_loop` with `reference_sink` and `clamp_ota` | 1 | 17 | 17 |
| `clock_buffer` | 1 | 6 | 6 |
| kit buffers behind the logic's outputs and the clock input | 56 | 4 | 224 |
| logic as XSPICE gates and flip-flops | | | 201 and 2 bridges |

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
| `make sim BENCH=dynamic CORNER=tt` | one bench at one corner, through `signoff sim`; `handover`, `handover_charge`, `margins` and `clock_skew` have no row and run only this way |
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
