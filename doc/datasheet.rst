csdac datasheet
===============

csdac is a 10-bit, 200 MS/s current-steering DAC on IHP SG13G2 with analog background self-calibration, delivered with its cell array drawn and extracted. It sources 0 to 4 mA into each of OUTP and OUTN, so IOUTP + IOUTN = 4 mA for every code, and code 1023 puts full scale on OUTP. The calibration trims each of the 17 current cells in turn against the reference while the DAC runs, and a spare cell stands in for the cell under trim, so the output never loses a cell.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 3.3 V (3.0 to 3.6)
     - cells, refresh loop, bias, level shifters
   * - VDDD
     - supply
     - 1.2 V (1.08 to 1.32)
     - switches, latches, drivers, clock, logic
   * - VSS
     - ground
     -
     - single ground and substrate
   * - IREF
     - input
     - analog
     - 50 uA into the pin from a source of at least 1 Mohm
   * - CLK
     - input
     - VDDD
     - 200 MHz clock
   * - RST_N
     - input
     - VDDD
     - asynchronous reset of the sequencer, released synchronously
   * - D[9:0]
     - input
     - VDDD
     - straight binary data, registered on the falling edge of CLK
   * - OUTP, OUTN
     - output
     - analog
     - 0 to 4 mA each into 50 ohm to VSS, compliance 0 to 0.25 V

Operation
---------

D is registered on the falling edge of CLK, decoded (D[9:6] into the thermometer code T[14:0], D[5:0] straight to B[5:0]) and registered again, so a code reaches the latches two falling edges after it is sampled. The latches are transparent while CLK is high, so the output changes just after a rising edge of CLK. Each of the 21 data latches drives a low-crossing driver, whose two outputs cross near 0.1 V, so one PMOS switch of each pair is always on.

Each cell is a main source of 225 uA (gate VBP) and a trim source of about 25 uA, whose gate is held on a MOS capacitor of about 2 pF returned to VDDA. Two cascodes from the common node S steer the cell either to its position node POS[k] (in service) or to the comparison bus CALB (in refresh). Steering at the cascode gates keeps S at the same voltage in both states, so no series switch sits in the output path.

The refresh sequencer visits cells 0 to 15 and then the spare, one slot of 256 clocks each, so one refresh period is 4352 clocks (21.76 us at 200 MHz). During slot k, the spare's output cascode serves POS[k] and cell k's current flows into CALB, where the refresh loop sinks five times IREF through an NMOS mirror held by a regulated cascode and its clamping OTA. A PMOS source follower copies CALB onto the hold bus HB about 1 V higher, and the cell's hold switch joins HB to its hold node from clock 16 to clock 239 of the slot. The loop settles where the cell's current equals the reference, with a dominant time constant of about 35 ns set by 5.8 pF on CALB. The sequencer moves SEL and HOLD on the rising edge of CLK, with the new code, and at every slot boundary a cascode turns on 0.61 to 0.79 ns before the other turns off (``handover`` bench run with ``signoff sim`` at the three corners outside CI, schematic), so the handover settles within the sample period that it starts. In reset, the sequencer holds the state of slot 16, with every hold switch open and the spare on CALB.

Position 15 feeds ``lsb_splitter``, 64 separate lv PMOS units of 16 um by 2.7 um that divide the cell into 32, 16, 8, 4, 2 and 1 LSB and a dump unit, which goes to OUTN through a static switch pair. The units run at low overdrive with at least 0.07 V of saturation margin at ss_cold, so the switch pairs' threshold mismatch does not reach the binary weights.

The refresh loop has an anti-windup clamp: when the hold bus follower starves because CALB has run up (a cell starting from 0 V at the weak end of its trim range), a transistor pulls CALB down, so once the bias has settled after power-up, every cell is trimmed within its first slot from either rail. A slot that runs while the bias is still settling trims against a moving reference, and the next refresh period corrects it.

Digital interface
-----------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock
     - CLK, 200 MHz, about 50% duty cycle
   * - Data input
     - D[9:0] sampled on the falling edge of CLK, from the chip's registers on the rising edge, arriving 0.2 to 1.0 ns after it
   * - Latency
     - a code sampled on a falling edge of CLK drives the outputs from the rising edge 1.5 periods later
   * - Reset
     - RST_N low holds the sequencer in the state of slot 16 with every hold switch open, at once; after RST_N rises, reset ends on the second falling edge of CLK, and slot 0 starts on the next rising edge
   * - Output code
     - IOUTP = code x LSB and IOUTN = (1024 - code) x LSB, so IOUTP - IOUTN = (2 x code - 1024) x LSB

