Design failures
===============

Each entry is a fault that a simulation showed during the design, with its cause and its fix. Figures are from schematic simulation at the corner named.

VREFD too low in the first bias
-------------------------------

The first ``bias`` put VREFD at 0.27 V at tt, which left the reference input device in triode and made the five-fold sink carry 5.22 times IREF. The cascode-gate diode ran at only twice the unit's current density. It now runs at four times (w = 0.5 um), and VREFD sits at 0.41 V at tt and 0.33 V at ss_cold.

VBC stack with body effect
--------------------------

In the first VBC stack the upper diode shared the VDDA well, and its body effect added about 0.6 V, so VBC fell to 0.22 V at tt and the 250 uA sink went into triode. The stack was then rebuilt, see the next entry.

S node 0.3 V under VDDA
-----------------------

With VBC made of two wide PMOS diodes (VBC = VDDA - 1.6 V at tt), S sat only 0.3 V under VDDA. The main source went into triode (saturation margin -0.14 to -0.29 V) and the loop ran out of trim range, so ``refresh`` gave residual_lsb of 9.1 (tt), 7.2 (ss_cold) and 13.2 (ff_hot). The cause is that nothing tied VBC to the cascodes' own Vsg. The lower diode is now a copy of the cell cascode at twice its size and current, so VDDA - S equals the Vsg of the wide upper diode: 0.95 V (tt), 1.02 V (ss_cold) and 0.85 V (ff_hot). residual_lsb is now 0.0015 at tt and 105 C.

Break before make in cell_control
---------------------------------

The first ``cell_control`` turned a cascode off before the other came on: at tt CGO rose past 2.5 V 2.6 ns before CGC fell past it. The output drivers followed the level shifters' rising nodes, which are pulled up by the weak cross-coupled PMOS and are slow. They now follow the pulled-down nodes, which move first, and a 1.5 ns delay of SEL keeps the old path on. The on edge now leads the off edge by 3.4 to 4.0 ns at every corner.

Closed-loop trim search did not converge
----------------------------------------

The first trim search solved one closed-loop operating point a cell. Gmin and source stepping failed every time, and ngspice fell back to a transient operating point that took minutes a cell, because the loop's integrator at CALB leaves the balance with almost no DC gradient, and every open hold node has no DC path. The search now holds CALB and the hold bus from the bench, closes every hold switch, keeps the spare on CALB outside its own slot, and sweeps the hold bus to the point where the current into CALB is zero. CALB is set where the follower would put it, so the result is the closed loop's balance.

Switch pair dummy with m = 0
----------------------------

The first ``switch_pair`` guarded its dummy gates with ``.if (units < 64)`` and gave them m = 64 - units. In the mismatch runs of the linearity bench the thermometer pairs still carried the dummy with m = 0, and the kit's mismatch formula, which divides by m, gave an infinite threshold shift, so every sample failed. Every pair now carries 65 units of gate, the dummy has m = 65 - units and never zero, and every driver still sees the same load.

Driver start-up with the clock low
----------------------------------

With CLK low at the operating point the latches are closed, and a ``lowcross_driver`` can settle in its metastable state with both outputs near 0.54 V, which puts COM at 1.1 V. The whole-DAC benches start the clock high, so the latches are transparent at the operating point and every driver starts from a defined input.

Whole-DAC record too slow for CI
--------------------------------

The dynamic bench's 272-clock record of the whole DAC, with the logic co-simulated in Icarus and every block as transistors, did not finish within the bench's 60-minute limit at tt in CI. About 90% of the transient time is device evaluation of 1,881 PSP transistors, and the clock edges alone hold the time step near 8 ps: a 100 ns run of the record's deck at tt, outside CI, took 3,687 accepted and 1,295 rejected time points, 18.6 ms an iteration, about 18 s a clock period, so one 275-clock run needs some 80 minutes. KLU, a larger largest step and data edges that share the clock's breakpoints each gained 2% or less in 40 ns runs of the same deck. The record now runs as eight segments of 32 samples side by side, one ngspice run each on its own thread. A segment starts the logic at its own clock of slot 0 through a bench wrapper around ``csdac_logic`` (``benches/lib/csdac_logic_restart.sv``, checked against the logic run from reset by ``make test``), holds the clock for 0.5 us so the bias settles, and replays four codes before its first sample.

Start-up kick on VBP
--------------------

The short records of the dynamic bench gave a settled code error of 2.56 LSB at tt (a run outside CI) and 2.75 and 2.59 LSB at ss_cold and ff_hot (the earlier CI run). In the run at tt, at constant code 0 the differential output drifted by 0.05 mV a clock. The co-simulated logic's outputs are all low at the operating point, so the spare had no current path there, and when SEL16 first rose its S node fell by about 0.9 V, which pulled VBP down by 12 mV (1828.8 to 1816.6 mV at tt) and the spare's hold node by 3.8 mV. VBP, one main-source unit at 22.5 uA loaded by the 17 cells' gates, recovered with a time constant near 1 us, so the gain of every cell wandered through the record. The VBP diode is now a whole cell's main source at 225 uA (near 2 kohm), and the record's segments set the select and hold nodes of their starting state by ``.ic``, so the spare keeps its path at the operating point.

Slot boundary inside the read
-----------------------------

With the fixes above, the last two segments of the dynamic bench at tt, run outside CI, gave 0.77 LSB, all from the sample read 2.4 ns after the slot boundary; every other sample was within 0.09 LSB. The sequencer changed SEL on the falling edge, and the make-before-break handover of the three cascodes (two glitches of about 13 LSB, 1.2 ns and 5.3 ns after the edge) was still settling when that sample was read. The sequencer now changes SEL and HOLD on the rising edge, on which the switch latches load a new code. In the whole record at tt, run outside CI, that moved the second glitch onto the read of the same sample (1.46 LSB, all other samples within 0.07 LSB), because the select delay in ``cell_control`` kept both paths on for 3.8 to 4.6 ns, not the 1.5 ns intended. The delay chain now has 0.4 um channels. The ``handover`` deck, one ``cell_control`` driven through a kit buffer and loaded with its gate and wire capacitance, gives an overlap of 0.84 to 1.52 ns over tt, ss_cold and ff_hot, with the on edge 0.95 to 1.20 ns after SEL (``signoff sim``, schematic).

