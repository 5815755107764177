"""One record segment's deck started eight times side by side, twice, counting the runs that stop.

A run stops when its ngspice process is alive but has used no CPU time over POLLS polls in a row;
it is then ended and counted. The deck runs through the bias pre-roll and a few clocks, the part
in which a co-simulation handshake had stalled before.
"""

import subprocess
import sys
import time

from benches import dynamic
from csdac import spice, static

COPIES = 8
ROUNDS = 2
CLOCKS = 6
POLL_SECONDS = 5
POLLS = 12
SEGMENT = 7


def cpu_ticks(pid):
    with open(f"/proc/{pid}/stat") as stat:
        fields = stat.read().rsplit(")", 1)[1].split()
    return int(fields[11]) + int(fields[12])


def round_of_runs(env, deck, number):
    processes = []
    for copy in range(COPIES):
        folder = env.folder / f"round{number}" / f"copy{copy}"
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        (folder / "record.sp").write_text(deck)
        processes.append(subprocess.Popen(["ngspice", "-b", "record.sp", "-o", "record.log"], cwd=folder,
                                          stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                          stderr=subprocess.DEVNULL))
    last = [None] * COPIES
    idle = [0] * COPIES
    stopped = [False] * COPIES
    while any(process.poll() is None for process in processes):
        time.sleep(POLL_SECONDS)
        for copy, process in enumerate(processes):
            if process.poll() is not None:
                continue
            ticks = cpu_ticks(process.pid)
            idle[copy] = idle[copy] + 1 if ticks == last[copy] else 0
            last[copy] = ticks
            if idle[copy] >= POLLS:
                stopped[copy] = True
                process.kill()
                process.wait()
    failed = [copy for copy, process in enumerate(processes) if not stopped[copy] and process.returncode != 0]
    if failed:
        raise spice.SimulationError(f"round {number}: copies {failed} ended with an error")
    return sum(stopped)


def main():
    env = spice.Environment()
    holds, calb = static.trim_search(env)
    stop = dynamic.rising(CLOCKS)
    deck = dynamic.deck(env, holds, calb[static.SPARE], SEGMENT, stop)
    counts = [round_of_runs(env, deck, number) for number in range(ROUNDS)]
    for number, count in enumerate(counts):
        print(f"stopped_round{number} = {count}")
    print(f"stopped_runs = {sum(counts)}")
    print(f"started_runs = {COPIES * ROUNDS}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"stall: {error}", file=sys.stderr)
        sys.exit(1)