Inside the IP, ``clock_buffer`` makes CLKL for ``csdac_logic`` and CLKI for the 21 switch latches. T and B leave the logic's output register on the falling edge of CLKL and are caught by the latches, which close on the falling edge of CLKI and open on its rising edge. So the logic's outputs have a hold check at the falling edge and a half-period setup check to the rising edge. CLKI leads CLKL by 0.034 ns (ff_hot) to 0.083 ns (ss_cold) at the falling edge, and a latch stops taking data 0.058 to 0.134 ns after CLKI falls (``clock_skew`` deck, ``signoff sim`` at each corner, schematic). The constraints of the logic's layout flow (``flow/constraint.sdc``) take both figures as margins in either direction, and add 0.30 ns for the kit buffer ahead of each latch. SEL and HOLD leave on the rising edge and have one period to reach ``cell_control``.

Characteristics
---------------

Figures are the worst over the corners tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 105 C), in the sign-off run of CI on two cores on commit 5d4c93b (``signoff run signoff/csdac.toml``; later commits change only documents and plots). Every bench simulates the extracted layout of ``cell_array`` (C only, reduced as described under Layout), and the other blocks as schematics with estimated wire loads. DNL and INL are the worst over 8 fixed-seed mismatch samples at each corner and over all 17 slot states, composed from element currents measured with 50 ohm per side, with each cell's droop added at its age in the refresh period.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Resolution
     -
     - 10 bit
     -
   * - Update rate
     -
     - 200 MS/s
     -
   * - Full scale
     - 50 ohm per side
     - 4 mA (LSB 3.906 uA)
     -
   * - Output compliance
     - OUTP and OUTN
     - 0 to 0.25 V
     -
   * - DNL after calibration
     - ss_cold, sample 1
     - 0.082 LSB (0.16 to 0.26 LSB before, over all runs)
     - 0.5 LSB
   * - INL after calibration
     - ss_cold, sample 1
     - 0.068 LSB (0.16 to 0.50 LSB before, over all runs)
     - 1 LSB
   * - Residual cell error after one refresh period
     - 105 C, one-slot transient and hold-node leakage
     - 0.0019 LSB
     - 0.25 LSB
   * - Cell error after its first slot
     - hold node from 0 V or VDDA with the bias settled, nominal trim and both trim ends
     - 0.0077 LSB
     - 0.25 LSB
   * - Calibration noise on a cell
     - estimate from ``.noise`` of the closed loop, flicker included
     - 0.0091 LSB rms
     -
   * - Full-scale settling to 0.5 LSB
     - ss_cold at -40 C and 105 C, 50 ohm and 2 pF per side, final value read at the same clock phase nine periods later, because every clock edge, rising and falling, puts a feedthrough on the outputs while the code is held
     - 2.80 ns (0.026 LSB left one period after the step)
     - 4 ns
   * - SFDR, 10.16 MHz
     - tt, 256 samples with a slot boundary at clock 256
     - 72.3 dBc
     - 60 dBc
   * - Largest bin of the record's error against the tone
     - tt, error after a fit of gain, offset and one delay tap
     - -79.7 dBc (bin 99)
     -
   * - Code error of every settled sample
     - tt, 256 samples across the 0-to-1 boundary / ss_cold and ff_hot, 32 samples across the 15-to-16 boundary
     - 0.024 LSB / 0.089 and 0.106 LSB
     - 0.5 / 1 LSB
   * - Code error at the boundaries from slot 13 to slot 0
     - tt / ss_cold / ff_hot, outside CI (``make boundary``)
     - 0.091 / 0.088 / 0.106 LSB
     -
   * - Power of the analog DAC
     - tt (ss_cold, ff_hot), during the record, clock buffer included
     - 17.5 mW (15.9, 19.1)
     - 40 mW
   * - Power of the logic
     - 200 MHz, the flow's default switching activity, larger of its slow and fast corners (fast)
     - 1.5 mW
     -
   * - Total power
     - tt
     - 19.0 mW
     - 40 mW
   * - Phase margin, clamp loop
     - every corner
     - 84.0 deg
     - 60 deg
   * - Phase margin, refresh loop
     - every corner
     - 70.6 deg
     - 60 deg
   * - Model SFDR on the record of the sfdr row
     - tt, model with parameters from block runs
     - 72.2 dBc (0.13 dB from the transistors)
     - within 3 dB
   * - Model error harmonics against the transistors'
     - tt, vector difference of the second, the third, and both harmonics over the transistors' magnitudes
     - 14.4%, 16.3%, 15.5%
     - 41%, 41%, 70% (own goals)
   * - Model boundary sample against the transistors'
     - tt, first sample after the boundary, 0.145 against 0.072 LSB
     - 102.4%, not met
     - 40% (own goal)
   * - Model SFDR with calibration running
     - tt, 16 refresh periods, 10.16 MHz
     - 79.9 dBc (refresh spur -83.7 dBc)
     - 66 dBc (stretch)
   * - Model INL and DNL
     - tt, slow ramp with calibration running
     - 0.045 and 0.029 LSB
     -
   * - Refresh period
     - 17 slots of 256 clocks
     - 21.76 us
     -
   * - Logic testbench failures and unknown outputs after reset
     - Icarus, three refresh periods and two resets
     - 0 and 0
     - 0
   * - Slack of the routed logic, setup and hold
     - slow and fast Liberty corners, 5% derate
     - 1.021 ns and 0.097 ns
     - 0 ns
   * - Routing, DRC and antenna violations of the logic
     - stock OpenROAD flow
     - 0
     - 0
   * - Area of ``cell_array``
     - drawn, 477.5 um by 87.0 um
     - 41,542 um2
     -

