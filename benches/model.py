"""The real-number model of the DAC, driven by the sequencer, with its parameters from block runs.

The block runs are made here at the bench's own corner: the static DAC (trim search, loaded element
currents), one refresh slot with each cell's droop over the rest of the period, the .noise estimate of
the closed refresh loop, the data path of each element kind toggled up and down, the whole analog DAC
with its clock held while the select lines step through every slot boundary, and three short runs of
the whole analog DAC with its clock running across the 0-to-1 boundary and a code step. Their figures
go into a parameter file, and csdac_model then runs in Icarus on the transistor record's conditions,
on a record of sixteen refresh periods, and on a slow ramp through every code.
"""

import argparse
import ast
import json
import operator
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from benches import dynamic, linearity
from csdac import logic_netlist, measure, spice, static

PERIOD = dynamic.PERIOD
OFFSET = dynamic.OFFSET
LOAD_OHM = 50.0
REFRESH_CLOCKS = 17 * 256
TOGGLE_TAPS = 2

# element data path run; the loads then return to RETURN_VOLT on one side and to ground on the
# other, so that each toggle is repeated at either sign of a full-scale output
ELEMENT_KINDS = ["t0", "b0", "b1", "b2", "b3", "b4", "b5"]
EVENT_SPACING = 4
FIRST_EVENT = 4
RETURN_VOLT = 0.2

# clock-held handover run: (slot entered, code) for each boundary in turn. The first 0-to-1 boundary
# is at mid-scale, where the output is near zero and the kick adds nothing; the code then goes to full
# scale and the select lines step from slot 1 round to slot 1 again.
HANDOVER_STEPS = [(1, 512)] + [(slot % 17, 1023) for slot in range(2, 19)]
# at most the model's 16 taps
HANDOVER_SPAN = 8
CODE_SETTLE = 6
PRE_ROLL = 0.2e-6
# edge 0 of the whole-DAC runs, after the pre-roll that settles the bias
WHOLE_DAC_EDGE = PRE_ROLL + 21e-9
BASELINE = 2

# the record's first sample after its slot boundary, as the dynamic bench counts it
BOUNDARY_SAMPLE = dynamic.BOUNDARY - dynamic.LATENCY - dynamic.LEAD_IN

# long record: sixteen refresh periods after two for calibration, tone near 10 MHz
LONG_PERIODS = 16
LONG_CYCLES = 3537
WARM_UP = 2 * REFRESH_CLOCKS
RAMP_HOLD = 8


def rising(n, first=21e-9):
    """Rising clock edge n of a block run, with edges from n = -3."""
    return first + n * PERIOD


def clock_source(first):
    return [f"vclk CLKS 0 pulse({{vddd}} 0 {first - 3.5 * PERIOD - 25e-12:.4e} 50p 50p "
            f"{PERIOD / 2 - 50e-12:.4e} {PERIOD:.4e})",
            "rclk CLKS CLKR 50",
            "vclkbuf VCLK 0 {vddd}",
            "xclkin CLK CLKR VCLK 0 sg13g2_buf_4"]


def drive(name, points, stop):
    """A logic output as a PWL with 100 ps edges, through the kit buffer that the logic drives."""
    text = " ".join(f"{t:.5e} {v}" for t, v in points + [(stop, points[-1][1])])
    return [f"v{name.lower()}_drive {name}_drive 0 pwl({text})",
            f"x{name.lower()}_buffer {name} {name}_drive VDDD 0 sg13g2_buf_4"]


def steps(changes, initial, vddd):
    """PWL points of a logic output from its (time, level) changes."""
    points = [(0.0, vddd * initial)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, vddd * level), (time + 100e-12, vddd * new)]
            level = new
    return points


def element_events():
    """Each element kind up and then down, one event every EVENT_SPACING clocks."""
    events = []
    for kind in ELEMENT_KINDS:
        for level in (1, 0):
            events.append((kind, level, FIRST_EVENT + EVENT_SPACING * len(events)))
    return events


def slope_events():
    """The same events with OUTP's load returned to RETURN_VOLT, then OUTN's, each after a free slot.

    Returns (kind, level, clock, side) with side +1 for OUTP raised and -1 for OUTN raised, and the
    clock at which each return moves.
    """
    events, moves = [], []
    clock = element_events()[-1][2] + EVENT_SPACING
    for side in (1, -1):
        moves.append(clock)
        clock += EVENT_SPACING
        for kind in ELEMENT_KINDS:
            for level in (1, 0):
                events.append((kind, level, clock, side))
                clock += EVENT_SPACING
    return events, moves