Co-simulated logic stopped the whole-DAC benches
------------------------------------------------

With ``csdac_logic`` co-simulated in Icarus through ngspice's ``d_cosim`` shim, 3 of 8 copies of one record segment's deck (the record's codes changed to another tone) stopped for good at about 14 s of CPU, just after the initial transient solution, with both of ngspice's threads waiting on the shim's condition variables. A stopped segment waits for the bench's time limit and fails the sfdr, power and function rows as runs that could not run. The cause is a lost wake-up in the shim's hand-over between the logic's thread and ngspice's. The logic is now synthesised by Yosys (``rtl/synth.ys``) into XSPICE gates and flip-flops (``csdac/logic_netlist.py``, built into ``build/rtl`` by ``make build``), which run in ngspice's own event-driven kernel on one thread. A record segment starts every flip-flop at the state of its own clock (its ``ic``), in place of the bench wrapper around the RTL. ``make stall`` starts the last segment's deck eight times side by side, twice, and counted 0 stopped runs of 16 (``stall`` bench, tt, schematic). The last segment at ss_cold gave a code error of 0.031 LSB in 13.9 minutes of CPU, against about 16 minutes for a segment with the Icarus shim.

XSPICE flip-flop delay of 1.25 ns
---------------------------------

The first XSPICE netlist of ``csdac_logic`` ran one clock behind the RTL whenever a test sampled its outputs 1.25 ns after the clock edge (``tests/test_logic_netlist.py``, before any bench used it). Every XSPICE delay defaults to 1 ns, and a flip-flop's output moves after its ``clk_delay`` plus its ``rise_delay`` or ``fall_delay``, so 249 ps of clock-to-Q became 1.25 ns. The flip-flops and gates now set every delay (249 ps plus 1 ps, and 1 ps a gate), and the netlist matches the RTL from reset and restarted at clocks 12, 44, 236 and 252 of slot 0.

Weak cell from 0 V missed its first slot
----------------------------------------

With the refresh deck starting a cell from each rail at each end of the trim range, a weak cell (23.4 uA taken off CALB) with its hold node at 0 V ended its slot 0.886 LSB off at tt, against 0.25 LSB (``refresh``, schematic). The other five start-up cases were under 0.001 LSB. The loop wound up: in the 80 ns before the hold switch closes, the trim source at full drive (about 230 uA through ``xlimit``) charges CALB to about 2.9 V, the follower starves once HB reaches VDDA, and CALB then falls only with the weak cell's small deficit (about 1.5 uA into about 7 pF), so the hold node sat at VDDA for most of the slot. ``refresh_loop`` now senses the follower's current through a diode in its drain: a quarter copy (20 uA) works against 10 uA from the IBF mirror, and when the follower carries less than 40 uA the node ``windup`` rises and ``xcatch`` pulls CALB down. In normal operation ``windup`` sits at 0.08 to 0.11 V and ``xcatch`` leaks 0.16 pA at tt and 94 pA at ff_hot (about 0.00002 LSB). The worst start-up error is now 0.0087 LSB at tt, 0.0049 at ss_cold and 0.0137 at ff_hot (schematic array).

Splitter in triode, missed by the forced-output bench
-----------------------------------------------------

The first ``lsb_splitter`` used 4u/10u units (W/L 0.4). Their vdss of about 0.41 V was far above the 0.23 V that POS15 leaves over the COM nodes, so at ss_cold the least saturation margin was -0.150 V and each unit's current followed its COM node, which the switch pairs' threshold mismatch spreads. The old linearity bench forced OUTP and OUTN to 0.1 V and steered every element to OUTP, so it saw neither the output voltage nor the switch state. On the old splitter at ss_cold with CI's seed 1 (schematic), the loaded composed bench gives INL 0.343 LSB and DNL 0.117 LSB (the 31-to-32 step +0.117 LSB), where the forced method gave 0.115 and 0.188 LSB. The units are now 16u/2.7u (43 um2, W/L 5.9) with the VBS replica ``xbsr`` resized to match, the margin is 0.070 to 0.096 V at ss_cold, and the same seed gives INL 0.042 and DNL 0.022 LSB. The bench composes the code table from loaded element currents (50 ohm per side) and prints the forced figures beside it.

Bias at a dead operating point in the trim sweep
------------------------------------------------

In 2 of about 50 trim decks of the rebuilt linearity bench (tt seed 1 slot 2, and tt sample 50025 slot 2), the first point of the DC sweep settled with VBN near 0 V and VBC near VDDA, so every cascode was off and the trim search found no zero crossing. An ``op`` at the same point gave the working solution. The trim decks now give the solver ``.nodeset`` values for VBC and VBN, sweep the hold bus downward, and fail the run if any cell's current is more than 10% off 250 uA. All 90 runs of the mismatch sweep then passed, sample 50025 among them. A second stable operating point of ``bias`` itself has not been checked in a transient from power-up.

Slow DC sweeps of the loaded linearity bench
--------------------------------------------

The first loaded sweep flipped a thermometer driver from one code to the next, which made Newton fail and fall back to gmin stepping at 1 to 2 s a code (77 gmin steppings and 200 s at ff_hot). The sweep now moves one driver a step, walks the binary codes in Gray order, and passes a thermometer pair through the state with both switches on. On the extracted array the sweeps still took 2.5 to 5.8 minutes a run, so the decks now use KLU, which solved the slot 16 sweep in 85 s instead of 153 s (ss_cold at 3.6 V and 1.08 V) with the same currents to within reltol.

Model parameters read into the wrong array
------------------------------------------

The first model read its parameter file with a ``case`` statement on the parameter's name. Icarus 13 compared the strings wrongly, so every line landed in the first item, and a test with a VBC kick of -0.001 set cell 0's current to -0.001 LSB instead. The model's own tests (a known kick, handover and droop on short records) caught it. The reader now compares the names with ``if`` and ``==``, and an unknown name stops the run.

Model ramp read inside a handover
---------------------------------

The model's first slow ramp held each code for 4 clocks and read its last one. The slot boundaries fell every 64 codes, always one period before that read, so the 15-to-16 handover at the splitter's input (0.82 LSB in its second period) entered the code table and gave a model INL of 0.39 LSB and DNL of 0.40 LSB at tt. The ramp now starts two clocks earlier, so that a boundary meets the first period of a code, and holds each code for 8 clocks. The model's INL and DNL at tt became 0.020 and 0.018 LSB, before the model drew the refresh noise that it now adds (0.037 and 0.024 LSB with it).

Slow handover at the splitter's input
-------------------------------------

The record's last segment run with the sequencer in slot 14 and in slot 15 (``make boundary``, tt, extracted array, outside CI) read one sample 0.34 LSB off at the 14-to-15 boundary and 0.73 LSB off at the 15-to-16 boundary, where the spare takes over or gives back POS15, the input of ``lsb_splitter``. The following samples carried up to 0.12 LSB, which decayed over some ten samples. At a thermometer position the handover's charge leaves through the 50 ohm load within the sample. At POS15 it lands on the splitter's source node, about 13 pF of unit gate and junction capacitance partly coupled to VBS, which relaxes through the units' total transconductance (a few ns) and through the VBS replica (about 100 ns). The error was within the function row's 1 LSB but over function_typical's 0.5 LSB, and it happened once in each refresh period at each of the two boundaries. A trial with 20 pF from VBS to VDDD in place of 0.6 pF gave 0.79 LSB at the 15-to-16 boundary (same run, outside CI, not kept), so a firmer VBS alone does not mend it.

A reduced deck of one boundary shows the cause. It holds the code at 774 with the clock stopped and drives the two select lines through kit buffers (extracted array, tt, outside CI, not kept), and it reads 0.79 LSB at the 15-to-16 boundary and 0.37 LSB at the 14-to-15 boundary 4.5 ns after the select edge, close to the record. Pairs of figures below are in that order. Two effects leave net charge on POS15, +37 fC and -12.5 fC. First, at the 15-to-16 boundary the output cascode of cell 15 turns on 0.21 ns before the spare's calibration cascode, because CGO15 comes from the output path of ``cell_control`` and CGC16 from the calibration path, which has one more stage. For that time POS15 carries half a cell too much. Moving SEL16 0.2 ns earlier in the same deck took 24 fC off and left 0.36 LSB. Second, while both paths of a cell are on, its S node falls by about 0.1 V and then recovers from the path that stays on. The spare's S node, with 17 cascodes and the wiring across the array, gives back more charge than cell 15's, so this part leaves charge of opposite sign at the two boundaries.

A shorter overlap at position 15 was tried first. A ``cell_control`` with two delay stages in place of four gave 0.75 and 0.95 LSB in the reduced deck, and with short channels in the two stages 0.78 and 1.47 LSB, because cell 15 then leaves POS15 while the spare's current there is still building up. It was not kept.

A balance capacitor onto POS15 from a node that falls at the 15-to-16 boundary and rises at the 14-to-15 boundary was tried next (reduced deck). From CGO15, 10 fF gave 0.30 and 0.22 LSB. From the calibration path's internal node in a copy of ``cell_control`` for position 15, 8 fF gave 0.18 and 0.11 LSB. From an inverter of CGC15 returned to VBC, 10 fF gave 0.15 and 0.12 LSB at tt but 0.34 and 0.23 LSB at ff_hot, where the charge to be offset is larger (43 fC at the 15-to-16 boundary). The capacitor offsets the charge without removing the skew and needs a new leaf block, so it was not kept.

Load capacitors on the gate lines of cell 15 (60 fF on CGO15 and 15 fF on CGC15, to VDDA) delay its edges and gave 0.06 and 0.02 LSB at tt, 0.09 and 0.24 LSB at ss_cold and 0.08 and 0.17 LSB at ff_hot (reduced deck). Their charge is pulled down into VBC, though, and raised its rise at the end of the first sample after the 15-to-16 boundary from 1.8 to 3.1 mV, over the 3 mV aim. They were not kept.

The same delay now comes from ``rppd`` resistors in series with the two gate lines of position 15 in ``csdac_analog``, about 4 kohm in CGO15 and 1.5 kohm in CGC15, which add no charge to VBC. They slow the last part of each gate swing, where the cascode actually turns on or off, so they move cell 15's current more than its mid-swing crossing (50 ps on CGO15). Their values were chosen so that the skew that remains takes up the S-node charge at both boundaries. The net charge into POS15 is -5 fC and +6 fC, and the reduced deck reads 0.02 and 0.02 LSB at tt, 0.16 and 0.17 LSB at ss_cold and 0.22 and 0.09 LSB at ff_hot. Every handover stays make-before-break: the two paths of cell 15 and of the spare overlap by at least 0.81 ns at every corner. The largest rise of cell 15's S node at a boundary grows from 33 to 51 mV over the three corners. ``make boundary`` now gives slot14_boundary_error_lsb = 0.0154 and slot15_boundary_error_lsb = 0.0175 (tt, extracted array, outside CI), every sample of both runs is within 0.018 LSB, and the VBC kick at the two boundaries is 2.81 and 2.13 mV as before. Run at the other corners through ``signoff sim``, the same bench gives 0.188 (slot 14) and 0.185 LSB (slot 15) at ss_cold and 0.072 and 0.220 LSB at ff_hot, each in the boundary sample alone. The settling bench gives 2.69 and 2.70 ns at tt and 2.80 ns at ss_cold, as in CI.

Position-15 handover at the slow and fast corners
-------------------------------------------------

The resistors in cell 15's gate lines balanced the handover charge at tt only: ``make boundary`` on the reduced array netlist with the record's lead of two codes gave 0.016 and 0.015 LSB at tt, but 0.183 and 0.188 LSB at ss_cold and 0.081 and 0.201 LSB at ff_hot (14-to-15 and 15-to-16 boundaries, boundary sample, ``signoff sim``, outside CI). An RC delay follows the resistor corner, not the gate delays of ``cell_control``, and the gate lines carried no wire load. As a trial the resistors were removed, and ``cell_control`` was rebuilt around one level shifter that does the make-before-break by itself: the side that falls turns its path on at once, and the other side rises later through its weak load. The attempts on the way, each read 4.5 ns after the select edge in a deck of the whole analog DAC with the clock held at code 511 (extracted array, outside CI, not kept), were these.

- A minimum select inverter (1u/0.5u) ahead of the shifter, with no balance, gave -0.42 and +0.29 LSB at ss_cold, with make skews of -41 to -76 ps and break skews of +20 to +50 ps between neighbouring controls. The inverted select edge was slow, and the spare's S node (227 fF of wiring and 79 device terminals against 94 fF and 19 on cell 15's) left -16.9 and +8.6 fC on POS15.
- SEL straight into one side of the shifter and a 4u/2u inverter into the other left a break skew of -32 to -58 ps, which moved 26 ps over the corners, and +0.136 LSB into slot 15 at ss_cold even with balance capacitors. Both sides are now driven by equal local inverters.
- A transmission gate to match the inverter's delay gave make skews of -4 to +24 ps and break skews of -26 to -66 ps, no better.
- Weaker shifter loads (l = 1.4 um), for an overlap of 0.93 to 1.11 ns, gave -0.22 and +0.52 LSB at tt without balance, and the balance capacitor on CGO15 that the corners needed ranged from 3.5 to 7.3 fF, so the best single value left 0.19 LSB at the worst corner. A later break puts the S-node charge nearer the read, so the loads stay at l = 1 um and the overlap at 0.61 to 0.80 ns.
- Balance from CGS14 and from the spare control's unused output needed a negative capacitance (-2.2 to -3.3 fF in a linear fit).
- An 8u/4u second inverter aligned every skew within 13 ps, but the refitted capacitors predicted 0.046 LSB at the worst corner, no better than with the 4u/2u inverter.
- The first set of balance capacitors, with 3.2 fF on CGC16, gave 0.033 LSB at tt and 0.044 LSB at ss_cold into slot 15 (``make boundary``), so CGC16's capacitor was raised to 3.8 fF.

