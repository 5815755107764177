# csdac

csdac is a 10-bit, 200 MS/s current-steering DAC with analog background self-calibration, delivered as hard IP on IHP SG13G2 for an industrial motor-control chip. It drives 4 mA full scale into 50 ohm on each of OUTP and OUTN. Seventeen floating sg13_hv PMOS cascode cells of 64 LSB each feed the output: 15 form the 4-bit thermometer segment, one feeds a 6-bit binary splitter, and a spare stands in at the position of whichever cell is being refreshed. A refresh loop compares each cell in turn with the reference current and rewrites the trim voltage held on the cell's MOS capacitor, one slot of 256 clocks a cell, while the output never loses a cell. Latches, drivers and switches are sg13_lv devices on 1.2 V, and the cells, loop and bias run on 3.3 V. The 17 cells and their hold capacitors (`cell_array`) are drawn in common centroid and extracted; the other blocks are schematics with estimated wire loads.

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

Figures from `bash .ci/run` in a clean clone of commit 78a64d6 on 2026-12-20 (8 cores, empty HOME); the commits after it change only documents and plots. Both configurations ended in SIGNOFF OPEN with every row met, and `signoff/pending` holds one planted fault that the sign-off tool cannot judge and the array's residual row (see below). `cell_array` is its extracted layout (C only) in every bench, and the other blocks are schematics with estimated wire loads, which is why the sign-off tool labels the rows "met on the schematic". Worst case over the corners tt, ss_cold and ff_hot and, for DNL and INL, over 8 fixed-seed mismatch samples at each corner and all 17 slot states. The model rows come from the model bench, whose parameters come from its own block runs at tt, and the logic and flow rows from Icarus and the stock OpenROAD flow.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.078 LSB (0.11 to 0.27 before calibration) | ss_cold, sample 5 | extracted array, loaded outputs |
| inl | at most 1 LSB | 0.069 LSB (0.10 to 0.21 before calibration) | ss_cold, sample 5 | extracted array, loaded outputs |
| residual | at most 0.25 LSB | 0.0020 LSB | ff_hot at 105 C | extracted array |
| startup | at most 0.25 LSB | 0.0077 LSB | ff_hot, worst of six starts | extracted array |
| settling | at most 4 ns | 2.80 ns | ss_cold at 105 C | extracted array |
| sfdr | at least 60 dBc | 72.4 dBc | tt | extracted array |
| power | at most 40 mW | 17.5 mW (15.9 at ss_cold, 19.1 at ff_hot) | tt | extracted array |
| function_typical | at most 0.5 LSB | 0.019 LSB | tt, 256 samples | extracted array |
| function | at most 1 LSB | 0.027 LSB | ss_cold, 32 samples across the boundary | extracted array |
| clamp_stability | at least 60 deg | 84.0 deg | ff_hot | extracted array |
| refresh_stability | at least 60 deg | 70.9 deg | ss_cold | extracted array |
| cell_array: residual | at most 0.25 LSB | 0.0020 LSB | ff_hot at 105 C | extracted array, `signoff/cell_array.toml` |
| model_sfdr (stretch) | at least 66 dBc | 80.1 dBc (refresh spur -84.0 dBc) | tt, 16 refresh periods | model, parameters from block runs at tt |
| model_record (stretch) | | 72.8 dBc | tt, the sfdr row's record | model, parameters from block runs at tt |
| goal model_agreement_db | at most 3 dB | 0.42 dB | tt | model against the extracted array's record |
| logic_bench | 0 failures | 0 | three refresh periods, two resets | RTL with the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | 55 output bits, in reset and 300 clocks after | RTL, Icarus |
| flow_setup | at least 0 ns | 1.021 ns | slow Liberty corner, 5% derate | routed logic, stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.097 ns | fast Liberty corner, 5% derate | routed logic |
| flow_violations | 0 | 0 | routing DRC, antenna and unrouted nets | routed logic |

`signoff/cell_array.toml` signs off the drawn array: zero DRC errors in the kit's KLayout deck, an LVS match and the planted layout fault caught by LVS. Its residual row is met on the extracted array but stays open, because the refresh deck also holds `bias`, `cell_control` and `refresh_loop`, which are not drawn. In `signoff/csdac.toml` the planted circuit fault on `refresh_loop` and the planted logic fault are caught, and the planted splitter fault, which moves the model's SFDR, stays open: the sign-off tool runs nothing for a fault aimed at the stretch row model_sfdr, so `make fault-model` stands in for it (below). Every open item is listed in `signoff/pending`, which CI prints.