def element_deck(env, hold):
    """One thermometer element and the splitter with its six binary elements, each with its own cell.

    The latch inputs change 0.25 ns after a falling clock edge, as the logic's output register
    does, so an event at sample m reaches the output at rising edge m.
    """
    events = element_events()
    raised, moves = slope_events()
    stop = rising(raised[-1][2] + EVENT_SPACING) + 1e-9
    returns = {1: [(0.0, 0.0), (rising(moves[0]) + 1e-9, RETURN_VOLT), (rising(moves[1]) + 1e-9, 0.0)],
               -1: [(0.0, 0.0), (rising(moves[1]) + 1e-9, RETURN_VOLT)]}
    ramps = {}
    for side, levels in returns.items():
        points = [(0.0, 0.0)]
        for time, volt in levels[1:]:
            points += [(time, points[-1][1]), (time + 100e-12, volt)]
        ramps[side] = " ".join(f"{time:.5e} {volt}" for time, volt in points + [(stop, points[-1][1])])
    lines = [
        ".include " + str(spice.ROOT / "circuits/floating_cell.sp"),
        "vdda VDDA 0 {vdd}",
        "vddd VDDD 0 {vddd}",
        "iref VDDA IREF dc 50u",
        "xbias VDDA VDDD 0 IREF VBP VBC VBS VBN VREFD IBOTA IBF bias",
        "xwvbc VBC 0 cparasitic c=500f",
        f"vhb HB 0 dc {hold:.6f}",
        "xcellt VDDA VBP VBC VDDA 0 VDDA POS0 CALB HB floating_cell",
        "xcells VDDA VBP VBC VDDA 0 VDDA POS15 CALB HB floating_cell",
        "vcalb CALB 0 dc {vdd - 2.0}",
        "xwpos0 POS0 0 cparasitic c=60f",
        "xwpos15 POS15 0 cparasitic c=60f",
        "xsplit VDDD POS15 VBS COMB5 COMB4 COMB3 COMB2 COMB1 COMB0 COMDUMP lsb_splitter",
        "xclock VDDD 0 CLK CLKI CLKL clock_buffer",
        "xwclk CLKI 0 cparasitic c=100f",
        "xlt0 VDDD 0 CLKI T0 QT0 QBT0 ccl_latch",
        "xdt0 VDDD 0 QT0 QBT0 GPT0 GNT0 lowcross_driver",
        "xst0 VDDD POS0 OUTP OUTN GPT0 GNT0 switch_pair units=64",
        "xsdump VDDD COMDUMP OUTP OUTN VDDD 0 switch_pair units=1",
        f"vretp RETP 0 pwl({ramps[1]})",
        f"vretn RETN 0 pwl({ramps[-1]})",
        "rloadp OUTP RETP 50",
        "rloadn OUTN RETN 50",
        "cloadp OUTP 0 2p",
        "cloadn OUTN 0 2p",
        "xwoutp OUTP 0 cparasitic c=300f",
        "xwoutn OUTN 0 cparasitic c=300f",
    ] + clock_source(rising(0))
    for bit in range(6):
        lines += [f"xlb{bit} VDDD 0 CLKI B{bit} QB{bit} QBB{bit} ccl_latch",
                  f"xdb{bit} VDDD 0 QB{bit} QBB{bit} GPB{bit} GNB{bit} lowcross_driver",
                  f"xsb{bit} VDDD COMB{bit} OUTP OUTN GPB{bit} GNB{bit} switch_pair units={2 ** bit}"]
    for kind in ELEMENT_KINDS:
        node = "T0" if kind == "t0" else f"B{kind[1]}"
        changes = [(rising(m - 1) + PERIOD / 2 + 0.25e-9, level)
                   for name, level, m, *_ in events + raised if name == kind]
        lines += drive(node, steps(changes, 0, env.vddd), stop)
    control = [".options klu", ".control", "set noaskquit",
               f"tran 50p {stop:.4e} 0 {dynamic.MAX_STEP:.4e}",
               "wrdata elements.txt v(outp)-v(outn)", ".endc", ".end"]
    return env.preamble("csdac element data paths toggled one at a time") + "\n".join(lines + control) + "\n"


def sample_means(time, value, first, count, edge_zero=21e-9):
    """Period averages of the samples from rising edge first on, each from OFFSET after its edge.

    Edge 0 of a block run is at edge_zero, and PRE_ROLL later in the runs that hold the bias first.
    """
    return np.array([dynamic.window_mean(time, value, rising(m, edge_zero) + OFFSET,
                                         rising(m, edge_zero) + OFFSET + PERIOD)
                     for m in range(first, first + count)])


def toggle_charges(folder, lsb_volt):
    """Signed extra output of each event's first two samples, in LSB periods, against its settled level."""
    time, columns = spice.table(folder / "elements.txt", 1)
    output = columns[:, 0] / lsb_volt
    up = np.zeros((len(ELEMENT_KINDS), TOGGLE_TAPS))
    down = np.zeros_like(up)
    for kind, level, m in element_events():
        samples = sample_means(time, output, m, EVENT_SPACING)
        settled = samples[-1]
        if abs(samples[-2] - settled) > 0.02:
            raise spice.SimulationError(f"element {kind} has not settled {EVENT_SPACING - 2} periods after its event")
        (up if level else down)[ELEMENT_KINDS.index(kind)] = samples[:TOGGLE_TAPS] - settled
    return up, down


def toggle_slopes(folder, lsb_volt):
    """Change of each toggle's charge, in LSB periods, per volt of OUTP less OUTN before it.

    Each event is read against its settled level as in toggle_charges, once with OUTP's load raised
    and once with OUTN's; the slope is the mean of the up and down events' slopes.
    """
    time, columns = spice.table(folder / "elements.txt", 1)
    volt = columns[:, 0]
    output = volt / lsb_volt
    charge = {}
    events, _ = slope_events()
    for kind, level, m, side in events:
        samples = sample_means(time, output, m, EVENT_SPACING)
        settled = samples[-1]
        if abs(samples[-2] - settled) > 0.02:
            raise spice.SimulationError(f"element {kind} has not settled with the {'OUTP' if side > 0 else 'OUTN'} "
                                        "load raised")
        before = dynamic.window_mean(time, volt, rising(m - 1) + OFFSET, rising(m - 1) + OFFSET + PERIOD)
        charge[(kind, level, side)] = (samples[:TOGGLE_TAPS] - settled, before)
    slopes = np.zeros((len(ELEMENT_KINDS), TOGGLE_TAPS))
    for e, kind in enumerate(ELEMENT_KINDS):
        for level in (1, 0):
            (high, high_volt), (low, low_volt) = charge[(kind, level, 1)], charge[(kind, level, -1)]
            if high_volt - low_volt < RETURN_VOLT:
                raise spice.SimulationError(f"element {kind}: the raised loads moved the output only "
                                            f"{high_volt - low_volt:.3f} V")
            slopes[e] += (high - low) / (high_volt - low_volt) / 2
    return slopes