Three kit MIM capacitors from gate lines to POS15 then returned the S-node charge: about 4.2 fF from CGO15, 3.2 fF from CGO14 and 3.8 fF from CGC16. ``make boundary`` gave 0.041 and 0.018 LSB at tt, 0.037 and 0.022 LSB at ss_cold and 0.021 and 0.011 LSB at ff_hot at the two POS15 boundaries, with 510 devices in the 17 controls instead of 816. The same bench run in slots 13 and 16, though, read 0.170 and 0.182 LSB at tt and 0.231 and 0.255 LSB at ss_cold at the 13-to-14 and 16-to-0 boundaries, where CGO14 and CGC16 swing back and nothing else moves POS15. A capacitor from a gate line that returns to its level within a refresh period gives back over the period all the charge that it gives, so a correction that is not equal and opposite at the two POS15 boundaries (here about +1 and -8 fF of CGO swing) must land on another boundary. Balance from lines of position 15 alone (CGO15, CGC15, CGS15) is equal and opposite, and would leave about 0.2 LSB at both POS15 boundaries. In the clean-clone CI run of the trial (commit 4f86dce) the goal model_boundary_error_pct also read 47.3% against its 40%, because the transistors' first sample after the 0-to-1 boundary fell to 0.264 LSB while the model's stayed about 0.12 LSB above it. The trial was not kept: ``cell_control`` and the two resistors are back, with the estimated wire loads of the control lines kept, and the handover at position 15 remains to be made charge-neutral by its timing.

