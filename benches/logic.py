"""Icarus benches of csdac_logic: the self-checking bench around the model and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/refresh_sequencer.sv", "rtl/thermometer_decoder.sv", "rtl/csdac_logic.sv"]
MODEL = "model/csdac_model.sv"
BENCHES = [
    ("logic_tb", RTL + [MODEL, "benches/logic_tb.sv"], "failures"),
    ("logic_reset_tb", RTL + ["benches/logic_reset_tb.sv"], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    values = []
    for line in text.splitlines():
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.rstrip())
        if match is None:
            raise BenchError(f"garbled line {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times")
    return values[0]


def simulate(top, sources, folder):
    folder = Path(folder).resolve()
    executable = folder / f"{top}.vvp"
    executable.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(executable), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not executable.exists():
        raise BenchError(f"iverilog failed on {top}: {compiled.stderr.strip()[:500]}")

    run = subprocess.run(["vvp", "-n", str(executable)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp ended {top} with status {run.returncode}: {run.stderr.strip()[:500]}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for top, sources, name in BENCHES:
        try:
            value = figure(simulate(top, sources, folder), name)
        except (BenchError, OSError) as error:
            print(f"logic: {top}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
