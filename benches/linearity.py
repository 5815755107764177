"""Static INL and DNL after calibration, composed from element currents into loaded outputs in all 17 slot states."""

import argparse
import sys
from pathlib import Path

import numpy as np

from csdac import measure, spice, static

SLOT_SECONDS = 256 * 5e-9
HOLD_OPEN_SECONDS = 240 * 5e-9
DROOP_WINDOW = 1e-6
LSB = 250e-6 / 64


def age(cell, state):
    """Seconds since the cell's hold switch opened, at the start of the given slot."""
    slots = (state - cell - 1) % static.CELLS
    return slots * SLOT_SECONDS + SLOT_SECONDS - HOLD_OPEN_SECONDS


def serving(position, state):
    """The cell whose current feeds a position (15 for the splitter) in a slot state."""
    return static.SPARE if position == state else position


def feed(sweep):
    """Current that the cell on POS15 gives the splitter, averaged over the sweep's patterns."""
    return float(np.mean(sum(sweep[f"p_{b}"] + sweep[f"n_{b}"] for b in static.BRANCHES)))


def cell_current(sweep, element):
    """Current that an element's cell gives its switch pair, averaged over the sweep's patterns."""
    return float(np.mean(sweep[f"p_{element}"] + sweep[f"n_{element}"]))


def thermometer_lines(sweep, patterns, position):
    """Line of the position's current into OUTP against v(OUTP) when on, and its leak when off."""
    states = np.array([thermometer[position] for thermometer, _ in patterns], dtype=bool)
    current = sweep[f"p_t{position}"]
    return measure.line_fit(sweep["outp"][states], current[states]), float(np.mean(current[~states]))


def binary_table(sweep, patterns):
    """The binary segment's current into OUTP, one row a level of static.BINARY_LEVELS."""
    total = sum(sweep[f"p_{b}"] for b in static.BRANCHES)
    table = np.full((len(static.BINARY_LEVELS), 64), np.nan)
    for value, (thermometer, binary) in zip(total, patterns):
        if sum(thermometer) in static.BINARY_LEVELS:
            table[static.BINARY_LEVELS.index(sum(thermometer)), binary] = value
    return table


def compose(sweep, patterns, table, scale, shifts=None):
    """Code table from slot 16's thermometer lines, each offset by its shift, and the binary table."""
    on, off = [], []
    for position in range(static.THERMOMETER):
        (offset, slope), leak = thermometer_lines(sweep, patterns, position)
        on.append((offset + (shifts[position] if shifts else 0.0), slope))
        off.append(leak)
    return measure.compose_levels(on, off, table, static.BINARY_LEVELS, scale, static.LOAD_OHMS)


def figures(levels):
    inl, dnl = measure.inl_dnl(levels)
    return measure.max_abs(inl), measure.max_abs(dnl)


def splitter_margin(*sweeps):
    vsd = np.concatenate([sweep["pos15"] - sweep[f"com_{b}"] for sweep in sweeps for b in static.BRANCHES])
    vdss = np.concatenate([sweep[f"vdss_{b}"] for sweep in sweeps for b in static.BRANCHES])
    return measure.saturation_margin(vsd, vdss)