Settling time-out beside the record
-----------------------------------

With the code held for nine periods, a settling run takes about 5 minutes of CPU. In the first clean-clone CI run of that deck both settling runs at ss_cold ran beside the record's segments and the short records, up to 20 processes on 8 cores, and stopped at the bench's 10-minute limit, which failed the settling row as a run that could not run. The bench now has 45 minutes, enough for a 2-core runner on which it shares the cores with the rest of CI.

Droop below the printed resolution
----------------------------------

The linearity and model benches take each cell's droop from the change of its current over 1 us with the hold nodes floating. ``meas`` prints seven digits, so a change below 2.5e-11 A (6.4e-6 LSB) of a 250 uA cell read as zero, and the droop term vanished at 27 C and was coarse at 105 C. The deck now prints the difference itself with ten digits. At 27 C it is still exactly zero, because the hold nodes do not move within the simulator's tolerance in 1 us.

Model's third harmonic
----------------------

In the CI run of commit 1358329 (tt, extracted array) the transistor record's error had its third harmonic at 0.0175 - 0.0475j LSB and the model's at -0.0125 - 0.0209j LSB, 79% of the transistors' own magnitude off, while its second harmonic was 14% off. The goal that summed both harmonics read 49.8% and hid it. Judged on its own, the third harmonic missed the 41% of the new goal model_h3_error_pct.

The model's toggle charges were taken with both loads returned to ground, where the outputs sit within 25 mV of 0 V, and were applied at every output level. An element that changes side moves its switch pair's common node from one output's level to the other's, so its charge depends on the output voltage before the toggle. Both directions then carry the same sign times the output, and the number of toggles a sample follows the magnitude of the output's slope, so the error is odd in the output and leaves a third harmonic. The element deck now repeats every toggle with OUTP's load returned to 0.2 V and then with OUTN's, and the model adds to each toggle its slope times the differential output of the clock before. The model bench at tt (extracted array, commit cebf4a6) gave these slopes on the first sample, in LSB periods a volt:

========================  

Element                   Slope
========================  

thermometer position      -0.311
b0                        -0.030
b1                        -0.061
b2                        -0.123
b3                        -0.250
b4                        -0.509
b5                        -1.046
========================  =======

The second sample's slopes are under 0.013. The binary slopes scale with the bit's weight, so the splitter's common nodes follow the output more closely than a thermometer position's. With the slope in the model the record's third harmonic became 0.0146 - 0.0385j LSB (18.7% off the CI transistor figures), the second harmonic -0.0437 + 0.0130j LSB (13.1%), the boundary sample 0.621 LSB (0.662 before, 0.552 on the transistors) and the record's SFDR 72.26 dBc (72.81 before). The slope was kept. The output-impedance and code-dependent delay candidates were not tried, because this one closed the goal.

Handover charge at every boundary
---------------------------------

The model applied the charge of the 0-to-1 boundary at every slot boundary. One clock-held deck of the whole analog DAC now steps the select lines through every boundary, 0 to 1 at code 512 and then every boundary round to 0 to 1 at code 1023, eight periods each. The two 0-to-1 boundaries give the VBC kick (-157.5 ppm on the first sample) and every other boundary the charge of each moved position on its own side. In the same run the first sample's charge is 0.49 to 0.58 LSB periods a position at the thermometer boundaries, 0.90 at 14 to 15, -0.12 at 15 to 16 (position 15 alone) and -0.75 at 16 to 0 (position 0 alone), where the spare arrives from calibration. A boundary whose two positions sit on opposite sides gets their difference, which this deck cannot separate from their sum, so the model gives both positions of a boundary the same charge. The kick's tail still reads -9 ppm on the eighth sample and is cut there. The long record's refresh spur moved from -84.00 to -84.03 dBc with the new charges and each cell's droop (2.5e-5 LSB a microsecond on the mean, from the refresh deck's 20.28 us window, where the 1 us forced run read zero), and to -83.71 dBc with the toggle slopes.
=======
Second planted circuit fault
----------------------------

The second circuit fault was first aimed at clamp_stability, the cheapest row. The clamp loop has so much margin that no single believable slip in ``clamp_ota`` took it under 60 degrees (stability bench at tt on the schematic blocks, each trial a copy, none kept): the tail source at m = 20 in place of 2 raised the crossover from 23 to 77 MHz and left 83.9 degrees, the mirror loads at l = 20 um gave 68.7 degrees, and the compensation capacitor on the mirror node in place of OUT gave 67.2 degrees. With the OTA's inputs swapped at its instance in ``reference_sink`` the loop has positive feedback, and the bench read -95.4 degrees from the first trim point only, because its ``meas`` lines failed at the other two.

The fault kept (``tests/faults/circuit_clamp_input.patch``) draws the clamp OTA's inverting input device 2 um wide in place of 20 um. At tt the OTA's output then settles at 0.25 V where the sink's cascode gate needs 1.33 V, the sink's drain falls to VSS and the sink carries 0.7 nA. The refresh bench reads a residual of 103.5, 103.0 and 104.7 LSB and a start-up error of 113.9, 96.4 and 110.7 LSB at tt, ss_cold and ff_hot (against 0.0009, 0.0003 and 0.0023 LSB and 0.0033, 0.0051 and 0.0078 LSB clean), so the residual row catches it. A width of 10 um leaves the drain 90 mV under VREFD and the sink 7.5 uA short at tt, and 5 um leaves it 209 mV under.

Run on the stability bench, the same fault prints ``clamp_pm_deg = 1000``: with no loop gain left the crossover ``meas`` fails, and the bench keeps its starting value, so the clamp_stability row reads as met. The bench now sets each crossover to -1 before its ``meas`` and leaves a loop's figures unprinted when its gain never crosses 1. On a copy with the same fault at tt both stability rows then read as not measured and fail, and the clean run prints the same 84.598 and 71.882 degrees as before.

Time points of a record segment
-------------------------------

Segment 7 of the record at tt, run alone on two cores outside CI (commit 74397b0, extracted array), accepted 7,619 time points and rejected 2,593 in 35,139 Newton iterations and 206 s of CPU, 185 s of it device evaluation. Its deck holds 1,867 MOS devices: 816 in the 17 ``cell_control`` instances, 294 in the latches, 220 in the 55 kit buffers behind the logic's output bridge, 210 in the drivers, 134 in the extracted array, 88 in the switch pairs, 64 in ``lsb_splitter``, 31 in ``bias`` and ``refresh_loop``, 6 in ``clock_buffer`` and 4 in the clock input buffer. The logic adds 80 XSPICE flip-flops, 120 gates and the two bridges. The operating point and the pre-roll took 5.3 s, and the three clocks at code 0, the two lead codes and the two latency clocks another 35.6 s, so start-up was 20% of the CPU. The 5.7 ns simulated after the last sample's window held 3% of the points.

A clock period took about 182 points, and 130 with the code held at 0, so most of them follow the clock edges themselves. For about 600 ps after each edge the step stays between 5 and 8 ps, held there by the truncation error of the latches, drivers and switch pairs, and about one step in four is rejected. None of the rejections is a Newton failure, because ``itl4 = 40`` left every count the same (a deck cut at 261 ns), and ``maxord = 3`` changed nothing either. The breakpoints cost less: about five a period (the clock source's corners, the data edges 0.5 ns after the rising edge and the start of the T and B ramps), each followed by about four points while the step grows back. The logic's 1 ps gate delays add no time points, because T, B, SEL and HOLD come straight from flip-flops, so every bridge input moves at one time an edge, and the gates' own events are solved in the event queue between the analog points. The slot boundary adds about 100 points to its period and the closing of a hold switch about 45.

The deck now stops 0.2 ns after the last sample's window, its data edges take the clock source's own rising edge (start and end), so they add no breakpoints and are still sampled 2.5 ns later, and one clock at code 0 runs before the lead instead of three. The differential output at code 0 held -199.9033 mV at the end of each of the three clocks (tt), so nothing settled in the two that were dropped. The same segment then accepted 6,976 points and rejected 2,498 in 32,815 iterations (8.4% fewer accepted points and 6.6% fewer iterations), and took 267 s of CPU against 289 s for the old deck run beside it. The CPU time of one deck moves by up to 40% with the load that other runs put on the machine, so the iteration count is the figure to compare. At ff_hot the short record went from 7,305 to 6,641 accepted points. Its figures moved in the last printed digit: code_error_lsb 0.1968 to 0.1976 and vbc_after_sample_mv 2.063 to 2.064, with power_mw 19.14, vbc_kick_mv 2.264 and lsb_ua 3.9046 unchanged (``signoff sim`` before and after). The data edges alone, which change only the time points, moved code_error_lsb to 0.1965, so the fourth decimal is at the level of the simulator's own tolerance. At ss_cold the short record went from 7,716 to 7,044 accepted points, and every figure stayed as printed (code_error_lsb 0.1765, power_mw 15.867, vbc_kick_mv 2.234, vbc_after_sample_mv 1.988, lsb_ua 3.9036).
=======
Unequal S nodes of the cells and the spare
------------------------------------------

While both cascodes of one source are on, its S node falls by about 0.09 V, and it recovers through the path that stays on. A source that arrives at a position therefore leaves half its dip charge short there, and one that leaves a position leaves half its dip charge behind. At a boundary from slot k to k + 1 the spare leaves POS[k] as cell k arrives and arrives at POS[k + 1] as cell k + 1 leaves, so the two halves cancel only when the spare's S node holds the charge of a cell's. In the drawn array it does not: small-signal, at 1.25 GHz and tt, the S node of cell 15 is 163 fF and the spare's 381 fF, with 15 more cascode sources and the metal5 bar across the array.

The ``handover_charge`` bench shows it. It holds the clock, steps the select lines through kit buffers across one boundary at a time, and holds a code that steers the two positions of a thermometer boundary to opposite outputs (``signoff sim``, extracted array). Its first sample is a worst case that the record's codes rarely meet. On the landed commit 74397b0 it read +0.83 to +0.92 LSB at every thermometer boundary at tt, with about +25 fC on POS[k] and -6 to -11 fC on POS[k + 1], then -0.59, -0.15 and -0.35 LSB at the 14-to-15, 15-to-16 and 16-to-0 boundaries. The position-15 resistors only shift the timing of cell 15 and leave this charge everywhere else.

Each cell's S node now has a kit MIM capacitor of 11.5 um by 11.5 um to VDDA, 200 fF, drawn over the hold row with its bottom plate on the cell's S lane and the top plates joined on TopMetal1 to the VDDA lanes at both ends of the array (16 devices in the DAC). DRC and LVS of ``signoff/cell_array.toml`` pass, and the node capacitance test of the reduced netlist still agrees with Magic's. With the new ``cell_control`` below, the same deck at tt reads -0.05, -0.34, -0.10 and -0.02 LSB at the 13-to-14, 14-to-15, 15-to-16 and 16-to-0 boundaries (-0.09, -0.32, -0.10 and -0.21 at ss_cold, -0.09, -0.35, -0.11 and +0.09 at ff_hot). A 13 um capacitor, tried on a patched netlist at tt, gave -0.18, -0.31, -0.14 and +0.05 LSB and was not kept.

The capacitor matches the wiring and, at one bias point, the cascode junctions of the spare. The junctions follow the MOS corner and the capacitor the kit's capacitor corner (10% either way at ss_cold and ff_hot), so the match is close but not exact over the corners.

Mirror-image cell_control
-------------------------

``cell_control`` is rebuilt around one level shifter that makes before it breaks by itself, as in the trial of commit 4f86dce, with 30 devices in place of 48. The select, inverted twice for one side and once for the other, pulls down one side each. The side pulled down turns its path on at once, and the other side rises only through its weak load. The two sides and their gate drivers are mirror images with equal loads, and the gate-line resistors of position 15 are gone. A select inverter pair of 4u/2u and 8u/4u gave the ``handover`` deck's make and break skews of -5 to -7 ps and -8 to -13 ps over tt, ss_cold and ff_hot, with overlaps of 0.63 to 0.79 ns. A second inverter of 4u/2u gave +2 to +18 ps and -25 to -34 ps, and one of 12u/6u -14 to -20 ps and -4 to +7 ps, and neither was kept.

The two paths do not have equal stage counts. The calibration side takes SEL through two inverters and the output side through one, because a single-ended select has to be inverted once for one of them. The wider second inverter slows the first one's edge until the skews nearly cancel, which holds over the three corners but depends on the select line's edge: measured from the buffer's input instead of SEL itself, the make skew moves from -5 to +10 ps and the break skew from -15 to -25 ps as the select line's load goes from 9 to 73 fF. In the ``handover_charge`` deck the first thermometer boundaries read +0.35 LSB at 0 to 1, falling by about 0.03 LSB a slot to -0.05 LSB at 13 to 14 (tt).

``make boundary`` on commit 18193ef gives the boundary sample at the 13-to-14, 14-to-15, 15-to-16 and 16-to-0 boundaries as -0.021, +0.005, -0.091 and -0.009 LSB at tt, -0.027, -0.029, -0.088 and -0.019 LSB at ss_cold, and -0.019, -0.015, -0.106 and -0.006 LSB at ff_hot, against 0.197 LSB at worst before. The VBC kick is 2.12 to 3.04 mV, and 1.92 to 2.93 mV is left at the end of the first sample. The same bench run in slot 0 reads -0.012 LSB at the 0-to-1 boundary (tt). On the same commit at tt the refresh deck's residual is 0.0005 LSB at 105 C and the refresh loop's phase margin 71.6 deg. The 15-to-16 boundary, where cell 15 takes POS15 back from the spare, stays near -0.1 LSB at every corner, so its cause is not a corner's timing. It is not yet known. It is not the make skew, whose sign is the other one, and the match of the two S nodes predicts well under 1 fC.

Model boundary sample after the mirror-image cell_control
---------------------------------------------------------

With the mirror-image ``cell_control`` the record's boundary sample at tt fell to 0.0715 LSB (extracted array, commit 5945177) while the model bench still read 0.173 LSB, so model_boundary_error_pct read 142% against at most 40. Every other sample of the model's record error agreed with the transistors' within 0.023 LSB. With its handover and kick set to zero the model read 0.164 LSB at the boundary sample, so the clock-held handover deck gives the 0-to-1 boundary at code 774 almost no net effect (+0.009 LSB), while the transistors give it -0.074 LSB. That figure comes from segment 7 of the record run twice outside CI on the same deck, once as recorded and once with the logic restarted at clock 136 of slot 0, so that no boundary falls in the segment. The two runs are equal to 1e-4 LSB up to sample 237 and then differ by -0.074, -0.013 and -0.008 LSB.

Split runs of the whole analog DAC gave the first sample after the 0-to-1 boundary, less the same run without the boundary, in LSB of the differential output (the record's error is in code steps, which are twice as large):

=================================================  ========
Run (tt, extracted array, model bench's trim)       First sample
=================================================  ========
clock held, code 512                                +0.267
clock held, code 624                                +0.173
clock held, code 774                                +0.015
clock held, code 1023                               -0.219
clock running, code 774                             +0.011
clock running, 624 to 774 on the boundary's edge    -0.101
clock running, 512 to 704 on the boundary's edge    -0.086
=================================================  ========

The clock-held figures are linear in the output level, so the handover does not depend on the output's voltage in a way that the two-level kick extraction misses, and the running clock alone changes nothing. The code step that falls on the boundary's edge lowers the handover, by about -0.16 LSB for a step of 384 LSB at code 512, in proportion to the step rather than to the number of thermometer toggles or to their charge. Three attempts were made on that term, each with the model bench at tt (extracted array, on top of commit 5945177).

1. A boundary's extra charge in proportion to the first-sample toggle charge of its edge, from three running-clock runs of the 0-to-1 boundary (the step 512 to 704 with the boundary, the step alone, the boundary alone at 704), with the select lines driven 0.25 ns after the clock source's edge as in the handover deck. The ratio was 0.0103 and the boundary sample 0.1165 LSB (63%).
2. The same runs, with the extra charge in proportion to the step of the output (-420 ppm of the step on the first sample). Run on that bench run's other parameters in Icarus alone, the boundary sample read 0.1106 LSB (55%).
3. The select lines of the three runs from two XSPICE flip-flops clocked by CLKL, with the logic's bridges and 249 ps clock-to-Q. The record's select lines cross 0.55 ns after the clock source's edge, 0.15 ns later than a PWL timed from the source, because the sequencer's clock comes through the clock buffer, and the runs now match that. The extra charge fell to -190 ppm of the step on the first sample and the boundary sample read 0.1448 LSB (102%). The same timing applied to the step 624 to 774 gives -0.030 LSB, against -0.149 LSB (in the same units) in the recorded segment, so the running-clock runs do not reproduce the record's boundary either.

The third form is kept, because its select timing is the product's. Its harmonics read -0.041773 + 0.0096943j and 0.018692 - 0.038637j LSB (14% and 16% off the transistors) and its record SFDR 72.15 dBc, and the bench took 7.3 CPU-minutes against 5.0 for the same bench before on the same loaded machine. The goal stays missed with a best figure of 55% (the second attempt). What the segment carries into the boundary that the block runs do not is not yet known. Untested candidates are the state in which cell 0 leaves calibration (its hold switch opened 16 clocks before the boundary and the refresh loop running), and the code history before the edge.

Handover charge at the splitter's input
---------------------------------------

The -0.09 LSB sample at the 15-to-16 boundary is the tail of a charge that every boundary leaves on the position to which its cell returns. At a boundary from slot k to k + 1 that position, POS[k], receives about +5.5 fC more than a clean handover would give, CALB loses nearly as much, and the position that the spare takes over receives between -0.3 and +1.2 fC. The record's boundary figure is the settled output read 0.1 ns before the next rising edge. A thermometer position passes its charge to the output through the switch pair well before that read. At 15 to 16 the returning position is POS15, and the splitter's 64 long units hand the charge on with a time constant of about 3.3 ns. About 1 uA of it still flows at the read, and it divides between the outputs as the code's binary part does.

The runs are copies of the decks that ``signoff sim signoff/csdac.toml handover_charge`` and ``signoff sim signoff/csdac.toml boundary`` left on commit 130941e (extracted array), run as plain ngspice under build/. A copy of the reduced array netlist puts 0 V sources in series with the drains of the two cascodes of cells 14 and 15 and of the spare's cascodes to POS14, POS15 and CALB, and a copy of ``csdac_analog.sp`` puts them in the splitter's seven outputs. The probed clock-held deck at code 1023 gives the bench's own figures at 15 to 16 (-0.0970 and +0.0329 LSB on the first two samples, tt).

In the record (the boundary bench's last segment at tt, run in slot 15 and in slot 14 with the same codes) POS15 receives +5.97 fC at 15 to 16 and -0.10 fC at 14 to 15. At the read of the boundary sample the splitter's outputs carry 1.01 uA more in the slot-15 run, and the two differential outputs differ by -0.1075 code steps. The same 1.01 uA divided as code 774 divides it (6 units to OUTP, 57 and the dump unit to OUTN) gives -0.105. One clock later the runs differ by -0.022 code steps, and after that by under 0.002. The bench's fitted figures of the same runs are -0.0905 LSB (15 to 16) and +0.0081 LSB (14 to 15).

The clock-held runs below give the charge into the returning position over 20 ns, the output 4.45 ns after the select sources start (close to where the record reads, since its select lines cross 0.57 ns after the clock source's edge and this deck's 0.17 ns after their sources start) less its value before, and the bench's first period average. The skew is how long the spare's new cascode gate (CGC16, or CGS15 at 14 to 15) crosses 2.125 V after the returning cell's CGO. A shifted SEL16 and the raised POS15 (a 0.22 V source between VBS and the splitter's gates, which puts POS15 at 1.33 V against CALB's 1.37 V) exist only in these scratch decks.

======================================================  =======  =========  =========  ============
Clock-held run (tt unless named)                         Skew     Charge     Read       First sample
======================================================  =======  =========  =========  ============
15 to 16, code 1023                                      28 ps    +5.6 fC    +0.094     -0.097
15 to 16, code 992                                       28 ps    +5.6 fC    -0.015     -0.162
15 to 16, code 774                                       28 ps    +5.6 fC    -0.100     -0.149
15 to 16, code 960                                       28 ps    +5.6 fC    -0.127     -0.230
15 to 16, code 774, SEL16 30 ps earlier                  -3 ps    +2.5 fC    -0.045     -0.115
15 to 16, code 774, SEL16 30 ps later                    59 ps    +8.6 fC    -0.156     -0.185
15 to 16, code 774, POS15 raised                         28 ps    +4.8 fC    -0.084     -0.145
15 to 16, code 774, SEL16 earlier and POS15 raised       -3 ps    +1.7 fC    -0.029     -0.110
15 to 16, code 774, 100 pF more on VBS                   28 ps    +5.6 fC    -0.109     -0.147
14 to 15, code 959 (POS14, cell 14 returns)              14 ps    +5.5 fC    -0.041     -0.339
ss_cold, 15 to 16, code 774                              41 ps    +5.5 fC    -0.102     -0.159
ss_cold, 15 to 16, code 774, SEL16 41 ps earlier         3 ps     +1.2 fC    -0.019     -0.107
ss_cold, 14 to 15, code 959 (POS14)                      26 ps    +5.0 fC    +0.007     -0.316
ff_hot, 15 to 16, code 774                               21 ps    +5.4 fC    -0.110     -0.141
ff_hot, 15 to 16, code 774, SEL16 21 ps earlier          1 ps     +3.7 fC    -0.081     -0.123
ff_hot, 14 to 15, code 959 (POS14)                       9 ps     +5.4 fC    -0.031     -0.346
======================================================  =======  =========  =========  ============

The read at 15 to 16 is linear in the binary part's share, 0.111 (2f - 1) - 0.015 LSB at tt, where f is the share of POS15's current steered to OUTP (63/64 at code 1023, none at code 960). The charge is the same at every code, so the error follows the splitter's share. The -0.015 LSB that does not follow the share is of the size that the other boundaries read in the record (-0.022 at 13 to 14, -0.009 at 16 to 0). More capacitance on VBS leaves the tail as it is, so its time constant is set by the units themselves. The bench's -0.94 fC on OUTP at 15 to 16 (code 1023) is the net of about +5.5 fC from the splitter and about -6.4 fC, by difference, from the 15 thermometer positions, so it hides the charge on POS15.

The charge has three parts at tt. Cell 15 turns on CGO15 from the output side of control 15 and the spare turns on CGC16 from the calibration side of control 16, and control 15 then turns off CGC15 and CGS15 together. Until CGC16 opens, POS15 receives the spare's whole current and already part of cell 15's, about 0.10 fC a picosecond of skew, which accounts for 3.1 fC. The select edges give the skew (tt, clock-held deck, crossings at half the swing). SEL16 rises 19 ps after SEL15 falls at the kit buffers (11 ps in the record), and SELT16, two inverters on, follows SEL16 by 98 ps where SELB15, one inverter on, follows SEL15 by 58 ps. The last stage takes 241 ps from LOI15 to CGO15 and 242 ps from LCI16 to CGC16. At 14 to 15 the same stages bring LCI15 28 ps after LOI14, but the last stage of control 15's calibration side takes 227 ps, so CGS15 follows CGO14 by only 14 ps. The calibration-side driver pair of controls 0 to 15 drives two gate lines, while every output side drives CGO beside the open OPEN and control 16's calibration side drives CGC16 beside the open NCGS16. The last stage is thus about 14 ps faster where both outputs of the pair are loaded, which is the only difference found between the two cases (not probed further). The 14 ps left at the thermometer boundaries rests on it, and control 16 does not have it. The second part, 0.8 fC, comes from the drain step of the two moving sources between CALB (1.37 V) and POS15 (1.15 V), and is removed when POS15 is raised to CALB's level. The third, 1.7 fC with the makes aligned and the drains level, comes mostly from the S nodes. In that run the spare's S node releases 8.4 fC up to the break and cell 15's 6.0 fC, so the two nodes, matched small-signal by the 200 fF capacitor, do not match over the 90 mV dip. With the makes aligned the remainder is 1.2, 2.5 and 3.7 fC at ss_cold, tt and ff_hot.

The fix by construction is equal make paths. The sequencer can give each control a registered complement of its select, so that each side of the level shifter is pulled down through one inverter from a rising flip-flop output, and every gate driver output, OPEN, NCGO16 and NCGS16 included, can carry the same load of a gate line and a cascode gate. Both makes of a boundary then follow one clock edge through equal stages at every corner. In the scratch decks aligned makes take the 15-to-16 read from -0.100 to -0.045 LSB at tt, from -0.102 to -0.019 at ss_cold and from -0.110 to -0.081 at ff_hot. Aligned makes were not run at the thermometer boundaries, whose skew is 9 to 26 ps and whose charge shows in the period average only. Neither part of the fix has been built. The remainder, the large-signal mismatch of the S nodes and the drain step between CALB and POS15, is not yet addressed and grows toward ff_hot.
