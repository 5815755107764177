"""The whole DAC with the sequencer running: trim search, then a sine record across a slot boundary.

The 272-clock record (16 lead-in clocks, then 256 samples, with the slot boundary at clock 256) runs
as segments of 32 samples side by side, one ngspice run each on its own thread. A segment starts the
synthesised logic at its own clock of slot 0 (every flip-flop's initial state), holds the clock for
PRE_ROLL so that the bias nodes settle, runs PRE_CLOCKS clocks at code 0 and replays LEAD codes
before its first sample. The typical corner runs all eight segments, whose boundary is the swap of
the spare from position 0 to 1 with its VBC kick. The other corners, which judge only the code
error, run the last segment in slot 15, so their boundary is the worst handover, where cell 15
takes the splitter's input back from the spare.
"""

import sys

import numpy as np

from csdac import logic_netlist, measure, spice, static

PERIOD = 5e-9
PRE_ROLL = 0.2e-6
PRE_CLOCKS = 1
FIRST_EDGE = PRE_ROLL + 3.5e-9 + (PRE_CLOCKS + 0.5) * PERIOD
CLOCK_EDGE = 50e-12
MAX_STEP = 1e-9
LEAD_IN = 16
SAMPLES = 256
SEGMENT = 32
LEAD = 2
CYCLES = 13
LATENCY = 2
OFFSET = 0.3e-9
LOAD_OHM = 50.0
BOUNDARY = 256
HOLD_CLOSE, HOLD_OPEN = 16, 240
SEGMENTS = {"tt": range(SAMPLES // SEGMENT)}
SHORT_RECORD = range(SAMPLES // SEGMENT - 1, SAMPLES // SEGMENT)

# the short record starts in slot 15, so its boundary is the 15-to-16 handover of the splitter's input
SHORT_SLOT = 15


def rising(n):
    """Rising edge n of a segment, counted from its first lead-in clock."""
    return FIRST_EDGE + n * PERIOD


def window_mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    if inside.sum() < 5:
        raise spice.SimulationError(f"the window at {start:.4e} s has too few time points")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def codes(samples=SAMPLES):
    phase = 2 * np.pi * CYCLES * np.arange(samples) / SAMPLES
    return np.clip(np.round(511.5 + 511.5 * np.sin(phase)), 0, 1023).astype(int)


SINE = codes()


def code_at(clock):
    """The code of a record clock; the lead-in repeats the end of the sine."""
    return int(SINE[(clock - LEAD_IN) % SAMPLES])


def first_clock(segment):
    return LEAD_IN + SEGMENT * segment - LEAD


def sequencer_count(clock):
    """Slot 0 clock of the sequencer before the first clock edge of a segment.

    The whole record releases reset two clocks before clock 0, which makes slot 0 start on the
    rising edge of clock 0, and a segment's clock runs PRE_CLOCKS periods before its first clock.
    """
    return clock - PRE_CLOCKS - 1


def clock_delay():
    """The clock source's first falling edge, as the deck prints it.

    The deck prints it to 10 ps, and the data edges are placed from the printed value, so that they
    land on the clock source's own breakpoints.
    """
    return float(f"{FIRST_EDGE - (PRE_CLOCKS + 0.5) * PERIOD - CLOCK_EDGE / 2:.4e}")


def data_sources(start, clocks, vddd, stop):
    """PWL sources for D, switching with the clock source's rising edges and sampled on the falling ones.

    Each edge starts and ends on the clock source's own corners, so the data adds no breakpoints.
    """
    lines = []
    for bit in range(10):
        points = [(0.0, 0.0)]
        level = 0.0
        for n in range(clocks):
            new = vddd if (code_at(start + n) >> bit) & 1 else 0.0
            begin = clock_delay() + (n + PRE_CLOCKS + 0.5) * PERIOD
            if new != level and begin + CLOCK_EDGE < stop:
                points += [(begin, level), (begin + CLOCK_EDGE, new)]
                level = new
        points.append((stop, level))
        text = " ".join(f"{t:.9e} {v:g}" for t, v in points)
        lines.append(f"vd{bit} D{bit} 0 pwl({text})")
    return lines


LOGIC_OUTPUTS = ([f"T{i}" for i in range(15)] + [f"B{i}" for i in range(6)]
                 + [f"SEL{i}" for i in range(17)] + [f"HOLD{i}" for i in range(17)])


def whole_dac():
    """Supplies, reference, the clock's input buffer on VDDD, csdac_analog and its loads."""
    return [
        "vdda VDDA 0 {vdd}",
        "vddd VDDD 0 {vddd}",
        "iref VDDA IREF dc 50u",
        "xclkin CLK CLKR VDDD 0 sg13g2_buf_4",
        "xdac VDDA VDDD 0 IREF CLK CLKL " + " ".join(LOGIC_OUTPUTS) + " OUTP OUTN csdac_analog",
        "rloadp OUTP 0 50",
        "rloadn OUTN 0 50",
        "cloadp OUTP 0 2p",
        "cloadn OUTN 0 2p",
    ]


def deck(env, holds, calb, segment, stop, slot=0):
    """One segment's deck.

    The select and hold nodes of the starting slot state are set by .ic as well as by the logic's
    initial state, so the spare has its path at the operating point, and the clock is held high
    for PRE_ROLL before its first falling edge.
    """
    start = first_clock(segment)
    count = sequencer_count(start)
    lines = [
        f"vclk CLKS 0 pulse({{vddd}} 0 {clock_delay():.4e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
        "rclk CLKS CLKR 50",
        "vrst RST_N 0 {vddd}",
        "xlogic VDDD 0 CLKL RST_N " + " ".join(f"D{b}" for b in range(9, -1, -1)) + " "
        + " ".join(LOGIC_OUTPUTS) + " csdac_logic_cosim",
    ] + whole_dac()
    lines += data_sources(start, LEAD + SEGMENT + LATENCY + 2, env.vddd, stop)
    lines += [f".ic v({env.inner(static.hold_node(k, 'xdac.xarray'))})={holds[k]:.6f}" for k in range(17)]
    lines.append(f".ic v(xdac.calb)={calb:.6f}")
    lines.append(f".ic v(SEL{slot})={env.vddd:g}")
    lines.append(f".ic v(HOLD{slot})={env.vddd if HOLD_CLOSE <= count < HOLD_OPEN else 0.0:g}")
    control = [
        ".options klu",
        ".control", "set noaskquit", "set xtrtol=7",
        f"tran 50p {stop:.4e} 0 {MAX_STEP:.4e}",
        "wrdata record.txt v(outp)-v(outn) v(xdac.vbc) i(vdda) i(vddd)",
        ".endc", ".end",
    ]
    groups = ("csdac_analog.sp",)
    text = env.preamble(f"csdac dynamic record, segment {segment} in slot {slot}", groups)
    gates = env.folder / f"logic_slot{slot}_count{count}.sp"
    logic_netlist.write(spice.ROOT / "build/rtl/csdac_logic.json", gates, logic_netlist.restart_state(slot, count))
    cosim = (spice.ROOT / "benches/lib/csdac_logic_cosim.sp").read_text()
    text += cosim.replace("$ROOT/build/rtl/csdac_logic_gates.sp", str(gates))
    return text + "\n".join(lines + control) + "\n"


def margins_deck(env):
    """The margins deck, a schematic cell with bias and refresh_loop at both ends of its trim range.

    The extracted array has no device probes, so the saturation margins of the main source and
    both cascodes come from this deck, run beside the record at the same corner.
    """
    text = (spice.ROOT / "benches/margins.sp").read_text().replace("$ROOT", str(spice.ROOT))
    title, body = text.split("\n", 1)
    return env.preamble(title) + body


def vbc_excursion(time, vbc, edge, end):
    """Largest move of VBC in the period after a slot boundary's edge, and what is left at end."""
    before = np.interp(edge, time, vbc)
    after = (time >= edge) & (time <= edge + PERIOD)
    return float(np.abs(vbc[after] - before).max()), float(abs(np.interp(end, time, vbc) - before))


def read_segment(folder, segment):
    """Expected codes, period averages and settled values of one segment, with its record columns."""
    time, columns = spice.table(folder / "record.txt", 4)
    output = columns[:, 0]

    # one sample a clock period, averaged over the simulator's own time points so glitch energy counts
    # the settled value is read 0.1 ns before the rising edge that starts the next code
    expected, averages, settled = [], [], []
    for n in range(LEAD, LEAD + SEGMENT):
        start = rising(n + LATENCY) + OFFSET
        averages.append(window_mean(time, output, start, start + PERIOD))
        settled.append(np.interp(rising(n + LATENCY + 1) - 0.1e-9, time, output))
        expected.append(code_at(first_clock(segment) + n))
    return expected, averages, settled, time, columns


def main():
    env = spice.Environment()
    holds, calb = static.trim_search(env)

    segments = list(SEGMENTS.get(env.corner, SHORT_RECORD))
    slot = 0 if env.corner in SEGMENTS else SHORT_SLOT
    # the last sample's window ends OFFSET after the last edge, and the run stops just after it
    stop = rising(LEAD + SEGMENT + LATENCY) + OFFSET + 0.2e-9
    jobs = [(env.folder / f"segment{k}", "record", deck(env, holds, calb[static.SPARE], k, stop, slot))
            for k in segments]
    logs = spice.run_parallel(jobs + [(env.folder / "margins", "margins", margins_deck(env))])
    margins = spice.values(logs[-1], "sat_margin_")

    expected, averages, settled, power = [], [], [], []
    kick = end_of_sample = None
    for k, (folder, _, _) in zip(segments, jobs):
        codes_in, averages_in, settled_in, time, columns = read_segment(folder, k)
        expected += codes_in
        averages += averages_in
        settled += settled_in
        vbc, idda, iddd = columns[:, 1], columns[:, 2], columns[:, 3]

        first, last = rising(LEAD + LATENCY), rising(LEAD + SEGMENT + LATENCY)
        power.append(-(window_mean(time, idda, first, last) * env.vdda
                       + window_mean(time, iddd, first, last) * env.vddd))

        if first_clock(k) <= BOUNDARY < first_clock(k) + LEAD + SEGMENT:
            # the sequencer moves SEL on the rising edge of the boundary clock, so the first
            # sample after the boundary is the one read at the end of that period
            boundary = rising(BOUNDARY - first_clock(k))
            kick, end_of_sample = vbc_excursion(time, vbc, boundary, boundary + PERIOD)
    if kick is None:
        raise spice.SimulationError("no segment holds the slot boundary")
    expected, averages, settled = np.array(expected), np.array(averages), np.array(settled)

    if len(segments) * SEGMENT == SAMPLES:
        print(f"sfdr_dbc = {measure.sfdr_dbc(averages, CYCLES):.2f}")
        # the sample of code clock BOUNDARY - LATENCY is the first one averaged after the boundary's edge
        for name, value in measure.record_figures(expected, averages, CYCLES, BOUNDARY - LATENCY - LEAD_IN).items():
            print(f"{name} = {value:.5g}")
    print(f"code_error_lsb = {measure.code_error_lsb(expected, settled):.4f}")
    print(f"power_mw = {np.mean(power) * 1e3:.3f}")
    print(f"vbc_kick_mv = {kick * 1e3:.3f}")
    print(f"vbc_after_sample_mv = {end_of_sample * 1e3:.3f}")
    slope = np.polyfit(expected, settled, 1)[0]
    print(f"lsb_ua = {slope / (2 * LOAD_OHM) * 1e6:.4f}")
    print(f"trim_hold_spread_mv = {(max(holds) - min(holds)) * 1e3:.2f}")
    for name in ("main", "cascode_out", "cascode_cal"):
        print(f"sat_margin_{name}_v = {margins[f'{name}_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"dynamic: {error}", file=sys.stderr)
        sys.exit(1)