SFDR, code error and power come from the dynamic bench's record of the whole DAC with the sequencer running, run as segments side by side (see the README). ngspice's devices are silent in transient, so the calibration noise is an estimate from ``.noise``: the closed refresh loop's hold-node noise is integrated from 1 kHz to 1 GHz, which the opening hold switch freezes on the hold capacitor, and referred to the cell current through the trim source's transconductance. It is 0.0087 LSB rms at tt, 0.0083 at ss_cold and 0.0091 at ff_hot, each the worst of nominal trim and both trim ends, against 0.02 LSB in the residual budget.

At a slot boundary the spare leaves one position as its cell returns, and arrives at the next as that cell leaves. While two cascodes of one source are both on, its S node dips by about 0.09 V and recovers through the path that stays on, so a source that arrives leaves part of its dip charge short and one that leaves gives part of it back. The two cancel at every position when the spare's S node holds the charge of a cell's and the two paths of ``cell_control`` switch as mirror images. Each cell's S node therefore carries a kit MIM capacitor of 200 fF to VDDA, close to the 218 fF that the spare's S node has beyond a cell's (381 fF against 163 fF for cell 15, small-signal at tt on the extracted array), and ``cell_control`` is one cross-coupled level shifter whose two sides drive the output and calibration cascodes through equal drivers with equal loads. The side that is pulled down turns its path on at once, and the other side rises through its weak load, so every handover is make-before-break. One side is reached through one select inverter and the other through two, and the second inverter is sized so that the on edges of neighbouring controls line up within 8 ps and the off edges within 13 ps at tt, ss_cold and ff_hot (``handover`` deck, ``signoff sim``, schematic control). The overlap of the two paths is 0.61 to 0.79 ns, and a path turns on 0.75 to 0.97 ns after its select edge. The record's last segment run in slots 13 to 16 (``make boundary``, extracted array, outside CI) reads the boundary sample -0.021, +0.005, -0.091 and -0.009 LSB at tt, -0.027, -0.029, -0.088 and -0.019 LSB at ss_cold, and -0.019, -0.015, -0.106 and -0.006 LSB at ff_hot, at the 13-to-14, 14-to-15, 15-to-16 and 16-to-0 boundaries. The 15-to-16 boundary, where cell 15 takes the splitter's input back and the spare goes to CALB, stays near -0.1 LSB at every corner, above the 0.02 LSB that the design aims at. Its cause was traced after the CI run (``doc/design_failures.rst``, handover charge at the splitter's input): every boundary leaves about +5.5 fC on the position that its cell returns to, which a thermometer position passes to the output within the period but POS15 passes through the splitter with a time constant of about 3.3 ns, so the end-of-period read still sees it. Most of that charge comes from a 28 ps make skew between the spare's calibration path and cell 15's output path, and the rest from the large-signal mismatch of the S nodes over their dip and the drain step between CALB and POS15. A registered complement of each select and equal loads on every gate-driver output would align the makes by construction; neither has been built.