def handover_edges():
    """Rising edge of each boundary of the handover run, and the edge at which the code changes."""
    edges, edge, change = [], 0, None
    for step, (_, code) in enumerate(HANDOVER_STEPS):
        if step and code != HANDOVER_STEPS[step - 1][1]:
            change = edge
            edge += CODE_SETTLE
        edges.append(edge)
        edge += HANDOVER_SPAN
    return edges, change


def handover_deck(env, holds, calb):
    """The whole analog DAC with its clock held high, stepped through every slot boundary.

    With the clock held the latches are transparent, so the one code change reaches the switches
    at once and has CODE_SETTLE periods to settle before the next boundary.
    """
    first = WHOLE_DAC_EDGE
    edges, change = handover_edges()
    stop = rising(edges[-1] + HANDOVER_SPAN, first) + OFFSET
    slot = (HANDOVER_STEPS[0][0] - 1) % static.CELLS
    selects = {k: [] for k in range(static.CELLS)}
    for edge, (entered, _) in zip(edges, HANDOVER_STEPS):
        # the sequencer's flip-flops move SEL 0.25 ns after the rising edge
        at = rising(edge, first) + 0.25e-9
        selects[(entered - 1) % static.CELLS].append((at, 0))
        selects[entered].append((at, 1))
    lines = ["vclkhigh CLKR 0 {vddd}"] + dynamic.whole_dac()
    for k in range(static.CELLS):
        lines += drive(f"SEL{k}", steps(sorted(selects[k]), 1 if k == slot else 0, env.vddd), stop)
        lines += drive(f"HOLD{k}", steps([], 0, env.vddd), stop)
    codes = [(0.0, HANDOVER_STEPS[0][1])]
    if change is not None:
        codes.append((rising(change, first) + 1e-9, HANDOVER_STEPS[-1][1]))
    patterns = [(time, static.code_pattern(code)) for time, code in codes]
    for k in range(15):
        levels = [(time, thermometer[k]) for time, (thermometer, _) in patterns]
        lines += drive(f"T{k}", steps(levels[1:], levels[0][1], env.vddd), stop)
    for bit in range(6):
        levels = [(time, (binary >> bit) & 1) for time, (_, binary) in patterns]
        lines += drive(f"B{bit}", steps(levels[1:], levels[0][1], env.vddd), stop)
    lines += [f".ic v({env.inner(static.hold_node(k, 'xdac.xarray'))})={holds[k]:.6f}" for k in range(17)]
    lines += [f".ic v(xdac.calb)={calb:.6f}", f".ic v(SEL{slot})={env.vddd:g}"]
    control = [".options klu", ".control", "set noaskquit", "save v(outp) v(outn)",
               f"tran 50p {stop:.4e} 0 {dynamic.MAX_STEP:.4e}",
               "wrdata handover.txt v(outp)-v(outn)", ".endc", ".end"]
    title = "csdac every slot boundary in turn, clock held"
    return env.preamble(title, ("csdac_analog.sp",)) + "\n".join(lines + control) + "\n"


def handover_errors(folder, lsb_volt):
    """Output change of each sample after each boundary, in LSB, against the samples just before it.

    Returns one row of HANDOVER_SPAN samples for each boundary, and the output level before each.
    """
    time, columns = spice.table(folder / "handover.txt", 1)
    output = columns[:, 0] / lsb_volt
    edges, _ = handover_edges()
    errors, levels = [], []
    for edge, (entered, _) in zip(edges, HANDOVER_STEPS):
        before = sample_means(time, output, edge - BASELINE, BASELINE, WHOLE_DAC_EDGE)
        if np.ptp(before) > 0.02:
            raise spice.SimulationError(f"{folder.name}: the output still moves {np.ptp(before):.3f} LSB "
                                        f"before the boundary into slot {entered}")
        after = sample_means(time, output, edge, HANDOVER_SPAN, WHOLE_DAC_EDGE)
        errors.append(after - before.mean())
        levels.append(float(before.mean()))
    return np.array(errors), np.array(levels)


def position_weight(position, code, binary_share, dump_share):
    """Side of a position at a code: +1 on OUTP, -1 on OUTN, and the splitter's net share at 15."""
    thermometer, binary = static.code_pattern(code)
    if position < 15:
        return 1.0 if thermometer[position] else -1.0
    return sum(share * (1.0 if (binary >> b) & 1 else -1.0) for b, share in enumerate(binary_share)) - dump_share


def moved_positions(entered):
    """The positions whose cell changes at the boundary into a slot."""
    return [p for p in (entered - 1, entered) if 0 <= p < 16]