def main(check=False):
    env = spice.Environment()
    holds, spare = static.trim_slots(env)

    # slot 16 with every hold known, then before calibration
    nominal = float(np.mean(holds))
    walk, precal_walk = static.service_patterns(), static.precal_patterns()
    sweeps = [("service", walk, None)]
    if check:
        sweeps.append(("full", [static.code_pattern(code) for code in range(measure.CODES)], None))
    sweeps.append(("precal", precal_walk, [nominal] * static.CELLS))
    service = static.slot_run(env, static.SPARE, holds, trim=False, sweeps=sweeps)

    forced, com = static.forced_run(env, holds, DROOP_WINDOW)
    rate = (np.array(forced["second"]) - np.array(forced["first"])) / DROOP_WINDOW
    cell_rate = {int(e[1:]): rate[i] for i, e in enumerate(static.ELEMENTS) if e[0] == "t"}
    cell_rate[15] = rate[15:].sum() * 64 / 63
    cell_rate[static.SPARE] = max(cell_rate.values(), key=abs)

    # composed code tables
    table = binary_table(service["service"], walk)
    patterns = service["service"]
    served = [cell_current(patterns, f"t{p}") for p in range(static.THERMOMETER)] + [feed(patterns)]
    for current in served + spare:
        if abs(current / (64 * LSB) - 1.0) > 0.1:
            raise spice.SimulationError(f"a cell gives {current * 1e6:.1f} uA, so the bias did not start")
    results, tables = {}, {}
    for state in [static.SPARE] + list(range(16)):
        def droop(cell):
            return cell_rate[cell] * age(cell, state)
        shift = [spare[p] - served[p] if p == state else 0.0 for p in range(static.THERMOMETER)]
        head = serving(15, state)
        scale = ((spare[15] if state == 15 else served[15]) + droop(head)) / served[15]
        tables[state] = compose(patterns, walk, table, scale, [droop(serving(p, state)) + shift[p]
                                                          for p in range(static.THERMOMETER)])
        results[state] = figures(tables[state])

    precal = compose(service["precal"], precal_walk, table, feed(service["precal"]) / served[15])
    inl_pre, dnl_pre = figures(precal)

    # the earlier method, every element into a forced OUTP, slot 16
    elements = np.array(forced["early"], dtype=float)
    for i, element in enumerate(static.ELEMENTS):
        cell = serving(int(element[1:]) if element[0] == "t" else 15, static.SPARE)
        share = 1.0 if element[0] == "t" else 2 ** int(element[1:]) / 64
        elements[i] += cell_rate[cell] * share * age(cell, static.SPARE)
    inl_forced, dnl_forced = figures(measure.levels_from_elements(elements[:15], elements[15:]))
    np.savetxt(env.folder / "levels.txt", tables[static.SPARE], header="OUTP current by code, slot 16 (A)")

    lsb = (tables[static.SPARE][-1] - tables[static.SPARE][0]) / (measure.CODES - 1)
    droop = max(abs(cell_rate[k]) * age(k, k) for k in cell_rate) / LSB
    spread = served[:static.THERMOMETER]
    print(f"inl_lsb = {max(r[0] for r in results.values()):.4f}")
    print(f"dnl_lsb = {max(r[1] for r in results.values()):.4f}")
    print(f"inl_slot16_lsb = {results[static.SPARE][0]:.4f}")
    print(f"dnl_slot16_lsb = {results[static.SPARE][1]:.4f}")
    print(f"dnl_31_32_lsb = {measure.dnl_at(tables[static.SPARE], 32):.4f}")
    print(f"inl_forced_lsb = {inl_forced:.4f}")
    print(f"dnl_forced_lsb = {dnl_forced:.4f}")
    print(f"inl_precal_lsb = {inl_pre:.4f}")
    print(f"dnl_precal_lsb = {dnl_pre:.4f}")
    print(f"cell_spread_lsb = {(max(spread) - min(spread)) / LSB:.4f}")
    print(f"droop_lsb = {droop:.5f}")
    print(f"hold_min_v = {min(holds):.4f}")
    print(f"hold_max_v = {max(holds):.4f}")
    print(f"splitter_margin_v = {splitter_margin(patterns):.4f}")
    for node, value in com.items():
        label = node.replace("pos0", "t0").replace("comb", "b").replace("comdump", "dump")
        print(f"com_{label}_v = {value:.4f}")

    if check:
        full = sum(service["full"][f"p_{e}"] for e in static.ELEMENTS + ["dump"])
        plain = compose(patterns, walk, table, 1.0)
        inl_full, dnl_full = figures(full)
        inl_plain, dnl_plain = figures(plain)
        print(f"check_inl_swept_lsb = {inl_full:.4f}")
        print(f"check_dnl_swept_lsb = {dnl_full:.4f}")
        print(f"check_inl_composed_lsb = {inl_plain:.4f}")
        print(f"check_dnl_composed_lsb = {dnl_plain:.4f}")
        print(f"check_difference_lsb = {measure.max_abs(plain - full) / lsb:.4f}")


def read_figures(path, names):
    """The named figures that one run printed in its log."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def summary(folders):
    """Sigma of the 31-to-32 DNL and the worst DNL and INL over each folder's runs."""
    names = ("dnl_31_32_lsb", "dnl_lsb", "inl_lsb")
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/linearity/*/command.log"))
        if len(logs) < 2:
            raise ValueError(f"{folder}: fewer than two runs of the linearity bench")
        runs = [read_figures(log, names) for log in logs]
        step = np.array([run["dnl_31_32_lsb"] for run in runs])
        print(f"{Path(folder).name}: runs = {len(runs)}")
        print(f"{Path(folder).name}: dnl_31_32_sigma_lsb = {np.std(step, ddof=1):.4f}")
        print(f"{Path(folder).name}: dnl_31_32_mean_lsb = {np.mean(step):.4f}")
        print(f"{Path(folder).name}: dnl_worst_lsb = {max(run['dnl_lsb'] for run in runs):.4f}")
        print(f"{Path(folder).name}: inl_worst_lsb = {max(run['inl_lsb'] for run in runs):.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true",
                        help="also sweep all 1024 codes loaded in slot 16 and compare")
    parser.add_argument("--load", type=float, default=static.LOAD_OHMS, metavar="OHMS",
                        help="load on each output, for a run at the output compliance")
    parser.add_argument("--summary", nargs="+", metavar="FOLDER",
                        help="summarise the runs of signoff sim output folders instead")
    arguments = parser.parse_args()
    static.LOAD_OHMS = arguments.load
    try:
        if arguments.summary:
            summary(arguments.summary)
        else:
            main(arguments.check)
    except (OSError, spice.SimulationError, ValueError, KeyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