The splitter's units keep their saturation margin at the output compliance, because each switch pair runs in saturation with its gate at 0 V, so its COM node sits one switch Vsg above ground and does not follow the output. With 62.5 ohm per side (0.2496 V at full scale) the linearity bench at ss_cold with nominal devices gives DNL 0.0028 LSB, INL 0.0265 LSB and a splitter margin of 0.0948 V, against 0.0972 V with 50 ohm (``make compliance``, outside CI). Over CI's mismatch samples the least margin at 50 ohm is 0.067 V (ss_cold).

Mismatch sweep
--------------

The linearity bench was run with 30 samples at each corner on seed 5, which CI does not use (``make mismatch``, schematic array, outside CI). Every run met both limits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of DNL, 31 to 32
     - Worst DNL
     - Worst INL
     - Splitter saturation margin
   * - tt
     - 0.035 LSB
     - 0.081 LSB
     - 0.060 LSB
     - 0.234 to 0.262 V
   * - ss_cold
     - 0.042 LSB
     - 0.109 LSB
     - 0.085 LSB
     - 0.070 to 0.096 V
   * - ff_hot
     - 0.031 LSB
     - 0.069 LSB
     - 0.059 LSB
     - 0.414 to 0.442 V

Crossed corners
---------------

Each block's shortest bench was run once outside CI, on an earlier commit or, for the handover deck, on commit 5d4c93b, at the crossings that the supply and temperature ranges allow, with nominal devices (``signoff sim``): slow process, cold, VDDA 3.6 V and VDDD 1.08 V; fast process, hot, VDDA 3.0 V and VDDD 1.08 V; and typical transistors with the kit's resistors and capacitors at wcs and at bcs (``benches/crossings.toml``).

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - ss_cold, 3.6 V, 1.08 V
     - ff_hot, 3.0 V, 1.08 V
     - tt, passives wcs / bcs
   * - refresh (cells, refresh loop, bias)
     - residual 0.016, startup 0.020 LSB
     - residual 0.0077, startup 0.0082 LSB
     - residual 0.0092, startup 0.0087 LSB (both)
   * - stability (clamp and refresh loops)
     - 85.2 / 73.9 deg
     - 84.5 / 70.2 deg
     - 84.9 / 73.6 and 84.3 / 70.8 deg
   * - margins (main source, cascodes)
     - 0.55 / 1.25 / 0.49 V
     - 0.22 / 0.81 / 0.32 V
     - 0.40 / 1.03 / 0.46 V (both)
   * - linearity (splitter, switch pairs, drivers)
     - INL 0.021, DNL 0.002 LSB, splitter margin 0.097 V
     - INL 0.009, DNL 0.007 LSB, splitter margin 0.228 V
     - INL 0.008, DNL 0.003 LSB, splitter margin 0.26 V (both)
   * - settling (clock buffer, latches, drivers, switches)
     - 2.80 ns
     - 2.69 ns
     - 2.70 / 2.69 ns
   * - handover (cell_control)
     - overlap 0.49 ns, make and break skew -4.4 and -9.8 ps
     - overlap 0.94 ns, make and break skew -9.2 and -15.8 ps
     - overlap 0.67 ns, make and break skew -7.1 and -8.4 ps (both)

The refresh, stability and margins runs at the crossings used the schematic array, before the array was drawn, and the linearity and settling runs the extracted array, all with the earlier ``cell_control`` and without the S-node capacitors, and were not repeated. The handover runs were made on commit 5d4c93b with the mirror-image ``cell_control``, whose overlap is shortest (0.49 ns) at ss_cold with VDDA 3.6 V and VDDD 1.08 V. Each settling figure is the worse of the row's two temperatures, -40 C and 105 C. No block stopped working or missed a row at any crossing.

Model
-----

``csdac_model`` (``model/csdac_model.sv``) is a real-number SystemVerilog model of the analog DAC, driven by the real ``csdac_logic``. At each rising edge of CLK it takes T and B and, 0.1 ns later, SEL and HOLD, and gives IOUT, the differential output current averaged over the period that the edge starts, in LSB. Its equations are these.