Beside the rows the benches print the review's figures, all from the same CI run:

| Figure | Value | Bench |
|---|---|---|
| least saturation margin, main source, output and calibration cascodes, cell at either end of its trim range | 0.22, 0.66 and 0.31 V (0.15 V needed) | `dynamic` (the `margins` deck, schematic cell) |
| least saturation margin of the splitter units | 0.075 V at ss_cold, 0.43 V at ff_hot | `linearity` |
| DNL at the 31-to-32 step | -0.030 to 0.065 LSB | `linearity` |
| DNL and INL by the old forced-output method | at most 0.066 and 0.049 LSB | `linearity` |
| switch-pair COM nodes | 0.62 to 0.82 V over corners and samples | `linearity` |
| VBC at the slot boundary, largest move in the first sample and left at its end | 2.69 to 2.89 mV and 2.45 to 2.66 mV | `dynamic` |
| noise a refresh leaves on a cell, an estimate from `.noise` with flicker noise | at most 0.0091 LSB rms (ff_hot, strong end of the trim) | `stability` |

### Mismatch sweep

`make mismatch` runs the linearity bench with 30 samples at each corner on seed 5, which CI does not use. It was run once, outside CI, on the schematic array (`MISMATCH_FLAGS=--schematic`, about three times faster than the extracted one and equal to it at DC to 4 digits). Every one of the 90 runs met both rows.

| Corner | Sigma of the DNL at the 31-to-32 step | Worst DNL | Worst INL | Splitter margin |
|---|---|---|---|---|
| tt | 0.035 LSB | 0.081 LSB | 0.060 LSB | 0.234 to 0.262 V |
| ss_cold | 0.042 LSB | 0.109 LSB | 0.085 LSB | 0.070 to 0.096 V |
| ff_hot | 0.031 LSB | 0.069 LSB | 0.059 LSB | 0.414 to 0.442 V |

The sigma must be at most 0.125 LSB. `make linearity-check` compares the composed code table with a loaded sweep of all 1024 codes in slot 16: at ss_cold with nominal devices on the extracted array the two differ by at most 0.0001 LSB (8.9 minutes, outside CI).

### Runs outside CI

| Target | What it showed |
|---|---|
| `make stall` | the last record segment's deck started eight times side by side, twice, with the logic as XSPICE gates: 0 of 16 runs stopped (tt) |
| `make boundary` | the record's last segment with the sequencer in slot 14 and in slot 15, where the spare takes over or gives back POS15, the splitter's input: every sample within 0.018 LSB at tt (0.0154 LSB at the 14-to-15 boundary, 0.0175 LSB at the 15-to-16 boundary), and the boundary sample 0.19 LSB off at ss_cold and 0.22 LSB at ff_hot (`signoff sim`). Before the resistors in cell 15's cascode gate lines (design review, A3) the tt figures were 0.34 and 0.73 LSB |
| `make fault-model` | the model bench at tt on a copy with the planted splitter fault (`tests/faults/circuit_splitter_unit.patch`, one unit of the 32-unit branch on B4): model.sfdr_dbc 63.94 dBc (model_record 61.48 dBc, model DNL 2.0 LSB) against 80.1 dBc on the clean design. It stands in for the `[[fault]]` entry, which the sign-off tool cannot judge because it aims at a stretch row (see `signoff/pending`) |
| crossed corners | every block's shortest bench at ss_cold with VDDA 3.6 V and VDDD 1.08 V, at ff_hot with VDDA 3.0 V and VDDD 1.08 V, and (refresh, stability, margins) at tt with the passives at wcs and at bcs (`benches/crossings.toml`): every row met, see the datasheet |

### Run times

Measured in the CI run above, each ngspice run on one thread, with the two configurations and their benches side by side on 8 cores. The whole of `.ci/run` used 357 CPU-minutes, the summed processor time of every process that it started (read from the process tree every 10 s). The table gives each bench's runs, the wall minutes of one run, and the summed wall time of its ngspice runs, which is an upper bound on its CPU-minutes because 10 to 14 processes shared the 8 cores for most of the run. Alone on the machine, outside CI, the dynamic bench at tt used 146 CPU-minutes (measured before the resistors at position 15 were added), the model bench 14.3 (6.6 minutes wall), the flow 3.1 and the logic bench 0.2.