def handover_parameters(errors, levels, binary_share, dump_share):
    """Kick and the handover charge of a moved position at each boundary, for every tap.

    The two 0-to-1 boundaries, at mid-scale and at full scale, move the same two positions at
    different output levels, so their difference over the difference of levels is the relative
    gain step (the kick). Every boundary's error less the kick at its level is then the sum of its
    moved positions' charges, each on its own side; a position's charge is that sum over the sum
    of their weights, so both positions of a boundary carry the same charge.
    """
    errors, levels = np.asarray(errors, dtype=float), np.asarray(levels, dtype=float)
    if errors.shape != (len(HANDOVER_STEPS), HANDOVER_SPAN) or levels.shape != (len(HANDOVER_STEPS),):
        raise ValueError(f"the handover run needs {HANDOVER_SPAN} samples at each of {len(HANDOVER_STEPS)} boundaries")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(levels)):
        raise ValueError("the handover run holds a value that is not finite")
    pair = [i for i, (entered, _) in enumerate(HANDOVER_STEPS) if entered == 1]
    if len(pair) != 2 or abs(levels[pair[1]] - levels[pair[0]]) < 100:
        raise ValueError("the kick needs the 0-to-1 boundary at two output levels at least 100 LSB apart")
    kick = (errors[pair[1]] - errors[pair[0]]) / (levels[pair[1]] - levels[pair[0]])
    parameters = {("kick", 0, tap): kick[tap] for tap in range(HANDOVER_SPAN)}
    for i, (entered, code) in enumerate(HANDOVER_STEPS):
        if i == pair[1]:
            continue
        weight = sum(position_weight(p, code, binary_share, dump_share) for p in moved_positions(entered))
        if abs(weight) < 0.5:
            raise ValueError(f"the positions moved into slot {entered} cancel at code {code}")
        for tap in range(HANDOVER_SPAN):
            parameters[("handover", entered, tap)] = (errors[i, tap] - kick[tap] * levels[i]) / weight
    return parameters


# running-clock runs of the 0-to-1 boundary on an edge that also steps the code, the same step
# alone, and the boundary alone at the step's final code
STEP_CODES = (512, 704)
STEP_RUNS = {"step_boundary": (STEP_CODES, True), "step_alone": (STEP_CODES, False),
             "boundary_alone": ((STEP_CODES[1], STEP_CODES[1]), True)}
STEP_SPAN = 4


def select_register(env, change, stop):
    """SEL0 and SEL1 from XSPICE flip-flops on CLKL, with the logic's bridges and clock-to-Q delay.

    The select edge of the running record follows CLKL, which lags the clock input by the clock
    buffer, so a PWL timed from the clock source would move it about 0.15 ns early. The flip-flops'
    inputs change at change.
    """
    lines = []
    for k, initial in ((0, 1), (1, 0)):
        level = [(0.0, initial)] + ([(change, 1 - initial)] if change < stop else [])
        points = steps(level[1:], initial, env.vddd) + [(stop, env.vddd * level[-1][1])]
        lines.append(f"vsel{k}_next SEL{k}_NEXT 0 pwl(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")")
    lines += ["aselect_input [%vd(CLKL 0) %vd(SEL0_NEXT 0) %vd(SEL1_NEXT 0)] [clkl_bit sel0_next_bit sel1_next_bit] "
              "select_input",
              ".model select_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p",
              "aselect0 sel0_next_bit clkl_bit NULL NULL sel0_bit NULL select_flop_ic1",
              "aselect1 sel1_next_bit clkl_bit NULL NULL sel1_bit NULL select_flop_ic0"]
    lines += [f".model select_flop_ic{level} d_dff clk_delay={logic_netlist.CLOCK_TO_Q:g} "
              f"set_delay={logic_netlist.CLOCK_TO_Q:g} reset_delay={logic_netlist.CLOCK_TO_Q:g} "
              f"rise_delay={logic_netlist.GATE_DELAY:g} fall_delay={logic_netlist.GATE_DELAY:g} ic={level}"
              for level in (0, 1)]
    lines += ["aselect_output [sel0_bit sel1_bit] [sel0_drive sel1_drive] select_output",
              ".model select_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p",
              "xsel0_buffer SEL0 sel0_drive VDDD 0 sg13g2_buf_4",
              "xsel1_buffer SEL1 sel1_drive VDDD 0 sg13g2_buf_4"]
    return lines


def step_deck(env, holds, calb, codes, boundary):
    """The whole analog DAC with its clock running, the code stepped from codes[0] to codes[1] at edge 0.

    The latch inputs change 0.25 ns after the falling edge before edge 0, as the logic's output
    register does, and SEL0 and SEL1, when boundary is set, move at edge 0 from the select register.
    """
    first = WHOLE_DAC_EDGE
    stop = rising(STEP_SPAN, first) + OFFSET
    lines = clock_source(first)[:2] + dynamic.whole_dac()
    at = rising(-1, first) + PERIOD / 2 + 0.25e-9
    lines += select_register(env, at if boundary else stop, stop)
    for k in range(static.CELLS):
        if k > 1:
            lines += drive(f"SEL{k}", steps([], 0, env.vddd), stop)
        lines += drive(f"HOLD{k}", steps([], 0, env.vddd), stop)
    (thermo_before, binary_before), (thermo_after, binary_after) = map(static.code_pattern, codes)
    for k in range(15):
        lines += drive(f"T{k}", steps([(at, thermo_after[k])], thermo_before[k], env.vddd), stop)
    for bit in range(6):
        lines += drive(f"B{bit}", steps([(at, (binary_after >> bit) & 1)], (binary_before >> bit) & 1, env.vddd),
                       stop)
    lines += [f".ic v({env.inner(static.hold_node(k, 'xdac.xarray'))})={holds[k]:.6f}" for k in range(17)]
    lines += [f".ic v(xdac.calb)={calb:.6f}", f".ic v(SEL0)={env.vddd:g}"]
    control = [".options klu", ".control", "set noaskquit", "save v(outp) v(outn)",
               f"tran 50p {stop:.4e} 0 {dynamic.MAX_STEP:.4e}",
               "wrdata step.txt v(outp)-v(outn)", ".endc", ".end"]
    title = f"csdac code {codes[0]} to {codes[1]}{' across the 0-to-1 boundary' if boundary else ''}, clock running"
    return env.preamble(title, ("csdac_analog.sp",)) + "\n".join(lines + control) + "\n"


