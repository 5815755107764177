"""Settling time of the full-scale step, from the clock edge that opens the latches."""

import os
import sys
from pathlib import Path

import numpy as np

from csdac import measure, spice

STEP_EDGE = 18.5e-9
PERIOD = 5e-9
CODES = 1023
HELD = 9
READ_EARLY = 0.1e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, columns = spice.table(folder / "settling.txt", 4)
    output, clock, slot0, slot16 = columns.T

    # the latches open at the rising clock edge nearest the planned one
    half = 0.5 * (clock.max() + clock.min())
    rising = np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    if rising.size == 0:
        raise ValueError("the clock never rises")
    edges = time[rising] + (half - clock[rising]) / (clock[rising + 1] - clock[rising]) * (
        time[rising + 1] - time[rising])
    edge = edges[np.argmin(np.abs(edges - STEP_EDGE))]

    # the run starts in the reset state and the step falls in slot 0
    if slot16[0] < half or slot0[0] > half:
        raise ValueError("the run does not start in slot 16")
    if np.interp(edge, time, slot0) < half or np.interp(edge, time, slot16) > half:
        raise ValueError("the step does not fall in slot 0")

    # the final value is read at the end of the last period that the code is held, at the same
    # clock phase as the step's own period, because every clock edge adds its own feedthrough
    initial = output[(time > edge - 4e-9) & (time < edge)]
    if initial.size < 10:
        raise ValueError("too little output before the step")
    phases = edge + PERIOD * np.arange(1, HELD + 1) - READ_EARLY
    if phases[-1] > time[-1]:
        raise ValueError(f"the run ends before the code has been held for {HELD} periods")
    samples = np.interp(phases, time, output)
    final = samples[-1]
    lsb = abs(final - initial.mean()) / CODES
    tolerance = 0.5 * lsb

    # settling within the step's period, then a tail that a later period still shows
    period = (time >= edge - 0.05e-9) & (time < phases[0])
    settle = measure.settle_time(time[period], output[period], edge, tolerance, target=final)
    late = np.flatnonzero(np.abs(samples[:-1] - final) > tolerance)
    if late.size:
        settle = max(settle, phases[late[-1] + 1] - edge)
    print(f"settle_ns = {settle * 1e9:.4f}")
    print(f"step_mv = {(final - initial.mean()) * 1e3:.3f}")
    print(f"tail_lsb = {np.abs(samples[:-1] - final).max() / lsb:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"settling: {error}", file=sys.stderr)
        sys.exit(1)
