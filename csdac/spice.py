"""Running ngspice from the command benches, inside the sign-off tool's run folder."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


class Environment:
    """The corner, folder and netlists that the sign-off tool hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run by the sign-off tool, missing " + ", ".join(missing))
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdda = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.array_extracted = "xcell0_hold" in self.netlist.read_text()
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)

    def inner(self, path):
        """A net inside cell_array, given by its schematic path (xdac.xarray.xcell3.hold), as simulated.

        The extracted array is flat, and its labelled nets keep the schematic's instance and net
        names joined by an underscore (xcell3_hold).
        """
        if not self.array_extracted:
            return path
        top, instance, net = path.rsplit(".", 2)
        return f"{top}.{instance}_{net}"

    def preamble(self, title, groups=()):
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'circuits' / name}" for name in groups]
        return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, deck):
    """Runs one deck in batch mode and returns its log; a failed or incomplete run raises."""
    return run_parallel([(folder, name, deck)])[0]


def run_parallel(jobs):
    """Runs (folder, name, deck) jobs side by side, one ngspice process each, and returns their logs."""
    processes = []
    for folder, name, deck in jobs:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        (folder / f"{name}.sp").write_text(deck)
        command = ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"]
        processes.append(subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    logs, failures = [], []
    for (folder, name, _), process in zip(jobs, processes):
        output, _ = process.communicate()
        log = Path(folder) / f"{name}.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        text += output
        fatal = re.search(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*run simulation.*not)",
                          text, re.MULTILINE)
        if process.returncode != 0 or fatal:
            reason = fatal.group(0) if fatal else f"exit {process.returncode}"
            failures.append(f"{name}: {reason} (see {log})")
        logs.append(text)
    if failures:
        raise SimulationError("; ".join(failures))
    return logs


def values(text, prefix):
    """Reads the 'prefix_name = number' lines that a deck echoes."""
    found = {}
    for match in re.finditer(rf"^{prefix}(\S*)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise SimulationError(f"unreadable value in line {match.group(0)!r}") from error
    if not found:
        raise SimulationError(f"the run printed no {prefix} values")
    return found


def table(path, columns):
    """Reads a wrdata file: pairs of x and y columns, of which the first x is kept."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds {data.shape} values, expected {2 * columns} columns")
    return data[:, 0], data[:, 1::2]