def step_samples(folder, lsb_volt):
    """Period means of a step run in LSB, from the sample before edge 0 to the last one."""
    time, columns = spice.table(folder / "step.txt", 1)
    output = columns[:, 0] / lsb_volt
    return sample_means(time, output, -1, STEP_SPAN + 1, WHOLE_DAC_EDGE)


def boundary_step(step_boundary, step_alone, boundary_alone):
    """Extra charge of a boundary whose edge steps the code, per LSB that the step moves the output.

    Each argument holds the period means of one step run, the sample before edge 0 first. The
    boundary's effect with the code step (step_boundary less step_alone) less its effect alone at
    the final code is the extra charge, taken for TOGGLE_TAPS samples over the settled change of
    step_alone.
    """
    runs = [np.asarray(run, dtype=float) for run in (step_boundary, step_alone, boundary_alone)]
    if any(run.shape != (STEP_SPAN + 1,) or not np.all(np.isfinite(run)) for run in runs):
        raise ValueError(f"each step run needs {STEP_SPAN + 1} finite samples")
    both, alone, boundary = runs
    if abs(both[0] - alone[0]) > 0.02:
        raise ValueError("the two step runs differ before the boundary")
    if abs(alone[-1] - alone[-2]) > 0.02:
        raise ValueError("the code step has not settled in the step run")
    change = alone[-1] - alone[0]
    if abs(change) < 100:
        raise ValueError(f"the code step moves the output only {change:.1f} LSB")
    extra = (both - alone)[1:1 + TOGGLE_TAPS] - (boundary - boundary[0])[1:1 + TOGGLE_TAPS]
    return {("boundary_step", 0, tap): float(extra[tap] / change) for tap in range(TOGGLE_TAPS)}


# cells of the refresh deck that are held near their own trim from the droop window's start to the
# end of the period: cells 0, 1 and 4 after their refresh, 8 to 15 never refreshed in it
DROOP_CELLS = [0, 1, 4] + list(range(8, 16))
DROOP_START = 5320e-9
DROOP_STOP = 25600e-9


def refresh_deck(env):
    """The refresh bench's slot of cell 4, also printing its signed error and each held cell's drift."""
    text = (spice.ROOT / "benches/refresh.sp").read_text().replace("$ROOT", str(spice.ROOT))
    title, body = text.split("\n", 1)
    body = re.sub(r"xarray\.(xcell\d+|xspare)\.(\w+)", lambda m: env.inner(m.group(0)), body)
    window_us = (DROOP_STOP - DROOP_START) * 1e6
    signed = ["let signed_after_lsb = (aftercell - reference)/lsb",
              'echo "model_after_lsb = $&signed_after_lsb"']
    for cell in DROOP_CELLS:
        signed += [f"meas tran droopstart{cell} find i(vpos{cell}) at={DROOP_START * 1e9:.0f}n",
                   f"meas tran droopstop{cell} find i(vpos{cell}) at={DROOP_STOP * 1e9:.0f}n",
                   f"let drift{cell} = (droopstop{cell} - droopstart{cell})/lsb/{window_us:.2f}",
                   f'echo "model_drift_{cell}_lsb_per_us = $&drift{cell}"']
    if body.count(".endc") != 1 or body.count(".save ") != 1:
        raise spice.SimulationError("the refresh deck no longer has one control block and one .save")
    saves = ".save " + " ".join(f"i(vpos{cell})" for cell in DROOP_CELLS) + "\n.save "
    return env.preamble(title) + body.replace(".save ", saves).replace(".endc", "\n".join(signed + [".endc"]))


def noise_deck(env):
    """The stability bench, whose .noise estimate gives the rms error that a refresh leaves."""
    text = (spice.ROOT / "benches/stability.sp").read_text().replace("$ROOT", str(spice.ROOT))
    title, body = text.split("\n", 1)
    body = re.sub(r"xarray\.(xcell\d+|xspare)\.(\w+)", lambda m: env.inner(m.group(0)), body)
    return env.preamble(title) + body


def static_parameters(env):
    """Element currents in LSB of the mean thermometer cell, from slot 16 loaded, and the spare's shifts."""
    holds, spare = static.trim_slots(env)
    nominal = float(np.mean(holds))
    walk, precal_walk = static.service_patterns(), static.precal_patterns()
    service = static.slot_run(env, static.SPARE, holds, trim=False,
                              sweeps=[("service", walk, None), ("precal", precal_walk, [nominal] * static.CELLS)])
    sweep, precal = service["service"], service["precal"]

    served = [linearity.cell_current(sweep, f"t{p}") for p in range(static.THERMOMETER)] + [linearity.feed(sweep)]
    unit = float(np.mean(served[:static.THERMOMETER])) / 64
    before = [linearity.cell_current(precal, f"t{p}") for p in range(static.THERMOMETER)] + [linearity.feed(precal)]

    parameters = {}
    for p in range(16):
        parameters[("cell_before", p, 0)] = before[p] / unit
        parameters[("spare_shift", p, 0)] = (spare[p] - served[p]) / unit
    parameters[("cell_before", static.SPARE, 0)] = float(np.mean(before)) / unit
    for p in range(static.THERMOMETER):
        (offset, slope), _ = linearity.thermometer_lines(sweep, walk, p)
        parameters[("thermo_share", p, 0)] = offset / served[p]
        parameters[("thermo_conductance", p, 0)] = -slope / offset

    outp = [float(np.mean(sweep["outp"][[sum(t) == level for t, _ in walk]])) for level in static.BINARY_LEVELS]
    parameters.update(binary_parameters(linearity.binary_table(sweep, walk), outp, served[15]))
    return parameters, served, unit, holds


