"""The static DAC (no clock) for the trim search and the element currents."""

import numpy as np

from . import measure, spice

CELLS = 17
SPARE = 16
THERMOMETER = 15
BINARY = 6
ELEMENTS = [f"t{i}" for i in range(THERMOMETER)] + [f"b{i}" for i in range(BINARY)]
BRANCHES = [f"b{i}" for i in range(BINARY)] + ["dump"]
OUTPUT_LEVEL = 0.1
LOAD_OHMS = 50.0
TRIM_STEP = 0.025
BINARY_LEVELS = (0, 8, 15)

# one probed unit a splitter branch
SPLITTER_UNITS = {"b5": "xub5_0", "b4": "xub4_0", "b3": "xub3_0", "b2": "xub2_0",
                  "b1": "xub1_0", "b0": "xub0_0", "dump": "xudump_0"}


def hold_node(cell, top="xarray"):
    name = "xspare" if cell == SPARE else f"xcell{cell}"
    return f"{top}.{name}.hold"


def code_pattern(code):
    """Switch states of the elements for a DAC code: thermometer positions, then the binary code."""
    level, binary = divmod(code, 64)
    return tuple(1 if p < level else 0 for p in range(THERMOMETER)), binary


def gray(reverse=False):
    codes = [code ^ (code >> 1) for code in range(64)]
    return codes[::-1] if reverse else codes


def service_patterns(levels=BINARY_LEVELS):
    """The 64 binary codes at each thermometer level, in Gray order, and the walks between them.

    One driver moves from each pattern to the next. Every pattern is a code of its own, so
    the walks give each thermometer position in both switch states over the whole swing.
    """
    patterns, binary = [], 0
    for n, level in enumerate(levels):
        if patterns:
            start = sum(patterns[-1][0])
            patterns += [code_pattern(64 * m + binary) for m in range(start + 1, level)]
        codes = gray(reverse=n % 2 == 1)
        patterns += [code_pattern(64 * level + code) for code in codes]
        binary = codes[-1]
    return patterns


def precal_patterns():
    """A walk down the thermometer levels, with two binary codes at each end."""
    top = [code_pattern(64 * 15 + code) for code in (0, 63)]
    walk = [code_pattern(64 * m + 63) for m in range(14, -1, -1)]
    return top + walk + [code_pattern(0)]


def gate_nets(slot, closed=None):
    """The net that cell_control ties each cascode and hold-switch gate to in a slot state.

    The cell in refresh has its calibration cascode on and, below 16, its position served by
    the spare. Only the hold switch of the cell named by closed is closed.
    """
    nets = {}
    for k in range(CELLS):
        refresh = k == slot
        nets[f"CGC{k}"] = "VBC" if refresh else "VDDA"
        if k < SPARE:
            nets[f"CGO{k}"] = "VDDA" if refresh else "VBC"
            nets[f"CGS{k}"] = "VBC" if refresh else "VDDA"
        nets[f"HSW{k}"] = "0" if k == closed else "VDDA"
        nets[f"HSWB{k}"] = "VDDA" if k == closed else "0"
    return nets


def _core(nets, loop_hb="HBLOOP"):
    """Bias, loop and array, in the same order in every netlist, so mismatch draws agree."""
    cells = range(CELLS)
    array = (["VDDA", "0", "VBP"] + [nets[f"CGO{i}"] for i in range(16)]
             + [nets[f"CGS{i}"] for i in range(16)] + [nets[f"CGC{i}"] for i in cells]
             + [nets[f"HSW{i}"] for i in cells] + [nets[f"HSWB{i}"] for i in cells]
             + [f"POS{i}" for i in range(16)] + ["CALB", "HB", "cell_array"])
    return [
        "vdda VDDA 0 {vdd}",
        "vddd VDDD 0 {vddd}",
        "iref VDDA IREF dc 50u",
        "xbias VDDA VDDD 0 IREF VBP VBC VBS VBN VREFD IBOTA IBF bias",
        f"xloop VDDA 0 CALB {loop_hb} VBN VREFD IBOTA IBF refresh_loop",
        "xarray " + " ".join(array),
        # without a guess, the first point of a DC sweep sometimes settled with VBN near 0 and
        # VBC near VDDA, every cascode off
        ".nodeset v(VBC)={vdd - 2.35} v(VBN)=1.0",
    ]


