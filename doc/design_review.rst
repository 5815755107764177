Design review
=============

The plan was reviewed before design work by reading and hand calculation, from the requirements and the plan alone, and then fixed. A second review of the plan added two cases (S1 and S2). The landed first cut was then reviewed by reading its netlists, benches and results with short runs of its own benches (L1 to L10), and the changed plan once more by reading (A1 to A5). The built specification was reviewed with short runs and held-out records (C1 to C13), and the plan for the drawn calibration core by reading, with two small decks and a study of the error spectrum (D1 to D7). The landing of the signed model figures and the reduced extraction was reviewed against the specification, with the goal formulas evaluated on the datasheet's figures and the reduced netlist compared with Magic's net by net (F1 to F7). The table keeps each failing case, its severity, the fix or the reason for none, and the run that covers it. Runs are named by bench and printed figure. Every bench that holds a row runs under ``signoff run`` in CI, and those with none (``handover``, ``handover_charge``, ``margins``, ``boundary``, ``stall``, ``linearity_check``) run outside CI through ``make`` or ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At a slot boundary three cascode gates swing from VDDA to VBC. With only wiring on VBC, their gate charge lifts VBC by 0.2 to 0.3 V, every S node follows, and one sample loses up to 150 LSB.
     - serious
     - VBC comes from a diode-connected stack in ``bias`` (two wide PMOS diodes at 250 uA, no amplifier, under 1 kohm) with 101 pF of MIM capacitance to VDDA.
     - ``dynamic``: the record's last segment crosses the slot boundary at clock 256 at every corner and prints ``vbc_kick_mv``, the largest VBC excursion in the first sample period after it, and ``vbc_after_sample_mv``, the excursion at its end (1.93 to 2.79 mV in CI on commit 5d4c93b (largest move 2.14 to 2.96 mV), within the plan's 3 mV aim); rows sfdr, function_typical and function.
   * - R2
     - With the hold node joined straight to CALB, CALB sits at the hold voltage, so at the low end of the trim range at ff_hot the main source reaches its knee and the calibration cascode goes into triode.
     - serious
     - A PMOS source follower in ``refresh_loop`` copies CALB onto the hold bus HB about 1 V higher, and the hold switch joins the hold node to HB. A MIM capacitor on CALB sets the dominant pole.
     - ``margins`` (one schematic cell with ``bias`` and ``refresh_loop``) at every corner with the cell trimmed to both ends of its range prints ``sat_margin_main_v``, ``sat_margin_cascode_out_v`` and ``sat_margin_cascode_cal_v``; rows residual, startup and refresh_stability.
   * - R3
     - The model's terms (cell error, droop, swap step) are near 0.01 LSB, so the model's SFDR sits near 90 dBc while the transistor record is set by switching charge, swap charge and the VBC kick. The 3 dB agreement cannot close.
     - serious
     - ``csdac_model`` carries each element kind's signed switching charge up and down (two periods), the handover charge of a thermometer position and of the splitter's input, and the VBC kick as a gain step (16 periods each), all from block runs that the model bench makes at its corner: the element data paths toggled one at a time, and the whole analog DAC with its clock held across the 0-to-1 boundary at codes 512 and 1023 and the 15-to-16 boundary at code 512. The runs showed the case's premise to be partly wrong: a thermometer toggle moves 4.8 to 5.0 LSB periods, most of it the share of the step that falls after the start of the averaging window, which is linear in the code, and only 0.14 LSB differs between up and down. The 256-sample record's largest spurs (bins 77 and 79) are those of the 10-bit quantised sine itself (72.7 dBc), so neither the transistors nor the model sit near 90 dBc.
     - ``model`` at tt: ``model.record_sfdr_dbc`` 72.82 dBc against the sfdr row's 72.41 dBc (goal model_agreement_db, 0.41 dB, CI), ``model.sfdr_dbc`` 80.08 dBc with the refresh spur at -84.0 dBc. Sample by sample, after a three-tap linear fit, the model's record and the transistors' differ by 0.10 LSB rms. Reopened by C1 and D2, and closed by their goals, which the real model meets and both wrong models miss.
   * - R4
     - A splitter branch written as one instance with m = n draws its width and length error once, which adds 0.2% a branch and takes DNL at the 31 to 32 step to 0.54 LSB.
     - moderate
     - ``lsb_splitter`` holds 64 separate unit instances of 16 um by 2.7 um, one for each LSB. The 17 cells are 17 instances.
     - ``linearity`` rows dnl and inl, 8 mismatch samples at each corner.
   * - R5
     - With one switch size for all 21 elements the binary COM nodes spread by 0.2 V and the dump unit sits near 0.1 V, which costs 0.08 to 0.13 LSB of DNL through the splitter's output conductance.
     - moderate
     - ``switch_pair`` scales its width with ``units`` and carries dummy gate area up to 64 units. The dump unit has its own static pair to OUTN.
     - ``linearity`` prints the COM voltages ``com_t0_v``, ``com_b0_v`` to ``com_b5_v`` and ``com_dump_v``; rows dnl and inl.
   * - R6
     - The CPU estimate left out the faults, and reltol = 1e-3 allows 0.2 mV on the output and 2.4 mV on the hold node against 0.1 mV and 0.2 mV needed.
     - moderate
     - Every simulation runs with method = gear and reltol = 1e-4. The linearity bench holds the static blocks only.
     - The wall time of CI and of each bench, kept in the README. One whole-DAC run takes about 18 s a clock period at tt, so the 272-clock record runs as eight segments side by side (``dynamic``).
   * - S1
     - The residual and settling figures are meant for the extracted array, and a drawn coupling from HSW to the hold node, or the drawn capacitance of the position nodes, would be missed by a deck that holds one schematic cell.
     - moderate
     - ``cell_array`` is drawn and extracted (C only), and every bench of ``signoff/csdac.toml`` simulates its extracted netlist. The ``refresh`` deck holds the whole array with the other 16 cells on CALB, HB and their POS nodes, and the ``settling`` deck the whole DAC.
     - ``refresh`` (rows residual and startup) and ``settling``, on the extracted array; ``signoff/cell_array.toml`` holds the residual row on the extracted array alone.
   * - S2
     - The linearity bench measured each element fed by its own cell, which is the state of slot 16 only, so a swapped CGS line or an error of the spare in service would pass.
     - moderate
     - ``linearity`` measures every element current in each of the 17 slot states, with the spare standing in at position k in slot k (through the splitter for k = 15), and judges the worst DNL and INL over all of them.
     - ``linearity`` rows dnl and inl, with ``dnl_slot16_lsb`` (every cell in its own position) printed beside the worst.
   * - L1
     - The splitter's 4u/10u units ran in triode (Vsd 0.235 V against a vdss of 0.375 V at ss_cold), so the switch pairs' threshold mismatch moved each binary weight, and the sigma of the DNL at the 31-to-32 step was 0.24 LSB at ss_cold.
     - serious
     - Units of 16u/2.7u (43 um2, W/L 5.9) with the VBS replica ``xbsr`` resized to match. The least margin is 0.070 to 0.096 V at ss_cold, 0.234 to 0.262 V at tt and 0.414 to 0.442 V at ff_hot.
     - ``linearity`` prints ``splitter_margin_v`` and ``dnl_31_32_lsb``; ``make mismatch`` (30 samples a corner, seed 5, outside CI) gave a sigma of the 31-to-32 DNL of 0.035 (tt), 0.042 (ss_cold) and 0.031 LSB (ff_hot) against 0.125 LSB; rows dnl and inl.
   * - L2
     - The linearity bench forced OUTP and OUTN to 0.1 V and steered every element to OUTP, so neither the switch state nor the output voltage counted; a loaded sweep gave up to 0.43 LSB of INL where the bench gave 0.21.
     - serious
     - The code table is composed from element currents measured with 50 ohm per side: each thermometer position's current in both switch states as a line in its output voltage, and the binary segment swept over its 64 codes at three thermometer levels, scaled by the current that feeds it in each slot. The forced figures are printed beside the loaded ones.
     - ``linearity`` rows dnl and inl, with ``dnl_forced_lsb`` and ``inl_forced_lsb``; ``make linearity-check`` compares the composed table with a loaded sweep of all 1024 codes in slot 16 (largest difference 0.0001 LSB at ss_cold, nominal devices, schematic array).
   * - L3
     - The noise that each refresh samples onto a hold node had no figure, and flicker noise was not in the residual budget.
     - serious
     - A ``.noise`` run of the closed loop (cell 0 in its slot, hold switch closed, flicker included) integrates the hold-node noise from 1 kHz to 1 GHz and refers it to the cell current through the trim source's 1/gm. The kit's rhigh and rppd resistors were first shown to make thermal and flicker noise in ``.noise`` (rppd: 8.065e-9 V/rtHz against 8.065e-9 from 4kTR).
     - ``stability`` prints ``refresh_noise_lsb``, the worst of nominal trim and both trim ends, an estimate from ``.noise``: 0.0087 LSB rms at tt, 0.0083 at ss_cold, 0.0091 at ff_hot, against 0.02 LSB in the residual budget.
   * - L4
     - Start-up was shown only at nominal trim, and a weak cell's loop is five times slower.
     - moderate
     - The ``refresh`` deck starts cells from 0 V and from VDDA at both ends of the trim range (plus and minus 23.4 uA at CALB). This showed a windup of the loop (see the design failures), now fixed by an anti-windup clamp on CALB in ``refresh_loop``.
     - ``refresh`` row startup, the worst of six cases (``startup_nominal_lsb`` and ``startup_trim_lsb`` printed beside it).
   * - L5
     - The linearity bench drove the cascode and hold-switch gates from behavioural sources in place of ``cell_control``.
     - moderate
     - Every gate is wired, for each slot state, to the VBC or VDDA net that ``cell_control`` connects it to; 17 ``cell_control`` instances cost about 200 ms a DC point against 10 to 20 ms.
     - ``linearity`` rows dnl and inl.
   * - L6
     - The stability bench copied the reference sink into the deck, so a change of ``refresh_loop`` would not reach the clamp_stability row.
     - moderate
     - ``reference_sink`` is a leaf subcircuit used by ``refresh_loop`` and by the stability deck. Its clamp output and cascode gate are separate ports, which ``refresh_loop`` joins and the deck opens.
     - ``stability`` row clamp_stability.
   * - L7
     - The settling deck started with every logic output low, so the spare had no path at the operating point, and a run took 8.5 to 8.9 minutes.
     - moderate
     - The deck starts in the reset state (slot 16) by ``.ic`` with every hold switch closed onto HB at the operating point, enters slot 0 at 8.5 ns and steps the code at 18.5 ns, and stops at 24.5 ns. The post script fails the run unless the step falls in slot 0.
     - ``settling`` row settling (3 minutes a run on the extracted array).
   * - L8
     - On a fresh machine ``make test`` stopped with no pytest.
     - moderate
     - ``make test`` and ``make signoff`` both install their Python packages first (``make deps``).
     - ``.ci/run`` from an empty HOME in a fresh clone, which calls ``make test``.
   * - L9
     - CI took 32.2 minutes on 8 cores before the extracted array, and about 240 CPU-minutes, past a 2-core machine's limit.
     - moderate
     - ss_cold and ff_hot run only the record segment that holds the slot boundary, the record's pre-roll is 0.2 us, the linearity and refresh decks use KLU, and the two configurations run side by side. Every bench's runs and CPU-minutes are in the README.
     - The README's table from the final CI run.
   * - L10
     - The Icarus co-simulation shim could lose a wake-up and stop a whole-DAC run for good (3 of 8 starts of one deck).
     - serious
     - ``csdac_logic`` is synthesised by Yosys into XSPICE gates and flip-flops that run in ngspice's own kernel on one thread; a record segment starts every flip-flop at its own clock's state. ``tests/test_logic_netlist.py`` checks the netlist against the RTL in Icarus from reset and restarted at four clocks.
     - ``make stall``: 0 of 16 starts of the last segment's deck stopped (tt, outside CI); the ``dynamic`` and ``settling`` benches in CI.
   * - A1
     - The refresh, stability and settling decks were never timed on the extracted array.
     - moderate
     - Each was timed on the extracted array and its ``minutes`` set with margin: refresh 2.4 to 3 minutes a run (limit 10), stability about 2 (limit 5), settling about 3 (limit 10).
     - The README's table of runs and CPU-minutes.
   * - A2
     - The extracted array renumbers devices, so the refresh deck's device probes would void its runs, and deleting the array's wire loads dropped the POS wiring outside it.
     - moderate
     - The refresh deck probes labelled nodes only (hold, S and trim of every cell are labelled in the array's top cell). The saturation margins come from the ``margins`` deck, a schematic cell with ``bias`` and ``refresh_loop``, which the ``dynamic`` bench runs beside its record. The POS, CALB and HB wiring outside the array is estimated in ``csdac_analog.sp``.
     - Rows residual, startup and settling; ``dynamic`` prints ``sat_margin_main_v``, ``sat_margin_cascode_out_v`` and ``sat_margin_cascode_cal_v``.
   * - A3
     - A larger splitter unit raises the POS15 to VBS capacitance, so the slot-15 handover, when the spare takes over POS15, could move every binary weight at once.
     - moderate
     - Units of 43 um2 at W/L 5.9 keep the 31-to-32 sigma within budget (L1). The handover at POS15 first left one sample 0.34 LSB off at the 14-to-15 boundary and 0.73 LSB off at the 15-to-16 boundary (tt), because the two cells' cascode edges were skewed and the spare's larger S node gives back more charge, and that net charge on POS15 settles through the splitter in a few ns. Resistors in series with CGO15 and CGC15 (about 4 and 1.5 kohm, in ``csdac_analog``) delay cell 15's cascode edges until the net charge on POS15 is near zero (+6 and -5 fC at the two boundaries) and add no charge to VBC. Reopened by C3, which found that the balance holds at tt only.
     - ``make boundary`` (outside CI), which runs the record's last segment with the sequencer in slots 14 and 15: ``slot14_boundary_error_lsb`` 0.0154 and ``slot15_boundary_error_lsb`` 0.0175 at tt, every sample within 0.018 LSB, and at most 0.19 LSB at ss_cold and 0.22 LSB at ff_hot (``signoff sim``). These figures predate C3 and C4, which give the present ones.
   * - A4
     - A loaded code sweep in all 17 slot states is some 17,000 DC solutions and would time out.
     - serious
     - The table is composed from far fewer solutions (L2): 17 small trim decks, one loaded pattern sweep of 263 points in slot 16, and the spare's current at each position.
     - ``linearity``, 2.5 to 5.8 minutes a run on the extracted array before KLU; ``make linearity-check``.
   * - A5
     - The plan's bench minutes summed to about 340 CPU-minutes, past 30 minutes on 8 cores and past a 2-core machine's limit.
     - serious
     - As L9. Circuit faults are aimed at the stability deck, the layout fault at LVS.
     - The README's table from the final CI run.
   * - C1
     - A 10-bit quantised sine of 13 cycles in 256 samples has an SFDR of 72.65 dBc by itself, so the sfdr row and the model's SFDR agreement show the quantiser: an ideal model comes within 0.26 dB of the transistors, closer than the real model.
     - serious
     - The ``dynamic`` and ``model`` benches print, from the same record, the error spectrum's largest bin against the tone and its bin, where the error is the period-averaged output less a least-squares fit of gain, offset and one delay tap on the ideal codes (``csdac/measure.py``, with tests of an injected harmonic, its sign, an error-free record and garbled input). Stretch rows carry them into goals (D2).
     - ``dynamic.error_spur_dbc`` -79.25 dBc at bin 99 and ``model.record_error_spur_dbc`` -78.62 dBc at bin 99 (tt, CI).
   * - C2
     - The planted splitter fault aimed at the stretch row model_sfdr, which gates nothing, so no check could catch it, and the 'tool:' row that said so was not true.
     - serious
     - The splitter fault and its 'tool:' row are gone. The circuit fault ``circuit_calb_cap`` (the CALB capacitor of ``refresh_loop`` at a tenth of its length) fails refresh_stability in CI, and the model takes its refresh noise, residual and droop from blocks that include ``refresh_loop``.
     - The faults check of ``signoff/csdac.toml``; ``make fault-model`` (model bench at tt, clean and faulted, outside CI): refresh_pm_deg 71.8 to 36.4 deg, ``model.refresh_noise_lsb`` 0.0072 to 0.0120, ``model.inl_lsb`` 0.037 to 0.057, ``model.dnl_lsb`` 0.024 to 0.038.
   * - C3
     - Position 15, the splitter's input, settles over several clock periods, and the two resistors in cell 15's cascode gate lines balanced its handover charge at tt only (0.19 LSB at ss_cold and 0.22 LSB at ff_hot), because an RC delay follows the resistor corner and not the gate delays of ``cell_control``.
     - serious
     - Not fixed. A leaner ``cell_control`` (one make-before-break level shifter from equal local inverters, 30 devices) with kit capacitors from CGO15, CGO14 and CGC16 onto POS15 brought the two POS15 boundaries to 0.011 to 0.041 LSB at every corner, but left 0.17 to 0.26 LSB at the 13-to-14 and 16-to-0 boundaries, because a capacitor from a gate line gives back over a refresh period all the charge that it gives (design failures, position-15 handover). It was not kept. The resistors stay and do not track the corners, with the wire loads of C7 added.
     - ``make boundary`` (outside CI, the record's last segment in slots 13 to 16, boundary sample): 0.077, 0.103, 0.021 and 0.011 LSB at tt, 0.076, 0.033, 0.177 and 0.032 LSB at ss_cold, 0.071, 0.131, 0.197 and 0.015 LSB at ff_hot at the 13-to-14, 14-to-15, 15-to-16 and 16-to-0 boundaries. The aim of 0.02 LSB is missed. Row function at ss_cold and ff_hot in CI (C4).
   * - C4
     - The function row at ss_cold and ff_hot ran the segment across the 0-to-1 boundary, while the worst boundaries were run only outside CI.
     - moderate
     - At ss_cold and ff_hot the ``dynamic`` bench runs the record's last segment with the sequencer in slot 15, so its boundary is the 15-to-16 handover of the splitter's input.
     - Row function: 0.177 LSB at ss_cold and 0.197 LSB at ff_hot (CI).
   * - C5
     - The settling deck took its final value 4.9 ns after the edge and stopped 6 ns after it, so a tail longer than one period counted as settled.
     - moderate
     - The deck holds code 1023 for nine periods. The final value is read at the end of the ninth, at the same clock phase as the step's own period, and a later period whose read is still outside 0.5 LSB counts against the settling time (``benches/settling_post.py``, with a test of a slow tail).
     - Row settling: 2.80 ns, ``tail_lsb`` at most 0.027 LSB (ss_cold, CI).
   * - C6
     - The power figure left out the clock input buffer and the logic.
     - moderate
     - The clock input buffer of the whole-DAC benches draws from VDDD. The flow bench prints the routed logic's power at 200 MHz from OpenROAD's report (``flow.power_mw``, the larger of the slow and fast corners), a stretch row carries it, and the goal ``total_power_mw`` adds it to the power row against 40 mW.
     - Goal total_power_mw: 18.98 mW (17.48 mW of the DAC and 1.50 mW of the logic, CI).
   * - C7
     - The cascode-gate lines, SEL and HOLD carried no wire load, while the position-15 timing depends on them.
     - moderate
     - ``csdac_analog.sp`` carries estimated loads from the routing distance on every CGO, CGC and CGS line, on SEL and HOLD, and on HSW and HSWB (3 fF on each gate line for about 20 um to the array's edge, 12 fF on HSW and HSWB for about 110 um up the column, and 9 to 73 fF on SEL and HOLD along the bus of 17 controls).
     - ``make boundary`` and the ``handover`` deck at three corners (below, C3).
   * - C8
     - Magic's netlist of the array held 637 devices against 151 in the schematic, 20% of the whole DAC, and slowed every deck.
     - serious
     - ``layout/reduce_extraction.py``, run by ``make build`` after Magic's extraction, drops the 186 devices with one net on all four terminals, merges the 434 fingers into the 134 schematic devices with m, and keeps all 1,092 capacitors (3,528.6 fF). Both configurations name it with the ``extracted`` key, and lvs and pex pass.
     - ``tests/test_extraction.py``; linearity at ss_cold with nominal devices gave equal figures before and after (DNL 0.0025, INL 0.0208 LSB) in 61.8 s of CPU instead of 168.6 s; refresh at tt 124.5 s instead of 246.8 s, stability 38.9 s instead of 105.5 s (``signoff sim``, outside CI).
   * - C9
     - CI used 357 CPU-minutes and would time out on a 2-core runner, and the record at tt alone used 146.
     - serious
     - The reduced extraction (C8), two lead codes in place of four before each record segment, the record's rows first in the lock, and ``minutes`` of each bench set for a 2-core runner, where a bench shares the two cores with the rest of CI. A leaner ``cell_control`` was tried with C3 and not kept. .ci/run prints its core count, wall time and CPU-minutes.
     - .ci/run on commit 1358329: 230 CPU-minutes and 34.5 minutes on 8 cores with another run beside it (195 and 45 on the same tree with more beside it, 154 and 26 with the leaner ``cell_control`` that C3's trial did not keep). The budget is not met yet; the README's table.
   * - C10
     - Magic gave each hold node's whole metal area to one junction (12.7 um2 and 88.9 um), three times the drawn p+, so droop was pessimistic.
     - moderate
     - The reduction gives each merged device the drawn diffusion of its terminals, read from the GDS and divided by m.
     - ``tests/test_extraction.py``: every hold node's junctions sum to the drawn 4.08 um2 and 26.04 um; rows residual and startup.
   * - C11
     - The splitter units keep 0.070 to 0.075 V of saturation margin at ss_cold with the outputs at 0.2 V, and the review expected it to fall one for one with the output voltage, to about 0.02 V at the 0.25 V compliance.
     - moderate
     - No change. The switch pairs run in saturation with their gates at 0 V, so each COM node sits one switch Vsg above ground and not above the output, and the splitter's drains do not follow the output. The compliance of 0 to 0.25 V is the one shown.
     - ``make compliance``, the linearity bench at ss_cold with nominal devices and 62.5 ohm per side (0.2496 V at full scale): DNL 0.0028 LSB, INL 0.0265 LSB, splitter margin 0.0948 V against 0.0972 V with 50 ohm (outside CI).
   * - C12
     - The model's tests passed with the splitter handover doubled and its sign swapped, the binary tap-1 charges swapped and the binary output conductance's sign flipped, and nothing tested the parameter extraction.
     - moderate
     - ``tests/test_model.py`` has a test with a known answer in size and sign for every term of the model and tests of ``benches/model.py``'s extraction functions on small written inputs.
     - ``make test``: each of the three edits, applied alone to a copy, failed it (3, 6 and 1 tests).
   * - C13
     - The logic bench's one-server check reads the model's positions from SEL, so it repeats the one-hot check of SEL and cannot see a gap or an overlap at a handover, while the datasheet said it did.
     - moderate
     - The datasheet says what the logic bench checks, and that the handover is shown by the function row.
     - Row function across the 0-to-1 boundary at tt and the 15-to-16 boundary at ss_cold and ff_hot; ``make boundary``.
   * - D1
     - The kit's MOS subcircuits multiply as, ad, ps and pd by m, so a merged device with summed areas would put 279 fF on a cell's S node where the fingers give 74.9 fF.
     - serious
     - A merged device carries the per-finger area, the drawn diffusion of each terminal divided by m.
     - ``tests/test_extraction.py``: node capacitance of the reduced and of Magic's netlist in one ``.ac`` run each, at S 184.85 fF for both, POS 33.97 fF for both, hold 2,117.5 against 2,125.1 fF (0.36%) and CALB 306.84 fF for both.
   * - D2
     - The error spectrum's largest bin cannot judge the model's switching charge: a charge that scales with the weight is absorbed by the fit's delay tap, a flipped sign leaves every magnitude equal, and one boundary sample is a flat -110 dBc.
     - serious
     - Both benches also print the error's second and third harmonics as complex numbers referred to the tone's phase and the signed error of the first sample after the boundary. Two goals of the project's own judge the model: ``model_harmonic_error_pct``, the vector differences of the two harmonics as a share of the transistors' own magnitudes (at most 70%), and ``model_boundary_error_pct``, the boundary samples' difference as a share of the transistors' (at most 40%). An ideal model scores 100% on both by construction.
     - Goals in CI: 49.8% and 20.3%. ``make wrong-models`` against that record: every parameter ideal 100% and 100%, toggle charges sign-flipped 162.4% and 52.5%, each missing both goals, while their SFDR agreement (0.24 and 0.29 dB) meets the locked 3 dB (outside CI, against the CI run on commit b7ee3b7).
   * - D3
     - The refresh loop's blocks nest, so drawing it as listed would hide the children's layout.
     - moderate
     - Planned: leaves clamp_ota, sink_core and hold_follower, with reference_sink and refresh_loop as grouping netlists.
     - The issue that draws the calibration core.
   * - D4
     - With a fresh permutation every period a cell can serve 32 slots between refreshes.
     - moderate
     - Planned for the randomized mode: the age at 33 slots in residual, droop and the model, the LFSR in the restart state, and a permutation check in the logic bench.
     - The mode's own rows, when it is built.
   * - D5
     - Merging instances that the schematic keeps apart would merge their mismatch draws.
     - moderate
     - The reduction merges only the fingers of one drawn device and stops with an error if two schematic instances share their nets.
     - ``tests/test_extraction.py`` (a written netlist with two such instances is refused); the mismatch sweep on the drawn splitter, when it is drawn.
   * - D6
     - Return-to-zero as first written needs a third switch per element, a three-way driver and a zero phase.
     - moderate
     - Planned for the return-to-zero mode, with its own review.
     - The mode's own review.
   * - D7
     - The listed cuts did not reach 200 CPU-minutes with what the next steps add, and a bench with eight processes gets little more than 1.8 of 2 cores.
     - moderate
     - As C9, with every bench's ``minutes`` at least 0.6 times its CPU-minutes a run.
     - .ci/run's printed CPU-minutes; the README's table.
   * - F1
     - The specification asks for two planted circuit faults, one of which moves a figure of the model, and only ``circuit_calb_cap`` was left, with no pending row for the other. The run showing that it moves the model was made on a tree that was never a commit.
     - serious
     - ``tests/faults/circuit_clamp_input.patch``: the clamp OTA's inverting input drawn 2 um wide where its partner is 20 um, a dropped zero. The sink's drain falls to VSS and every trim runs to the end of its range. No single believable slip took the clamp loop under 60 degrees, so the fault is aimed at the residual row. It also showed that the stability bench printed its starting value of 1000 degrees for a loop with no crossover, which the bench now refuses.
     - The faults check of ``signoff/csdac.toml`` in CI (residual 103.0 to 104.7 LSB with the fault, ``signoff sim`` at three corners). ``make fault-model`` on commit 5d4c93b, outside CI: see the README.
   * - F2
     - ``model_harmonic_error_pct`` sums both harmonics, so a good H2 hides a bad H3 (79% off alone), and ``model_boundary_error_pct`` is relative to a sample that the design drives toward zero, at the boundary that gives the model's handover parameter.
     - serious
     - Two more goals of the project's own, ``model_h2_error_pct`` and ``model_h3_error_pct``, each at most 41% of the transistors' own or of 0.0162 LSB. The missing odd distortion was found (each toggle's charge moves with the output before it) and added as ``toggle_slope``. The boundary goal stands. Judging it at a boundary that no parameter comes from was not done, because every boundary now gives the model its own handover (F5).
     - Goals in the two-core CI run on commit 5d4c93b: ``model_h2_error_pct`` 14.4%, ``model_h3_error_pct`` 16.3% and ``model_harmonic_error_pct`` 15.5%, met, and ``model_boundary_error_pct`` 102.4%, not met and pending after three recorded attempts (63%, 55% and 102%, ``doc/design_failures.rst``). ``make wrong-models`` against that record, outside CI: every parameter ideal 100% on each harmonic goal, toggle charges sign-flipped 210.6% and 183.4%, both missing both, while their SFDR agreement (0.37 and 0.51 dB) meets the locked 3 dB.
   * - F3
     - CI took 125.3 minutes and 233 CPU-minutes on two cores, and cell_array.toml's refresh run timed out beside csdac.toml's runs.
     - serious
     - The leaner ``cell_control`` (30 devices instead of 48, 510 in the DAC instead of 816), record segments that stop after their last window, data edges on the clock's own breakpoints and one clock at code 0 before the lead. Each bench's CPU-minutes were measured alone, and a tt record segment accepts 6,976 time points instead of 7,619. The record at tt took 28 CPU-minutes alone, so most of the 130 credited to it before was load on the machine.
     - .ci/run on two cores (``taskset -c 0,1``) in a clean clone of commit 5d4c93b passed in 37.5 minutes and 73 CPU-minutes, with both configurations open only on their pending rows. The README's table of runs.
   * - F4
     - The resistors at position 15 balanced the handover at tt only, and every boundary carried charge because the spare's S node (381 fF) held more than a cell's (163 fF) and the two paths of ``cell_control`` had unequal stage counts.
     - moderate
     - Each cell's S node has a 200 fF kit MIM capacitor, drawn in the array, and ``cell_control`` is one level shifter whose two sides drive the cascodes as mirror images. The resistors are gone. The select reaches one side through one inverter and the other through two, and the second inverter's size aligns the edges within 13 ps at the three corners, which is a sizing that tracks over the corners, not equality by construction. A select driven as a complementary pair from the logic would remove it.
     - ``make boundary`` at three corners, outside CI: worst -0.106 LSB (ff_hot, 15 to 16) against 0.197 before, every other boundary within 0.029 LSB. The 15-to-16 boundary stays near -0.1 LSB at every corner, above the 0.02 LSB aim: about +5.5 fC is left on the returning position at every boundary, mostly from a 28 ps make skew, and POS15 releases it through the splitter past the end-of-period read (``doc/design_failures.rst``, handover charge at the splitter's input, probed decks outside CI).
   * - F5
     - The model applied the 0-to-1 boundary's charge to every boundary, and its droop was zero.
     - moderate
     - One clock-held deck steps through every boundary and gives each slot's own handover charge, and the droop of each cell comes from the ``refresh`` deck's 20.28 us window.
     - ``model`` at tt prints ``handover_0_lsb`` to ``handover_16_lsb`` and the droop (1.86e-5 LSB/us on the mean); the model's own tests.
   * - F6
     - The boundary-sample test restated its definition, the README miscounted the goals of the project's own, R1 quoted an old VBC figure, the handover deck differed from ``csdac_analog``, ``wrong-models`` was not in .PHONY, and the datasheet did not say which activity and corner the logic's power uses.
     - minor
     - The test runs the model with a lone handover term and finds the sample that moves. Each of the others is corrected where it stands.
     - ``make test``; the README and the datasheet.
   * - F7
     - Block benches hold the positions with ideal sources at 0.7 V (POS15 at 1.0 V), where the switch pairs set 0.62 to 0.83 V, and the handover deck drives VBC from a source.
     - minor
     - Planned with the drawn data path: the refresh and stability decks will hold the switch pairs and the splitter at DC, and the handover deck ``bias``. Until then the residual's sensitivity to the position voltage was recorded once.
     - ``refresh`` with the positions at 0.6, 0.7 and 0.9 V on commit 74397b0 (``signoff sim``, outside CI): residual at 105 C at most 0.0029, 0.0023 and 0.0014 LSB and start-up at most 0.0083, 0.0078 and 0.0069 LSB, all at ff_hot. The handover deck still drives VBC from a source; the ``handover_charge`` and ``boundary`` runs hold the whole analog DAC with ``bias``.
   * - G1
     - The datasheet's and README's start-up and settling conditions were broader than their runs: start-up assumes a settled bias, and settling reads its final value at the same clock phase.
     - minor
     - Both conditions narrowed.
     - Documents only.