def binary_parameters(table, outp, feed):
    """Binary shares, their output conductances and the dump share from the binary segment's table.

    Each row of table is the current into OUTP at the 64 binary codes at one thermometer level, with
    OUTP at outp. The weights come by least squares over the 64 codes, the shares from the middle
    level, and the conductance from the change of each weight between the outer levels.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 64 or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"the binary table must hold three or more finite rows of 64, got {table.shape}")
    if len(outp) != table.shape[0] or outp[-1] == outp[0]:
        raise ValueError("the binary table needs an output voltage for each row, and two distinct ones")
    codes = np.arange(64)
    bits = np.column_stack([(codes >> b) & 1 for b in range(6)] + [np.ones(64)])
    weights = [np.linalg.lstsq(bits, row, rcond=None)[0][:6] for row in table]
    middle = weights[len(weights) // 2]
    parameters = {}
    for b in range(6):
        parameters[("binary_share", b, 0)] = middle[b] / feed
        slope = (weights[-1][b] - weights[0][b]) / (outp[-1] - outp[0])
        parameters[("binary_conductance", b, 0)] = -slope / middle[b]
    parameters[("dump_share", 0, 0)] = 1.0 - float(np.sum(middle)) / feed
    return parameters


def droop_parameters(drift):
    """Drift of every cell in LSB a microsecond from the refresh deck's held cells.

    drift maps each cell of DROOP_CELLS to its own drift. The cells that the deck trims to the ends
    of their range (2, 3, 6, 7), cell 5, which is refreshed at the end, and the spare take the mean.
    """
    if sorted(drift) != sorted(DROOP_CELLS) or not all(np.isfinite(list(drift.values()))):
        raise ValueError(f"droop needs a finite drift for each of cells {DROOP_CELLS}")
    mean = float(np.mean(list(drift.values())))
    return {("droop_per_us", c, 0): float(drift.get(c, mean)) for c in range(static.CELLS)}


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {index} {tap} {value:.9e}\n" for (name, index, tap), value in parameters.items()))


def run_model(folder, name, codes, parameters):
    """One Icarus run of the sequencer and the model; returns the output sample of each clock."""
    codes_path, out_path, params_path = (folder / f"{name}_{part}.txt" for part in ("codes", "out", "params"))
    codes_path.write_text(f"{len(codes)}\n" + "\n".join(str(int(c)) for c in codes) + "\n")
    write_parameters(params_path, parameters)
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+codes={codes_path}",
                             f"+out={out_path}", f"+model_params={params_path}"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not out_path.is_file():
        raise spice.SimulationError(f"model run {name} failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    data = np.loadtxt(out_path, ndmin=2)
    if data.shape != (len(codes) + 3, 2) or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"model run {name} wrote {data.shape} values for {len(codes)} codes")
    return data[:, 1]


def compile_model(folder):
    sources = sorted(str(p) for p in (spice.ROOT / "rtl").glob("*.sv"))
    sources += [str(spice.ROOT / "model/csdac_model.sv"), str(spice.ROOT / "benches/model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stderr[-600:]}")


def record_codes():
    return [dynamic.code_at(clock) for clock in range(dynamic.LEAD_IN + dynamic.SAMPLES)]


def long_codes():
    count = LONG_PERIODS * REFRESH_CLOCKS
    phase = 2 * np.pi * LONG_CYCLES * np.arange(count) / count
    sine = np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, 1023).astype(int)
    return np.concatenate((sine[-WARM_UP:], sine))


def ramp_inl_dnl(folder, parameters):
    """INL and DNL from the last sample of each code of a slow ramp, after one refresh period.

    The ramp starts LATENCY clocks early, so that a slot boundary meets the first sample of a code
    and the handover has RAMP_HOLD - 1 clocks to settle before the code's last sample.
    """
    lead = REFRESH_CLOCKS - dynamic.LATENCY
    ramp = np.concatenate((np.zeros(lead, dtype=int), np.repeat(np.arange(measure.CODES), RAMP_HOLD)))
    output = run_model(folder, "ramp", ramp, parameters)
    last = lead + RAMP_HOLD * np.arange(1, measure.CODES + 1) - 1
    return measure.inl_dnl(output[last + dynamic.LATENCY])


def refresh_spur_dbc(samples, cycles, spacing):
    """Largest bin at a multiple of the refresh rate, at baseband or beside the tone, against the tone."""
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples)))
    bins = set(range(spacing, spectrum.size, spacing))
    bins |= {cycles + k for k in range(-cycles + 1, spectrum.size - cycles) if k and k % spacing == 0}
    bins.discard(cycles)
    return float(20 * np.log10(max(spectrum[b] for b in bins) / spectrum[cycles]))


def main():
    env = spice.Environment()

    # static block runs
    parameters, served, unit, holds = static_parameters(env)
    lsb_volt = unit * LOAD_OHM

    # dynamic block runs, side by side
    jobs = [(env.folder / "refresh", "refresh", refresh_deck(env)),
            (env.folder / "noise", "noise", noise_deck(env)),
            (env.folder / "elements", "elements", element_deck(env, holds[0])),
            (env.folder / "handover", "handover", handover_deck(env, holds, holds[static.SPARE] - 1.0))]
    jobs += [(env.folder / name, "step", step_deck(env, holds, holds[static.SPARE] - 1.0, codes, boundary))
             for name, (codes, boundary) in STEP_RUNS.items()]
    logs = spice.run_parallel(jobs)

    refresh = spice.values(logs[0], "model_")
    noise = spice.values(logs[1], "refresh_noise_")["nominal_lsb"]
    parameters[("refresh_noise", 0, 0)] = noise
    for c in range(static.CELLS):
        own = served[c] / unit if c < 16 else 64.0
        parameters[("cell_after", c, 0)] = own + refresh["after_lsb"]
    parameters.update(droop_parameters({c: refresh[f"drift_{c}_lsb_per_us"] for c in DROOP_CELLS}))

    up, down = toggle_charges(env.folder / "elements", lsb_volt)
    slopes = toggle_slopes(env.folder / "elements", lsb_volt)
    for e in range(len(ELEMENT_KINDS)):
        for tap in range(TOGGLE_TAPS):
            parameters[("toggle_up", e, tap)] = up[e, tap]
            parameters[("toggle_down", e, tap)] = down[e, tap]
            parameters[("toggle_slope", e, tap)] = slopes[e, tap]

    errors, levels = handover_errors(env.folder / "handover", lsb_volt)
    parameters.update(handover_parameters(errors, levels, [parameters[("binary_share", b, 0)] for b in range(6)],
                                          parameters[("dump_share", 0, 0)]))
    parameters.update(boundary_step(*(step_samples(env.folder / name, lsb_volt) for name in STEP_RUNS)))

    # the model on the record, the long record and the ramp
    compile_model(env.folder)
    record = run_model(env.folder, "record", record_codes(), {**parameters, ("calibrated_start", 0, 0): 1.0})
    samples = record[dynamic.LEAD_IN + dynamic.LATENCY:dynamic.LEAD_IN + dynamic.LATENCY + dynamic.SAMPLES]

    long_run = run_model(env.folder, "long", long_codes(), parameters)
    count = LONG_PERIODS * REFRESH_CLOCKS
    long_samples = long_run[WARM_UP + dynamic.LATENCY:WARM_UP + dynamic.LATENCY + count]

    inl, dnl = ramp_inl_dnl(env.folder, parameters)

    print(f"record_sfdr_dbc = {measure.sfdr_dbc(samples, dynamic.CYCLES):.2f}")
    for name, value in measure.record_figures(dynamic.SINE, samples, dynamic.CYCLES, BOUNDARY_SAMPLE).items():
        print(f"record_{name} = {value:.5g}")
    print(f"sfdr_dbc = {measure.sfdr_dbc(long_samples, LONG_CYCLES):.2f}")
    print(f"refresh_spur_dbc = {refresh_spur_dbc(long_samples, LONG_CYCLES, LONG_PERIODS):.2f}")
    print(f"inl_lsb = {measure.max_abs(inl):.4f}")
    print(f"dnl_lsb = {measure.max_abs(dnl):.4f}")
    print(f"lsb_ua = {unit * 1e6:.4f}")
    print(f"cell_after_error_lsb = {refresh['after_lsb']:.5f}")
    print(f"refresh_noise_lsb = {noise:.5f}")
    droop = [parameters[("droop_per_us", c, 0)] for c in range(static.CELLS)]
    print(f"droop_lsb_per_us = {max(droop, key=abs):.3e}")
    print(f"droop_mean_lsb_per_us = {np.mean(droop):.3e}")
    print(f"toggle_thermometer_up_lsb = {up[0, 0]:.4f}")
    print(f"toggle_thermometer_down_lsb = {down[0, 0]:.4f}")
    print(f"toggle_b0_up_lsb = {up[1, 0]:.4f}")
    print(f"toggle_b0_down_lsb = {down[1, 0]:.4f}")
    print(f"toggle_thermometer_slope_lsb_per_v = {slopes[0, 0]:.4f}")
    print(f"toggle_thermometer_slope_second_lsb_per_v = {slopes[0, 1]:.4f}")
    print(f"toggle_b5_slope_lsb_per_v = {slopes[6, 0]:.4f}")
    for slot in range(static.CELLS):
        print(f"handover_{slot}_lsb = {parameters[('handover', slot, 0)]:.4f}")
        print(f"handover_{slot}_sum_lsb = {sum(parameters[('handover', slot, tap)] for tap in range(HANDOVER_SPAN)):.4f}")
    print(f"kick_first_ppm = {parameters[('kick', 0, 0)] * 1e6:.2f}")
    print(f"boundary_step_first_ppm = {parameters[('boundary_step', 0, 0)] * 1e6:.1f}")
    print(f"boundary_step_second_ppm = {parameters[('boundary_step', 0, 1)] * 1e6:.1f}")
    print("parameters from block runs at this corner:")
    print("  cell_before, spare_shift, thermo_share, thermo_conductance, binary_share, binary_conductance,")
    print("  dump_share: static trim search and loaded slot 16 sweeps (slot*/sweep.txt)")
    print("  droop_per_us: held cells of the refresh deck over 20.28 us (refresh/refresh.log)")
    print("  cell_after: loaded slot 16 currents plus the refresh slot's error (refresh/refresh.log)")
    print("  refresh_noise: .noise of the closed refresh loop at nominal trim (noise/noise.log)")
    print("  toggle_up, toggle_down: element data paths, loads to ground (elements/elements.txt)")
    print("  toggle_slope: the same toggles with either load returned to 0.2 V (elements/elements.txt)")
    print("  handover (a moved position's charge at the boundary into each slot), kick: the clock-held")
    print("  run through every boundary, 0 to 1 at codes 512 and 1023 and the rest at 1023 (handover/handover.txt)")
    print("  boundary_step: the 0-to-1 boundary with the clock running and the code stepped from 512 to 704")
    print("  at its edge, against the step alone and the boundary alone (step_*/step.txt, boundary_alone/step.txt)")


def logged_figures(path):
    """The 'name = number' lines of a bench's log."""
    text = Path(path).read_text(errors="replace")
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"{path}: unreadable figure in {match.group(0)!r}") from error
    if not found:
        raise ValueError(f"{path} holds no figure")
    return found