def _outputs(forced):
    """Splitter, drivers and switch pairs, with an ammeter on each side of every pair.

    Forced, every element is steered to OUTP and both outputs sit at OUTPUT_LEVEL. Otherwise
    each side has its 50 ohm load and the driver inputs follow the sweep.
    """
    lines = ["xsplit VDDD POS15 VBS COMB5 COMB4 COMB3 COMB2 COMB1 COMB0 COMDUMP lsb_splitter"]
    for element in ELEMENTS:
        kind, index = element[0], int(element[1:])
        com = f"POS{index}" if kind == "t" else f"COMB{index}"
        units = 64 if kind == "t" else 2 ** index
        inputs = "VDDD 0" if forced else f"A_{element} AB_{element}"
        lines.append(f"xdrv_{element} VDDD 0 {inputs} GP_{element} GN_{element} lowcross_driver")
        lines.append(f"xsw_{element} VDDD {com} P_{element} N_{element} GP_{element} GN_{element} "
                     f"switch_pair units={units}")
    lines.append("xsw_dump VDDD COMDUMP P_dump N_dump VDDD 0 switch_pair units=1")
    for element in ELEMENTS + ["dump"]:
        lines.append(f"vp_{element} P_{element} OUTP dc 0")
        lines.append(f"vn_{element} N_{element} OUTN dc 0")
    if forced:
        lines += [f"voutp OUTP 0 dc {OUTPUT_LEVEL}", f"voutn OUTN 0 dc {OUTPUT_LEVEL}"]
    else:
        lines += [f"rloadp OUTP 0 {LOAD_OHMS:g}", f"rloadn OUTN 0 {LOAD_OHMS:g}"]
    return lines


class Sweep:
    """Rows of one DC sweep: driver inputs, hold bus and held hold nodes.

    Each row is one integer value of the swept INDEX node, and every stimulus is a table in it.
    Rows that move one driver at a time are put in between patterns, and a thermometer driver
    passes through both inputs high (both switches on), because otherwise Newton often failed
    from the last solution and fell back to gmin stepping at 1 to 2 s a row. Those rows are
    dropped from the results.
    """

    def __init__(self, drivers=True, inner=str):
        self.rows = []
        self.labels = []
        self.drivers = drivers
        self.inner = inner

    def add(self, label, pattern=None, bus=None, holds=None):
        thermometer, binary = pattern or code_pattern(0)
        row = {}
        if self.drivers:
            for e in ELEMENTS:
                bit = thermometer[int(e[1:])] if e[0] == "t" else (binary >> int(e[1:])) & 1
                row[f"A_{e}"], row[f"AB_{e}"] = float(bit), float(1 - bit)
        if bus is not None:
            row["HB"] = bus
        row.update({f"hold{k}": value for k, value in (holds or {}).items()})
        if self.rows and self.drivers:
            step = dict(self.rows[-1])
            changed = [e for e in ELEMENTS if row[f"A_{e}"] != step[f"A_{e}"]]
            for e in changed:
                if e[0] == "t":
                    step = dict(step, **{f"A_{e}": 1.0, f"AB_{e}": 1.0})
                    self._append(step)
                if e != changed[-1]:
                    step = dict(step, **{f"A_{e}": row[f"A_{e}"], f"AB_{e}": row[f"AB_{e}"]})
                    self._append(step)
        self.rows.append(row)
        self.labels.append(label)

    def _append(self, row):
        self.rows.append(row)
        self.labels.append(None)

    def sources(self):
        lines = ["vindex INDEX 0 dc 0"]
        for key in self.rows[0]:
            values = [row[key] for row in self.rows]
            if key.startswith("hold"):
                node, scale = self.inner(hold_node(int(key[4:]))), ""
            elif key == "HB":
                node, scale = "HB", ""
            else:
                node, scale = key, "v(VDDD) * "
            if len(set(values)) == 1:
                level = f"{{vddd * {values[0]:g}}}" if scale else f"{values[0]:.6f}"
                lines.append(f"v{key.lower()} {node} 0 dc {level}")
                continue
            table = ", ".join(f"{n}, {value:.6g}" for n, value in enumerate(values))
            lines.append(f"b{key.lower()} {node} 0 v = {scale}pwl(v(INDEX), {table})")
        return lines

    def read(self, path, names):
        _, data = spice.table(path, len(names))
        if data.shape[0] != len(self.rows):
            raise spice.SimulationError(f"{path} holds {data.shape[0]} rows, expected {len(self.rows)}")
        results = {}
        for label in dict.fromkeys(label for label in self.labels if label is not None):
            keep = [i for i, mark in enumerate(self.labels) if mark == label]
            results[label] = {name: data[keep, n] for n, name in enumerate(names)}
        return results