| Bench | Runs | Minutes a run | CPU-minutes (upper bound) |
|---|---|---|---|
| dynamic (trim search, margins deck, record segments side by side) | 3 (tt with 8 segments, ss_cold and ff_hot with 1) | 30.5 to 33.4 | 307 |
| linearity (17 trim decks, loaded pattern sweep in slot 16, forced check) | 3 corners x 8 samples | 2.6 to 4.5 | 83 |
| model (static and dynamic block runs, then three Icarus runs of the model) | 1 (tt) | 10.1 | 27 |
| refresh | 6 (3 corners, each also at 105 C) | 3.1 to 3.5 | 20 |
| stability (with the `.noise` estimate) | 3 | 3.4 to 6.2 | 15 |
| settling | 2 (ss_cold at -40 and 105 C) | 6.2 to 6.4 | 13 |
| flow (stock OpenROAD flow on 2 cores, then its reports) | 1 | 5.9 | 6 |
| logic (Icarus testbench and reset test) | 1 | 0.3 | 0.3 |
| faults `circuit_calb_cap` (stability at 3 corners), `logic_hold_window`, `circuit_splitter_unit` (not run by the tool) | 3 + 1 | 0 to 4 | 8 |
| `signoff/cell_array.toml` (DRC, LVS, extraction, refresh at 3 corners, layout fault) | 1 | 5 | 10 |

The whole of `.ci/run` took 51.9 minutes (3115 s), over the 30-minute aim, and the rows do not allow less on this bench set. The run is bound by processor time: 357 CPU-minutes on 8 cores cannot take less than 45 minutes. The time goes to the typical-corner record: 256 samples of the whole DAC on transistors cost about 20 s of CPU a clock period with the extracted array (about 2,400 devices, of which the 17 `cell_control` blocks are 816), so its eight segments, each 39 clock periods after a pre-roll with the clock held, take 16 CPU-minutes each, and the short records at ss_cold and ff_hot, which the function row needs at every corner, cost as much as two more. The record needs all 256 samples for its SFDR, and its tolerance (reltol 1e-4, finding R6 of the design review) doubles the time points against reltol 1e-3 (177 s against 288 s for ten clocks, measured outside CI). The sign-off tool also starts the runs in the order of the rows, eight at a time, so the record at tt starts after the linearity bench's 24 runs, some 12 minutes in. On a 2-core machine the same CI would need about 180 minutes, past CI's 120-minute limit.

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
| `make build` | the logic as XSPICE gates (Yosys, then `csdac/logic_netlist.py`, into `build/rtl`) and the drawn array (Magic, into `build/layout`) |
| `make sim BENCH=dynamic CORNER=tt` | one bench at one corner, through `signoff sim`; `handover`, `margins` and `clock_skew` have no row and run only this way |
| `make flow` | `csdac_logic` through the stock OpenROAD flow into `build/flow`, and its slack and violation figures |
| `make mismatch`, `make linearity-check`, `make boundary`, `make stall`, `make fault-model` | the runs outside CI above |
| `make layout_png` | the layout picture in `doc/` |
| `make plots` | the datasheet's plots, from the last sign-off run (needs matplotlib) |

`.ci/run` installs make, runs `make test`, runs `signoff run` on both configurations side by side, prints their reports and `signoff/pending`, and fails if either run fails.

The tools that the project uses and does not install are on the machine image: ngspice 45 with the IHP SG13G2 OSDI models (`$PDK_ROOT/ihp-sg13g2`), Yosys with read_slang, Icarus Verilog 13 (the tests, the logic bench and the model), OpenROAD-flow-scripts with the ihp-sg13g2 platform (`$FLOW_HOME`), Magic, KLayout's Python module (`$PYTHON_EXE`) and `signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE, and the grouping netlist `csdac_analog.sp` |
| `layout/` | the Magic Tcl script that draws `cell_array`, with its GDS fix-up and picture scripts |
| `rtl/` | `refresh_sequencer`, `thermometer_decoder`, `csdac_logic` in SystemVerilog, and the Yosys script for the benches |
| `model/` | `csdac_model`, the real-number model of the analog DAC |
| `flow/` | the OpenROAD flow's script, configuration and constraints for `csdac_logic` |
| `benches/` | ngspice decks, the command benches and the Icarus testbenches, with the logic's bridges in `benches/lib/` |
| `csdac/` | measurement code (INL, DNL, SFDR, settling, code error), the logic netlist writer and the bench helpers |
| `tests/` | tests of the measurement code, the model and the logic netlist, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
