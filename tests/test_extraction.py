"""The reduced netlist of the drawn array against Magic's extraction, the schematic and the drawn diffusion."""

import importlib.util
import os
import re
from collections import defaultdict
from pathlib import Path

import pytest

from csdac import spice

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "build/layout/magic/cell_array.spice"
REDUCED = ROOT / "build/layout/cell_array.spice"
SCHEMATIC = ROOT / "circuits/cell_array.sp"

loader = importlib.util.spec_from_file_location("reduce_extraction", ROOT / "layout/reduce_extraction.py")
reduction = importlib.util.module_from_spec(loader)
loader.loader.exec_module(reduction)


def netlist(path):
    assert path.is_file(), f"{path} is missing: run make build"
    return reduction.read_netlist(path)[1]


def junctions(elements):
    """Junction area (um2) and perimeter (um) on each net, each finger counted m times."""
    area, perimeter = defaultdict(float), defaultdict(float)
    for element in elements:
        if element.mos:
            count = reduction.number(element.values.get("m", "1"))
            drain, _, source, _ = element.nodes
            for net, side in ((drain, "d"), (source, "s")):
                area[net] += count * reduction.number(element.values[f"a{side}"]) * 1e12
                perimeter[net] += count * reduction.number(element.values[f"p{side}"]) * 1e6
    return area, perimeter


def test_devices_match_schematic():
    magic, reduced = netlist(MAGIC), netlist(REDUCED)
    wanted = reduction.read_schematic(SCHEMATIC, "cell_array")
    tied = [element for element in magic if element.mos and len(set(element.nodes)) == 1]
    fingers = [element for element in magic if element.mos and len(set(element.nodes)) > 1]
    devices = [element for element in reduced if element.model]

    assert tied and len(devices) == len(wanted)
    assert sorted(element.name.lower() for element in devices) == sorted("x" + device.path.lower() for device in wanted)
    assert sum(reduction.number(element.values.get("m", "1")) for element in devices if element.mos) == len(fingers)
    assert not [element for element in devices if element.mos and len(set(element.nodes)) == 1]


def test_every_capacitor_kept():
    magic = sorted(element.line for element in netlist(MAGIC) if element.name[0] in "Cc")
    reduced = sorted(element.line for element in netlist(REDUCED) if element.name[0] in "Cc")
    total = sum(reduction.number(line.split()[3]) for line in magic)
    assert total > 1e-12
    assert reduced == magic
    assert sum(reduction.number(line.split()[3]) for line in reduced) == pytest.approx(total, rel=1e-12)


def test_hold_junctions_are_drawn_diffusion():
    area, perimeter = junctions(netlist(REDUCED))
    holds = [net for net in area if net.endswith("_hold")]
    assert len(holds) == 17
    for net in holds:
        assert area[net] == pytest.approx(4.08, abs=0.005), net
        assert perimeter[net] == pytest.approx(26.04, abs=0.05), net


def test_merged_fingers_carry_per_finger_area():
    # one cell's s: the drain strips of both main halves (3.4 + 2 x 3.8 um2 each) and the two
    # source strips (3.8 um2 each) of each of its two cascodes
    area, perimeter = junctions(netlist(REDUCED))
    assert area["xcell3_s"] == pytest.approx(2 * 11.0 + 2 * 7.6, abs=0.005)
    assert perimeter["xcell3_s"] == pytest.approx(2 * 62.2 + 2 * 41.52, abs=0.05)
    magic_area, _ = junctions(netlist(MAGIC))
    assert magic_area["xcell3_s"] == pytest.approx(area["xcell3_s"], abs=0.005)


def capacitance_deck(path, title):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    ports = next(line for line in path.read_text().splitlines() if line.lower().startswith(".subckt")).split()[2:]
    levels = {"VDDA": 3.3, "VSS": 0.0, "VBP": 2.1, "HB": 2.4, "HSW3": 3.3}
    for port in ports:
        levels.setdefault(port, 1.6 if port[:3] in ("CGO", "CGS", "CGC") else 0.0 if port.startswith("HSW") else 1.0)
    probes = {"s": ("xarray.xcell3_s", 2.6), "pos": ("POS3", 1.0), "hold": ("xarray.xcell3_hold", 2.4),
              "calb": ("CALB", 1.4)}
    lines = [f"* {title}", f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".include {path}", "xarray " + " ".join(ports) + " cell_array"]
    lines += [f"v{port} {port} 0 {level}" for port, level in levels.items() if port not in ("POS3", "CALB")]
    lines += [f"vp{name} {node} 0 {level} ac 0" for name, (node, level) in probes.items()]
    lines += [".options method=gear reltol=1e-4", ".control"]
    for name in probes:
        lines += [f"alter vp{name} acmag=1", "ac lin 1 1meg 1meg",
                  f"let c_{name} = -imag(i(vp{name})) / (2 * pi * 1meg)", f"print c_{name}", f"alter vp{name} acmag=0"]
    return "\n".join(lines + [".endc", ".end", ""])


