"""The last record segment with the sequencer in slot 14 and in slot 15, across the boundaries into 15 and 16.

At the 14-to-15 boundary the spare takes over POS15, the splitter's input, and at the 15-to-16
boundary cell 15 takes it back. Each run replays the codes of the record's last segment, so the
boundary falls at the same record clock as in the dynamic bench.
"""

import sys

import numpy as np

from benches import dynamic
from csdac import measure, spice, static

SLOTS = (13, 14, 15, 16)
SEGMENT = 7
NEAR = 2


def main():
    env = spice.Environment()
    holds, calb = static.trim_search(env)
    stop = dynamic.rising(dynamic.LEAD + dynamic.SEGMENT + dynamic.LATENCY + 1) + 1e-9
    jobs = [(env.folder / f"slot{slot}", "record", dynamic.deck(env, holds, calb[static.SPARE], SEGMENT, stop, slot))
            for slot in SLOTS]
    spice.run_parallel(jobs)

    # the select moves on the boundary clock edge, which starts the output period of code clock BOUNDARY - LATENCY
    boundary_sample = dynamic.BOUNDARY - dynamic.LATENCY - dynamic.first_clock(SEGMENT) - dynamic.LEAD
    edge = dynamic.rising(dynamic.BOUNDARY - dynamic.first_clock(SEGMENT))
    for slot, (folder, _, _) in zip(SLOTS, jobs):
        expected, _, settled, time, columns = dynamic.read_segment(folder, SEGMENT)
        expected, settled = np.array(expected), np.array(settled)
        errors = measure.code_errors(expected, settled)
        near = errors[max(boundary_sample - NEAR, 0):boundary_sample + NEAR + 1]
        print(f"slot{slot}_code_error_lsb = {np.abs(errors).max():.4f}")
        print(f"slot{slot}_boundary_error_lsb = {np.abs(near).max():.4f}")
        print(f"slot{slot}_boundary_sample_lsb = {errors[boundary_sample]:+.4f}")

        kick, left = dynamic.vbc_excursion(time, columns[:, 1], edge, edge + dynamic.OFFSET + dynamic.PERIOD)
        print(f"slot{slot}_vbc_kick_mv = {kick * 1e3:.3f}")
        print(f"slot{slot}_vbc_after_sample_mv = {left * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"boundary: {error}", file=sys.stderr)
        sys.exit(1)
