csdac datasheet
===============

csdac is a 10-bit, 200 MS/s current-steering DAC on IHP SG13G2 with analog background self-calibration. It sources 0 to 4 mA into each of OUTP and OUTN, so IOUTP + IOUTN = 4 mA for every code, and code 1023 puts full scale on OUTP. The calibration trims each of the 17 current cells in turn against the reference while the DAC runs, and a spare cell stands in for the cell under trim, so the output never loses a cell.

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

Figures are the worst over the corners tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 105 C), from schematic simulation with estimated wire loads, in the sign-off run of CI (``signoff run signoff/csdac.toml``). DNL and INL are the worst over 8 fixed-seed mismatch samples at each corner and over all 17 slot states, with each cell's droop added at its age in the refresh period.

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
     - ss_cold, sample 1
     - 0.465 LSB (0.463 LSB before)
     - 0.5 LSB
   * - INL after calibration
     - ss_cold, sample 1
     - 0.281 LSB (0.573 LSB before)
     - 1 LSB
   * - Residual cell error after one refresh period
     - 105 C, one-slot transient and hold-node leakage
     - 0.0025 LSB
     - 0.25 LSB
   * - Cell error after its first slot
     - hold node from 0 V or from VDDA
     - 0.0009 LSB
     - 0.25 LSB
   * - Full-scale settling to 0.5 LSB
     - ss_cold at -40 C and 105 C, 50 ohm and 2 pF per side
     - 2.81 ns
     - 4 ns
   * - SFDR, 10.16 MHz
     - tt, 256 samples with a slot boundary at clock 256
     - 70.8 dBc
     - 60 dBc
   * - Code error of every settled sample
     - tt, 256 samples / ss_cold and ff_hot, 64 samples across the boundary
     - 0.101 LSB / 0.276 LSB
     - 0.5 / 1 LSB
   * - Power
     - tt (ss_cold, ff_hot), during the record
     - 17.4 mW (15.8, 19.1)
     - 40 mW
   * - Phase margin, clamp loop
     - every corner
     - 84.0 deg
     - 60 deg
   * - Phase margin, refresh loop
     - every corner
     - 72.4 deg
     - 60 deg
   * - Refresh period
     - 17 slots of 256 clocks
     - 21.76 us
     -

SFDR, code error and power come from the dynamic bench's record of the whole DAC with the sequencer running, run as segments side by side (see the README). Noise is not characterised yet. ngspice's devices are silent in transient, so it would be an estimate from ``.noise``.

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

The plots come from the CI sign-off run on the schematic: the spectrum of the ``dynamic`` record at tt, ``linearity`` at tt for mismatch sample 1 in slot 16, and ``settling`` at ss_cold and 105 C.

.. image:: spectrum_tt.png

.. image:: linearity_tt.png

.. image:: settling_ss_cold.png