def transistor_figures(folder):
    """The dynamic bench's record figures, from the eight segments of one of its runs at tt."""
    folder = Path(folder)
    expected, averages = [], []
    for segment in dynamic.SEGMENTS["tt"]:
        codes, means, _, _, _ = dynamic.read_segment(folder / f"segment{segment}", segment)
        expected += codes
        averages += means
    figures = {"sfdr_dbc": measure.sfdr_dbc(averages, dynamic.CYCLES)}
    figures.update(measure.record_figures(expected, averages, dynamic.CYCLES, BOUNDARY_SAMPLE))
    return figures


def configuration(path):
    """The figure of every [[spec]] row and every [[goal]] of a configuration and what it includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    rows, goals = {}, []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_goals = configuration(spice.ROOT / name)
        rows.update(more_rows)
        goals += more_goals
    rows.update({row["name"]: row["figure"] for row in data.get("spec", []) if "figure" in row})
    return rows, goals + data.get("goal", [])


FORMULA_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
                     ast.Div: operator.truediv, ast.Pow: operator.pow}
FORMULA_FUNCTIONS = {"abs": abs, "min": min, "max": max}


def formula_value(formula, values):
    """A goal's formula of spec.ROW figures, numbers, + - * / **, abs, min and max."""
    def value(node):
        if isinstance(node, ast.Attribute) and ast.unparse(node).startswith("spec."):
            name = ast.unparse(node)
            if name not in values:
                raise ValueError(f"{formula!r}: no figure {name}")
            return values[name]
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in FORMULA_OPERATORS:
            return FORMULA_OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FORMULA_FUNCTIONS:
            return FORMULA_FUNCTIONS[node.func.id](*map(value, node.args))
        raise ValueError(f"{formula!r}: {ast.unparse(node)} is not a figure, a number or an operation")
    return float(value(ast.parse(formula.strip(), mode="eval").body))