def _probes():
    """Output voltages, every ammeter, the splitter nodes and its probed units' vdss."""
    outputs = ELEMENTS + ["dump"]
    vectors = ["v(OUTP)", "v(OUTN)", "v(POS15)"]
    vectors += [f"i(vp_{e})" for e in outputs] + [f"i(vn_{e})" for e in outputs]
    vectors += ["v(COMDUMP)" if b == "dump" else f"v(COMB{b[1:]})" for b in BRANCHES]
    saved = [f"@n.xsplit.{unit}.nsg13_lv_pmos[vdss]" for unit in SPLITTER_UNITS.values()]
    names = ["outp", "outn", "pos15"] + [f"p_{e}" for e in outputs] + [f"n_{e}" for e in outputs]
    names += [f"com_{b}" for b in BRANCHES] + [f"vdss_{b}" for b in BRANCHES]
    return vectors + saved, names, saved


def _run(env, name, title, lines, script):
    # KLU solved the extracted array's DC sweeps 1.6 to 1.8 times faster, to within reltol
    deck = env.preamble(title) + "\n".join(lines + [".options klu", ".control", "set noaskquit"] + script
                                                   + [".endc", ".end"]) + "\n"
    spice.run(env.folder / name, name, deck)
    return env.folder / name


def slot_run(env, slot, holds, trim=True, sweeps=(), loaded=True):
    """One slot state, with every gate on the net that cell_control gives it in that slot.

    With trim, the hold switch of the cell in refresh is closed and the hold bus is swept with
    CALB held 1 V under it, where the loop's follower puts it; the zero of the current into
    CALB is the closed loop's balance point. Every other hold node is held at holds, which is
    what its charge does at DC. Each of sweeps, (label, patterns, holds or None), then steps
    the drivers through its patterns. Unloaded, the POS nodes are tied near their operating
    voltages and the current into each is read. Returns the trimmed hold, if any, and each
    sweep's probes.
    """
    free = slot if trim else None
    fixed = {k: holds[k] for k in range(CELLS) if k != free}
    sweep = Sweep(drivers=loaded, inner=env.inner)
    # downward, because from the low end one slot state settled on a wrong branch of the loop
    bus = np.arange(env.vdda - 0.5, env.vdda - 1.4 - 1e-9, -TRIM_STEP) if trim else [env.vdda - 0.95]
    for value in bus if trim else []:
        sweep.add("trim", bus=float(value), holds=fixed)
    for label, patterns, override in sweeps:
        chosen = {k: override[k] for k in fixed} if override else fixed
        for pattern in patterns:
            sweep.add(label, pattern, bus=float(bus[-1]), holds=chosen)

    lines = _core(gate_nets(slot, free)) + ["vcalb CALB HB dc -1.0"]
    if loaded:
        lines += _outputs(forced=False)
        vectors, names, saved = _probes()
    else:
        lines += ["vpos POS 0 dc 0.7", "vpos15 POS15 0 dc {vddd - 0.05}"]
        lines += [f"vtiepos{k} POS{k} POS dc 0" for k in range(15)]
        vectors = [f"i(vtiepos{k})" for k in range(15)] + ["i(vpos15)"]
        names, saved = [f"pos{k}" for k in range(16)], []
    lines += sweep.sources()

    vectors, names = ["v(HB)", "i(vcalb)"] + vectors, ["bus", "calb"] + names
    script = (["save all " + " ".join(saved)] if saved else [])
    script += [f"dc vindex 0 {len(sweep.rows) - 1} 1", "wrdata sweep.txt " + " ".join(vectors)]
    folder = _run(env, f"slot{slot}", f"csdac static, slot {slot}", lines, script)
    results = sweep.read(folder / "sweep.txt", names)
    if trim:
        try:
            results["hold"] = measure.zero_crossing(results["trim"]["bus"][::-1], results["trim"]["calb"][::-1])
        except ValueError as error:
            raise spice.SimulationError(f"trim search of cell {slot}: {error}") from error
    return results