def test_node_capacitance_equals_magic(tmp_path):
    for path in (MAGIC, REDUCED):
        assert path.is_file(), f"{path} is missing: run make build"
    logs = spice.run_parallel([(tmp_path / name, name, capacitance_deck(path, f"node capacitance of {name}"))
                               for name, path in (("magic", MAGIC), ("reduced", REDUCED))])
    found = []
    for log in logs:
        values = dict(re.findall(r"^c_(\w+) = (\S+)", log, re.MULTILINE))
        assert sorted(values) == ["calb", "hold", "pos", "s"], log[-2000:]
        found.append([float(values[name]) for name in ("s", "pos", "hold", "calb")])
    magic, reduced = found
    # s, POS3, hold and CALB: tens of fF, a few pF with the hold capacitor, and 17 cascode drains
    assert 50e-15 < magic[0] < 1e-12 and 10e-15 < magic[1] < 1e-12
    assert 1e-12 < magic[2] < 5e-12 and 100e-15 < magic[3] < 1e-12
    for own, theirs in zip(reduced, magic):
        assert own == pytest.approx(theirs, rel=0.02)


MINI_SCHEMATIC = """.subckt top A B G VDD
xpair A G B VDD sg13_hv_pmos w=1u l=1u m=2
xhalf A G A VDD sg13_hv_pmos w=2u l=1u
.ends top
"""
MINI_MAGIC = """* top, extracted by Magic
.subckt top A B G VDD
X0 A G B VDD sg13_hv_pmos ad=0.5p pd=3u as=9p ps=40u w=1u l=1u
X1 B G A VDD sg13_hv_pmos ad=0.2p pd=2u as=0.5p ps=3u w=1u l=1u
X2 VDD VDD VDD VDD sg13_hv_pmos ad=0.1p pd=1u as=0 ps=0 w=1u l=1u
X3 A G A VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u
C0 A B 1f
.ends top
"""


def drawn_pair():
    """Two fingers sharing drain strip B, and a one-finger device with both strips on A."""
    return [
        {"cell": "pair", "model": "sg13_hv_pmos", "w": 1000, "l": 1000, "fingers": 2, "gate": "G",
         "strips": [("A", 0.34, 2.68), ("B", 0.38, 2.76), ("A", 0.34, 2.68)]},
        {"cell": "half", "model": "sg13_hv_pmos", "w": 2000, "l": 1000, "fingers": 1, "gate": "G",
         "strips": [("A", 0.68, 4.68), ("A", 0.70, 4.70)]},
        {"cell": "dummy", "model": "sg13_hv_pmos", "w": 1000, "l": 1000, "fingers": 1, "gate": "VDD",
         "strips": [("VDD", 0.34, 2.68), ("VDD", 0.34, 2.68)]},
    ]


def test_reduction_of_written_netlist(tmp_path):
    (tmp_path / "top.sp").write_text(MINI_SCHEMATIC)
    (tmp_path / "magic.spice").write_text(MINI_MAGIC)
    _, _, lines, summary = reduction.reduce(tmp_path / "magic.spice", drawn_pair(), tmp_path / "top.sp")
    pair = next(line for line in lines if line.startswith("Xxpair"))
    half = next(line for line in lines if line.startswith("Xxhalf"))
    assert summary == {"magic": 4, "dropped": 1, "devices": 2}
    assert pair.split()[1:6] == ["A", "G", "B", "VDD", "sg13_hv_pmos"]
    # drawn A is 0.68 um2 over two fingers, B 0.38, whatever Magic gave each finger
    assert "m=2" in pair and "ad=0.34p pd=2.68u" in pair and "as=0.19p ps=1.38u" in pair
    assert "ad=0.69p pd=4.69u as=0.69p ps=4.69u" in half
    assert "C0 A B 1f" in lines


def test_instances_apart_in_schematic_are_not_merged(tmp_path):
    (tmp_path / "top.sp").write_text(MINI_SCHEMATIC.replace(
        "xpair A G B VDD sg13_hv_pmos w=1u l=1u m=2",
        "xleft A G B VDD sg13_hv_pmos w=1u l=1u\nxright B G A VDD sg13_hv_pmos w=1u l=1u"))
    (tmp_path / "magic.spice").write_text(MINI_MAGIC)
    with pytest.raises(ValueError, match="apart in the schematic"):
        reduction.reduce(tmp_path / "magic.spice", drawn_pair(), tmp_path / "top.sp")


def test_finger_count_must_match(tmp_path):
    (tmp_path / "top.sp").write_text(MINI_SCHEMATIC)
    (tmp_path / "magic.spice").write_text(MINI_MAGIC.replace("X1 B G A", "X1 B G VDD"))
    with pytest.raises(ValueError):
        reduction.reduce(tmp_path / "magic.spice", drawn_pair(), tmp_path / "top.sp")


def test_missing_input_fails(tmp_path):
    (tmp_path / "top.sp").write_text(MINI_SCHEMATIC)
    with pytest.raises(FileNotFoundError):
        reduction.reduce(tmp_path / "absent.spice", drawn_pair(), tmp_path / "top.sp")
