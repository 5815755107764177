"""The whole analog DAC with the clock held and the select lines stepped across one slot boundary.

Each run loads a code, stops the clock and moves the sequencer's select from slot k to k + 1
through kit buffers, as the sequencer does on a boundary clock edge. The code steers the two
positions of the boundary to opposite outputs where the array allows it, so a net charge on
either position shows in the differential output. The hold switches stay open.
"""

import sys

import numpy as np

from benches import dynamic
from csdac import spice, static

PERIOD = dynamic.PERIOD
EDGE = dynamic.PRE_ROLL + 60e-9
STOP = EDGE + 60e-9
LSB_VOLT = 2 * dynamic.LOAD_OHM * 250e-6 / 64

# slot before the boundary and the code held across it; a thermometer boundary steers its two
# positions apart, and the binary code sends all but the dump unit of POS15 to OUTP
BOUNDARIES = {slot: (slot + 1) * 64 for slot in range(14)} | {14: 14 * 64 + 63, 15: 1023, 16: 64}
PROCESSES = 4


def sources(code, slot, vddd):
    lines = []
    for bit in range(15):
        level = vddd if bit < code // 64 else 0.0
        lines.append(f"vt{bit} t{bit}_drive 0 {level:g}")
        lines.append(f"xt{bit} T{bit} t{bit}_drive VDDD 0 sg13g2_buf_4")
    for bit in range(6):
        level = vddd if (code % 64) >> bit & 1 else 0.0
        lines.append(f"vb{bit} b{bit}_drive 0 {level:g}")
        lines.append(f"xb{bit} B{bit} b{bit}_drive VDDD 0 sg13g2_buf_4")
    after = (slot + 1) % 17
    for k in range(17):
        if k == slot:
            wave = f"pwl(0 {vddd:g} {EDGE:.4e} {vddd:g} {EDGE + 100e-12:.4e} 0)"
        elif k == after:
            wave = f"pwl(0 0 {EDGE:.4e} 0 {EDGE + 100e-12:.4e} {vddd:g})"
        else:
            wave = "0"
        lines.append(f"vsel{k} sel{k}_drive 0 {wave}")
        lines.append(f"xsel{k} SEL{k} sel{k}_drive VDDD 0 sg13g2_buf_4")
        lines.append(f"vhold{k} hold{k}_drive 0 0")
        lines.append(f"xhold{k} HOLD{k} hold{k}_drive VDDD 0 sg13g2_buf_4")
    return lines


def deck(env, holds, calb, slot, code):
    # the clock runs for six periods to load the code into the switch latches, then stays high
    edges = [dynamic.PRE_ROLL + n * PERIOD + offset for n in range(6) for offset in (0.0, PERIOD / 2)]
    clock = " ".join(f"{t:.4e} {a} {t + 50e-12:.4e} {b}" for n, t in enumerate(edges)
                     for a, b in [("{vddd}", "0") if n % 2 == 0 else ("0", "{vddd}")])
    lines = [f"vclk CLKS 0 pwl(0 {{vddd}} {clock})", "rclk CLKS CLKR 50"]
    lines += dynamic.whole_dac() + sources(code, slot, env.vddd)
    lines += [f".ic v({env.inner(static.hold_node(k, 'xdac.xarray'))})={holds[k]:.6f}" for k in range(17)]
    lines.append(f".ic v(xdac.calb)={calb:.6f}")
    control = [
        ".options klu",
        ".control", "set noaskquit",
        f"tran 20p {STOP:.4e} 0 0.2n",
        "wrdata handover.txt v(outp)-v(outn) v(outp) v(outn) v(xdac.vbc) v(xdac.pos15)",
        ".endc", ".end",
    ]
    text = env.preamble(f"csdac handover charge across the boundary from slot {slot}", ("csdac_analog.sp",))
    return text + "\n".join(lines + control) + "\n"


def main():
    env = spice.Environment()
    holds, calb = static.trim_search(env)
    jobs = [(env.folder / f"slot{slot}", "handover", deck(env, holds, calb[static.SPARE], slot, code))
            for slot, code in BOUNDARIES.items()]
    for first in range(0, len(jobs), PROCESSES):
        spice.run_parallel(jobs[first:first + PROCESSES])

    for slot, (folder, _, _) in zip(BOUNDARIES, jobs):
        time, columns = spice.table(folder / "handover.txt", 5)
        output, outp, outn, vbc = columns[:, 0], columns[:, 1], columns[:, 2], columns[:, 3]
        before = dynamic.window_mean(time, output, EDGE - PERIOD, EDGE)
        samples = [(dynamic.window_mean(time, output, start, start + PERIOD) - before) / LSB_VOLT
                   for start in EDGE + dynamic.OFFSET + PERIOD * np.arange(4)]
        settled = (dynamic.window_mean(time, output, STOP - PERIOD, STOP) - before) / LSB_VOLT
        charges = []
        for node in (outp, outn):
            level = dynamic.window_mean(time, node, EDGE - PERIOD, EDGE)
            inside = (time >= EDGE) & (time <= EDGE + 40e-9)
            charges.append(np.trapezoid(node[inside] - level, time[inside]) / dynamic.LOAD_OHM * 1e15)
        vbc_before = np.interp(EDGE, time, vbc)
        after = (time >= EDGE) & (time <= EDGE + PERIOD)
        print(f"slot{slot}_sample_lsb = {samples[0]:+.4f}")
        print(f"slot{slot}_next_samples_lsb = " + " ".join(f"{value:+.4f}" for value in samples[1:]))
        print(f"slot{slot}_settled_step_lsb = {settled:+.4f}")
        print(f"slot{slot}_charge_outp_fc = {charges[0]:+.2f}")
        print(f"slot{slot}_charge_outn_fc = {charges[1]:+.2f}")
        print(f"slot{slot}_vbc_kick_mv = {np.abs(vbc[after] - vbc_before).max() * 1e3:.3f}")
        print(f"slot{slot}_vbc_after_sample_mv = {abs(np.interp(EDGE + dynamic.OFFSET + PERIOD, time, vbc) - vbc_before) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"handover_charge: {error}", file=sys.stderr)
        sys.exit(1)