def agreement(config, record, models):
    """Every goal of the configuration for each model run, against one transistor record.

    record is a sign-off run's report.json, whose spec figures hold the model of that run as
    well, or a dynamic run's folder at tt. models maps a label to a model run's log.
    """
    rows, goals = configuration(config)

    def of_bench(bench, figures):
        return {f"spec.{row}": figures[figure.split(".", 1)[1]] for row, figure in rows.items()
                if figure.startswith(bench + ".") and figure.split(".", 1)[1] in figures}

    record = Path(record)
    judged = {}
    if record.suffix == ".json":
        figures = json.loads(record.read_text())["figures"]
        judged["model of that run"] = {name: value for name, value in figures.items() if name.startswith("spec.")}
        transistors = {f"spec.{row}": figures[f"spec.{row}"] for row, figure in rows.items()
                       if figure.startswith("dynamic.") and f"spec.{row}" in figures}
    else:
        transistors = of_bench("dynamic", transistor_figures(record))
    for label, log in models.items():
        judged[label] = transistors | of_bench("model", logged_figures(log))

    # the goals that name a figure of the model bench
    about_model = [goal for goal in goals if "value" in goal and any(
        rows.get(ast.unparse(node).removeprefix("spec."), "").startswith("model.")
        for node in ast.walk(ast.parse(goal["value"].strip(), mode="eval")) if isinstance(node, ast.Attribute))]
    if not about_model:
        raise ValueError(f"{config} has no goal on a figure of the model bench")

    lines = []
    for label, values in judged.items():
        lines.append(label)
        for goal in about_model:
            found = formula_value(goal["value"], values)
            bounds = []
            if "max" in goal:
                bounds.append(f"at most {goal['max']:g}")
            if "min" in goal:
                bounds.append(f"at least {goal['min']:g}")
            met = goal.get("min", -np.inf) <= found <= goal.get("max", np.inf)
            lines.append(f"  {goal['figure']} = {found:.4f} ({', '.join(bounds) or 'no bound'}): "
                         f"{'met' if met else 'missed'}")
    return lines


def fault_table(clean, faulted):
    """The model bench's figures, clean and faulted, and the phase margins of its stability deck run.

    The noise run is the stability bench's own deck, so its margins are the stability rows' figures
    at the model bench's corner.
    """
    lines = [f"{'figure':<36} {'clean':>12} {'faulted':>12}"]
    for prefix, log in (("model.", "command.log"), ("stability.", "noise/noise.log")):
        before, after = logged_figures(Path(clean) / log), logged_figures(Path(faulted) / log)
        for figure in before:
            if figure in after and (prefix == "model." or figure.endswith("_pm_deg")):
                lines.append(f"{prefix + figure:<36} {before[figure]:>12.5g} {after[figure]:>12.5g}")
    return lines


def command_line(argv):
    parser = argparse.ArgumentParser(prog="python3 benches/model.py")
    modes = parser.add_mutually_exclusive_group(required=True)
    modes.add_argument("--agreement", nargs="+", metavar=("RECORD", "LABEL=LOG"),
                       help="judge each model run's log by the goals against a record")
    modes.add_argument("--fault", nargs=2, metavar=("CLEAN", "FAULTED"),
                       help="two model run folders, clean and with a planted fault")
    parser.add_argument("--config", default=str(spice.ROOT / "signoff/csdac.toml"))
    arguments = parser.parse_args(argv)
    if arguments.fault:
        return fault_table(*arguments.fault)
    record, *pairs = arguments.agreement
    if any("=" not in pair for pair in pairs):
        parser.error("each model run is given as LABEL=LOG")
    return agreement(arguments.config, record, dict(pair.split("=", 1) for pair in pairs))


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1:
            print("\n".join(command_line(sys.argv[1:])))
        else:
            main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
