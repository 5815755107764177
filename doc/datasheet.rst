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

The refresh sequencer visits cells 0 to 15 and then the spare, one slot of 256 clocks each, so one refresh period is 4352 clocks (21.76 us at 200 MHz). During slot k, the spare's output cascode serves POS[k] and cell k's current flows into CALB, where the refresh loop sinks five times IREF through an NMOS mirror held by a regulated cascode and its clamping OTA. A PMOS source follower copies CALB onto the hold bus HB about 1 V higher, and the cell's hold switch joins HB to its hold node from clock 16 to clock 239 of the slot. The loop settles where the cell's current equals the reference, with a dominant time constant of about 35 ns set by 5.8 pF on CALB. The sequencer moves SEL and HOLD on the rising edge of CLK, with the new code, and at every slot boundary a cascode turns on 0.8 to 1.5 ns before the other turns off (``handover`` bench run with ``signoff sim`` at the three corners outside CI, schematic), so the handover settles within the sample period that it starts. In reset, the sequencer holds the state of slot 16, with every hold switch open and the spare on CALB.

Position 15 feeds ``lsb_splitter``, 64 separate lv PMOS units of 16 um by 2.7 um that divide the cell into 32, 16, 8, 4, 2 and 1 LSB and a dump unit, which goes to OUTN through a static switch pair. The units run at low overdrive with at least 0.07 V of saturation margin at ss_cold, so the switch pairs' threshold mismatch does not reach the binary weights.

The refresh loop has an anti-windup clamp: when the hold bus follower starves because CALB has run up (a cell starting from 0 V at the weak end of its trim range), a transistor pulls CALB down, so every cell is trimmed within its first slot from either rail.

Characteristics
---------------

Figures are the worst over the corners tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 105 C), in the sign-off run of CI on commit a8cceaa (``signoff run signoff/csdac.toml``; later commits change only documents). Every bench simulates the extracted layout of ``cell_array`` (C only), and the other blocks as schematics with estimated wire loads. DNL and INL are the worst over 8 fixed-seed mismatch samples at each corner and over all 17 slot states, composed from element currents measured with 50 ohm per side, with each cell's droop added at its age in the refresh period.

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
   * - DNL after calibration
     - ss_cold, sample 5
     - 0.078 LSB (0.11 to 0.27 LSB before, over all runs)
     - 0.5 LSB
   * - INL after calibration
     - ss_cold, sample 5
     - 0.069 LSB (0.10 to 0.21 LSB before, over all runs)
     - 1 LSB
   * - Residual cell error after one refresh period
     - 105 C, one-slot transient and hold-node leakage
     - 0.0020 LSB
     - 0.25 LSB
   * - Cell error after its first slot
     - hold node from 0 V or VDDA, nominal trim and both trim ends
     - 0.0077 LSB
     - 0.25 LSB
   * - Calibration noise on a cell
     - estimate from ``.noise`` of the closed loop, flicker included
     - 0.0091 LSB rms
     -
   * - Full-scale settling to 0.5 LSB
     - ss_cold at -40 C and 105 C, 50 ohm and 2 pF per side
     - 2.80 ns
     - 4 ns
   * - SFDR, 10.16 MHz
     - tt, 256 samples with a slot boundary at clock 256
     - 72.4 dBc
     - 60 dBc
   * - Code error of every settled sample
     - tt, 256 samples / ss_cold and ff_hot, 32 samples across the boundary
     - 0.019 LSB / 0.029 LSB
     - 0.5 / 1 LSB
   * - Code error at the slot 14-to-15 and 15-to-16 boundaries
     - tt, one run each outside CI (``make boundary``)
     - 0.34 / 0.73 LSB, one sample each
     -
   * - Power
     - tt (ss_cold, ff_hot), during the record
     - 17.5 mW (15.9, 19.1)
     - 40 mW
   * - Phase margin, clamp loop
     - every corner
     - 84.0 deg
     - 60 deg
   * - Phase margin, refresh loop
     - every corner
     - 70.9 deg
     - 60 deg
   * - Refresh period
     - 17 slots of 256 clocks
     - 21.76 us
     -
   * - Area of ``cell_array``
     - drawn, 476.5 um by 87.0 um
     - 41,461 um2
     -

SFDR, code error and power come from the dynamic bench's record of the whole DAC with the sequencer running, run as segments side by side (see the README). ngspice's devices are silent in transient, so the calibration noise is an estimate from ``.noise``: the closed refresh loop's hold-node noise is integrated from 1 kHz to 1 GHz, which the opening hold switch freezes on the hold capacitor, and referred to the cell current through the trim source's transconductance. It is 0.0087 LSB rms at tt, 0.0083 at ss_cold and 0.0091 at ff_hot, each the worst of nominal trim and both trim ends, against 0.02 LSB in the residual budget.

At the slot-15 boundaries the spare takes over or gives back POS15, the splitter's input, and the handover's charge on POS15 settles through the splitter with a time constant of a few ns, so the sample read at the boundary carries an error of 0.34 LSB (into slot 15) and 0.73 LSB (into slot 16) at tt, once in each refresh period. The thermometer positions settle within the sample (0.019 LSB in the record, which crosses the 0-to-1 boundary). This is recorded as open in the design review (A3).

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

Each block's shortest bench was run once outside CI at the crossings that the supply and temperature ranges allow, with nominal devices (``signoff sim``): slow process, cold, VDDA 3.6 V and VDDD 1.08 V; fast process, hot, VDDA 3.0 V and VDDD 1.08 V; and typical transistors with the kit's resistors and capacitors at wcs and at bcs (``benches/crossings.toml``).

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
     - overlap 0.85 to 1.70 ns over both crossings
     - (run on the first cut, unchanged since)
     - no kit passives

The refresh, stability and margins runs at the crossings used the schematic array, before the array was drawn, the linearity and settling runs the extracted array, and the handover runs were made on the first cut. Each settling figure is the worse of the row's two temperatures, -40 C and 105 C. No block stopped working or missed a row at any crossing.

Layout
------

``cell_array`` is drawn by one Magic Tcl script (``layout/cell_array.tcl``) from the kit's device generators and built into ``build/layout`` by ``make``. The main sources are two rows of 17 halves of five 10 um by 4 um units: half A of cell k sits in the lower row at column k and half B in the upper row at column 16 - k, so every cell's centroid lies at the array's centre, with dummy units at both ends of each row and a row of dummies above and below. Each hold capacitor sits beside its own cell's trim source. The hold-switch gates leave upwards and the hold node is reached from below, so no fast line runs beside a hold node (0.16 fF from HSW and 0.21 fF from HSWB to a hold node, against about 2 pF). HB runs along the top and CALB along the bottom, and every cell reaches each through the same stub. The spare's output cascode for position k sits in column k beside cell k's own. The hold, S and trim nodes of every cell are labelled in the top cell, so the benches probe them on the extracted netlist. ``signoff/cell_array.toml`` gives zero DRC errors in the kit's KLayout deck and an LVS match.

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

The plots come from the CI sign-off run with the extracted array: the spectrum of the ``dynamic`` record at tt, the loaded ``linearity`` at tt for mismatch sample 1 in slot 16, and ``settling`` at ss_cold and 105 C.

.. image:: spectrum_tt.png

.. image:: linearity_tt.png

.. image:: settling_ss_cold.png