- A cell's current is ``cell_after`` plus a normal draw of rms ``refresh_noise`` when its hold switch opens, and moves by its own ``droop_per_us`` times its age from then on. Before its first refresh it is ``cell_before``.
- Position k (k below 15) carries cell k's current, or the spare's current plus ``spare_shift[k]`` while SEL[k] is high. Position 15 feeds the splitter the same way, which passes ``binary_share[b]`` of it to bit b and ``dump_share`` to OUTN.
- Each side sums its elements and loses current to its own output voltage: I = S0 / (1 + 50 ohm x LSB x S1), where S0 is the sum of the element currents on that side and S1 the sum of each current times its element's ``conductance``. IOUT is the difference of the two sides.
- An element that changes side adds its kind's signed charge ``toggle_up`` or ``toggle_down``, plus ``toggle_slope`` times the differential output voltage before the edge, to the period that it starts and to the next one. The kinds are the thermometer element and each binary bit.
- At a slot boundary into slot s, every position that changes its cell adds ``handover[s]`` with the sign of its side (position 15 with the splitter's net share), and every current is scaled by 1 + ``kick``, each over 16 periods. When the code steps on the same edge, ``boundary_step`` times the output's step is added over two periods.

The model bench (``benches/model.py``) makes its block runs at its own corner through the sign-off tool's header and netlist, in the same command, and prints which run gave each parameter. The values below are those of its run at tt in the CI run on commit 5d4c93b, on the extracted array.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
     - Value at tt
   * - ``cell_before``, ``spare_shift``, element ``share`` and ``conductance``
     - trim search in each slot state, then slot 16 with 50 ohm per side stepped through the binary codes at three thermometer levels, and once with every trim gate at its nominal voltage
     - shares within 1e-6 of ideal, thermometer conductance 2.5e-6 /V
   * - ``refresh_noise``
     - ``.noise`` of the closed refresh loop at nominal trim (the stability deck)
     - 0.0072 LSB rms, drawn afresh at each refresh from a fixed seed
   * - ``droop_per_us``
     - the ``refresh`` deck's cells that hold their trim over its last 20.28 us (cells 0, 1, 4 and 8 to 15), each on its own, and their mean for the others
     - 1.86e-5 LSB/us on the mean, 2.90e-5 LSB/us at most
   * - ``cell_after``
     - the loaded slot 16 currents plus the error that the ``refresh`` deck's one-slot transient leaves on cell 4
     - 64.0006 LSB
   * - ``toggle_up``, ``toggle_down``
     - one thermometer element and the splitter's six bits, each on its own schematic cell, through ``clock_buffer``, ``ccl_latch``, ``lowcross_driver`` and ``switch_pair`` into 50 ohm and 2 pF per side, toggled one at a time
     - thermometer -4.818 / +4.959 LSB, bit 0 -0.081 / +0.084 LSB
   * - ``toggle_slope``
     - the same toggles with the load of OUTP and then of OUTN returned to 0.2 V
     - thermometer -0.314 LSB/V, bit 5 -1.046 LSB/V, in the first period
   * - ``handover[s]``, ``kick``
     - the whole analog DAC with the extracted array and the clock held high, stepped through every slot boundary, 0 to 1 at codes 512 and 1023 and every other at 1023
     - +0.12 to +0.18 LSB a position at the thermometer boundaries, +0.14 into slot 15, +0.27 into slot 16 and -0.23 into slot 0, in the first period, kick -476 ppm
   * - ``boundary_step``
     - the same DAC with the clock running and the select lines clocked by CLKL, across the 0-to-1 boundary with the code stepped from 512 to 704 on its edge, against the step alone and the boundary alone
     - -190 ppm of the output's step in the first period

Most of each toggle charge is the part of the step that falls after the start of the averaging window, which is linear in the code and makes no harmonic. The difference between up and down, 0.14 LSB for a thermometer element, is what the model adds as distortion. The model runs in Icarus on three records:

- the transistor record's own conditions (13 cycles in 256 samples, 16 lead-in clocks, slot 0 starting on clock 0 with every cell trimmed, the boundary at clock 256), giving ``model.record_sfdr_dbc``;
- 16 refresh periods (69,632 samples, 3537 cycles, near 10.16 MHz) after two periods in which the cells start untrimmed, with calibration running, giving ``model.sfdr_dbc`` and the refresh spur, the largest bin at a multiple of the refresh rate or beside the tone at one;
- a slow ramp through every code, 8 clocks a code after one refresh period, whose last sample of each code gives the model's INL and DNL.

The 10-bit quantisation of the 256-sample sine alone limits its SFDR to 72.7 dBc, and the transistor record's largest spurs lie in the same bins (77 and 79), so the record's SFDR compares the two at the quantisation floor, and an ideal model agrees with the transistors as well as the real one. Both benches therefore print the same figures of the record's error, the period-averaged output less a least-squares fit of gain, offset and one delay tap on the ideal codes (``csdac/measure.py``): its largest bin against the tone, its second and third harmonics as complex numbers referred to the tone's phase, and the signed error of the first sample after the slot boundary. The model is judged on the signed figures by four goals of the project's own. ``model_h2_error_pct`` and ``model_h3_error_pct`` take each harmonic on its own: the vector difference, model against transistors, over the transistors' own magnitude or over 0.0162 LSB (-90 dBc against the tone) where theirs is smaller, at most 41% (the 3 dB of the locked agreement row). ``model_harmonic_error_pct`` takes the two together (at most 70%), and ``model_boundary_error_pct`` the first sample after the boundary as a share of the transistors' (at most 40%). An ideal model is 100% off on each.

.. list-table::
   :header-rows: 1

   * - Figure (tt, CI on commit 5d4c93b)
     - Transistors
     - Model
   * - Largest bin of the error
     - -79.73 dBc, bin 99
     - -78.79 dBc, bin 99
   * - Second harmonic
     - -0.0367 + 0.0119j LSB
     - -0.0418 + 0.0097j LSB
   * - Third harmonic
     - 0.0222 - 0.0462j LSB
     - 0.0187 - 0.0386j LSB
   * - First sample after the boundary
     - 0.0715 LSB
     - 0.1448 LSB
   * - Goal ``model_h2_error_pct`` (at most 41%)
     -
     - 14.4%
   * - Goal ``model_h3_error_pct`` (at most 41%)
     -
     - 16.3%
   * - Goal ``model_harmonic_error_pct`` (at most 70%)
     -
     - 15.5%
   * - Goal ``model_boundary_error_pct`` (at most 40%)
     -
     - 102.4%, not met

The third harmonic is carried by the toggle slope: an element that switches side moves its switch pair's common node towards the other output, so its charge depends on the output before the edge, and both directions then give the same sign times the output. Without that term the model's third harmonic was 79% off. The boundary sample is not met. With the new ``cell_control`` and matched S nodes the transistors' boundary sample fell from 0.55 to 0.072 LSB, and the residue that is left depends on how the code step on the boundary's edge meets the handover, which the block runs reproduce only in part. Three recorded attempts gave 63%, 55% and 102%, and the kept one is the last, whose select lines are clocked as in the product (``doc/design_failures.rst``). The goal stands in ``signoff/pending`` with its figures.

Against the same CI record (``make wrong-models``, outside CI), a model with every parameter ideal scores 100% on every goal of its own, and one with its toggle charges and slopes sign-flipped 210.6% and 183.4% on the two harmonic goals, so both miss them, while their SFDR agreement, 0.37 and 0.51 dB, meets the locked 3 dB.

Logic
-----

``csdac_logic`` holds the input register, the thermometer decoder, the output register and ``refresh_sequencer``. Its testbench (``benches/logic_tb.sv``, Icarus) runs it with ``csdac_model`` at ideal parameters for three whole refresh periods, drives all 1024 codes as a ramp and in a shuffled order (fixed seed), and asserts and releases RST_N twice, once in the middle of a slot and once 0.25 ns before a slot boundary. At every clock it checks that each code reaches IOUT 1.5 periods after it is sampled, that SEL walks cells 0 to 15 and then the spare, 256 clocks a slot, that HOLD[k] closes at clock 16 and opens at clock 240 of slot k and is never high elsewhere, that exactly one SEL line is high at a time, so the model puts exactly one cell at each position and gives the spare exactly one path, and that no output is unknown. Because the model derives its positions from SEL, this check repeats the one-hot check of SEL and cannot see a gap or an overlap of two cells at a handover. The handover itself is shown on transistors by the function row, whose records cross the 0-to-1 boundary at tt and the 15-to-16 boundary at ss_cold and ff_hot, and by ``make boundary``. The reset test (``benches/logic_reset_tb.sv``) starts the registers unknown, holds RST_N low with the clock running, and checks the 55 output bits twice a clock while in reset and for 300 clocks after release.

The layout of ``csdac_logic`` is made by the kit's stock OpenROAD flow (``flow/run.sh``, ``flow/config.mk``, platform ihp-sg13g2) and timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a 5% derate on early and late paths at both. Its 218 cells (80 flip-flops) take 5,234 um2 of a 110 um by 110 um core. The GDS and databases stay in ``build/flow``. The logic's power is the flow's final ``report_power`` at 200 MHz. The flow reads no VCD or SAIF and sets no switching activity, so OpenSTA's default input activity applies, not the activity of a sine record. Of the two corners the larger is taken, which is the fast one, and it is added to the analog power at tt in the goal ``total_power_mw``, so the total mixes corners on purpose and errs high.

Layout
------

``cell_array`` is drawn by one Magic Tcl script (``layout/cell_array.tcl``) from the kit's device generators and built into ``build/layout`` by ``make``. The main sources are two rows of 17 halves of five 10 um by 4 um units: half A of cell k sits in the lower row at column k and half B in the upper row at column 16 - k, so every cell's centroid lies at the array's centre, with dummy units at both ends of each row and a row of dummies above and below. Each hold capacitor sits beside its own cell's trim source. The hold-switch gates leave upwards and the hold node is reached from below, so no fast line runs beside a hold node (0.16 fF from HSW and 0.21 fF from HSWB to a hold node, against about 2 pF). HB runs along the top and CALB along the bottom, and every cell reaches each through the same stub. The spare's output cascode for position k sits in column k beside cell k's own. Each cell's S-node capacitor (a kit MIM of 11.5 um by 11.5 um) sits over the hold row on the cell's S lane, and a TopMetal1 bar joins every top plate to the VDDA lanes at both ends of the array. The hold, S and trim nodes of every cell are labelled in the top cell, so the benches probe them on the extracted netlist. ``signoff/cell_array.toml`` gives zero DRC errors in the kit's KLayout deck and an LVS match.

Magic's netlist of the array holds 653 devices: 186 dummies with one net on all four terminals, the fingers of the 134 MOS devices of the schematic, its 17 resistors and the 16 S-node capacitors. ``make build`` reduces it (``layout/reduce_extraction.py``) to the 167 devices of the schematic: the dummies are dropped, the fingers of each drawn device become one device with m and the schematic's name, and all 1,092 extracted capacitors are kept. Instances that the schematic keeps apart are never merged. Each merged device carries the drawn p+ of its source and drain, read from the GDS and divided by m, because the kit's MOS subcircuits multiply the junction areas by m. A hold node's junctions then sum to the drawn 4.08 um2 and 26.0 um, where Magic gives its whole metal area, 12.7 um2 and 88.9 um, to one junction. Both configurations simulate this netlist through the cell's ``extracted`` key. Its node capacitance equals Magic's at S (390.4 fF with the MIM capacitor), POS (34.0 fF) and CALB (310.4 fF) and is 0.36% lower at a hold node (``tests/test_extraction.py``, one ``.ac`` run of each netlist at tt).

.. image:: cell_array_layout.png

Changes from the 14-bit original
--------------------------------

The design follows the calibrated 14-bit 100 MS/s DAC described in "A current-steering self-calibration 14-bit 100-MSPs DAC" (Journal of Semiconductors, 2010), sections 2 and 3.1, with these changes:

- 10-bit resolution, which the motor-control application needs and which intrinsic LSB matching supports, so only the 16 cells of 64 LSB and the spare are trimmed, and the binary segment is split by matching.
- 4 mA full scale into 50 ohm per side, which gives a 200 mV swing and ample cascode headroom.
- A fixed refresh order, for a simple sequencer, at the cost of a spur at the refresh rate. The original randomizes the calibration period.
- No return-to-zero stage, which keeps one latch for each switch pair.
- A level-shifting source follower between CALB and the hold bus, so CALB stays about 1 V below the hold voltage and the calibration cascode stays saturated over the whole trim range.

Plots
-----

The plots come from the CI sign-off run on two cores on commit 5d4c93b, the run of the figures above, with the extracted array: the spectrum of the ``dynamic`` record at tt, the ``model`` bench's two records at tt beside it, the loaded ``linearity`` at tt for mismatch sample 1 in slot 16, and ``settling`` at ss_cold and 105 C.

.. image:: spectrum_tt.png

.. image:: spectrum_model_tt.png

.. image:: linearity_tt.png

.. image:: settling_ss_cold.png