def trim_slots(env):
    """Each cell's hold voltage from its own slot state, and the spare's current at each position.

    The spare is trimmed first, so that in every later slot state it serves the position of
    the cell in refresh at its own trimmed hold. The other hold nodes are held at a common
    guess, because they feed only the tied POS nodes.
    """
    holds = [env.vdda - 0.95] * CELLS
    holds[SPARE] = slot_run(env, SPARE, holds, loaded=False)["hold"]
    spare = []
    for slot in range(16):
        run = slot_run(env, slot, holds, loaded=False)
        holds[slot] = run["hold"]
        spare.append(float(np.mean(run["trim"][f"pos{slot}"])))
    return holds, spare


def trim_search(env):
    """Hold voltage of each cell at which its current equals the reference sink's."""
    holds, _ = trim_slots(env)
    return holds, [h - 1.0 for h in holds]


def forced_run(env, holds, window=1e-6):
    """Every element steered to OUTP with both outputs forced, slot 16, hold nodes floating.

    The currents are read early in the run and at the ends of two windows; their change
    over the second window is the droop.
    """
    lines = _core(gate_nets(SPARE)) + ["vhb HB 0 dc {vdd - 0.95}", "vcalb CALB HB dc -1.0"]
    lines += _outputs(forced=True)
    lines += [f".ic v({env.inner(hold_node(k))})={holds[k]:.6f}" for k in range(CELLS)]
    times = {"early": 49e-9, "first": window, "second": 2 * window}
    script = [f"tran {window / 10:.3e} {2 * window:.4e}"]
    for label, at in times.items():
        for element in ELEMENTS:
            script.append(f"meas tran {label}_{element} find i(vp_{element}) at={at:.4e}")
    # meas prints seven digits, too few for the droop, so the change is printed from the deck
    for element in ELEMENTS:
        script += [f"let change_{element} = second_{element} - first_{element}", f"print change_{element}"]
    for node in ["POS0"] + [f"COMB{i}" for i in range(BINARY)] + ["COMDUMP"]:
        script.append(f"meas tran com_{node.lower()} find v({node}) at={times['early']:.4e}")
    deck = env.preamble("csdac forced outputs") + "\n".join(
        lines + [".options klu", ".control", "set noaskquit"] + script + [".endc", ".end"]) + "\n"
    text = spice.run(env.folder / "forced", "forced", deck)
    currents = {}
    for label in times:
        found = spice.values(text, f"{label}_")
        currents[label] = [found[element] for element in ELEMENTS]
    change = spice.values(text, "change_")
    currents["second"] = [first + change[element] for first, element in zip(currents["first"], ELEMENTS)]
    return currents, spice.values(text, "com_")
