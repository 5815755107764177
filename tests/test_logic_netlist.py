"""csdac_logic as XSPICE primitives against the RTL in Icarus, from reset and restarted in a slot."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.dynamic import PRE_CLOCKS, sequencer_count
from csdac import logic_netlist

ROOT = Path(__file__).resolve().parent.parent
JSON = ROOT / "build/rtl/csdac_logic.json"
SOURCES = [ROOT / "rtl" / name for name in ("refresh_sequencer.sv", "thermometer_decoder.sv", "csdac_logic.sv")]
VDDD = 1.2
OUTPUTS = ([f"t{i}" for i in range(14, -1, -1)] + [f"b{i}" for i in range(5, -1, -1)]
           + [f"sel{i}" for i in range(16, -1, -1)] + [f"hold{i}" for i in range(16, -1, -1)])
WHOLE = 360
SEGMENT = 100


def code(clock):
    return (clock * 37 + 5) % 1024


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """Outputs of the RTL run from reset, one row of 55 bits a clock."""
    folder = tmp_path_factory.mktemp("icarus")
    image = folder / "logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"logic_tb.CLOCKS={WHOLE}", "-s", "logic_tb", "-o", str(image)]
                   + [str(path) for path in SOURCES + [ROOT / "tests/logic_tb.sv"]], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60)
    rows = re.findall(r"^sample (\d+) ([01]+) ([01]+) ([01]+) ([01]+)$", result.stdout, re.MULTILINE)
    assert len(rows) == WHOLE, result.stdout[-500:]
    return np.array([[int(bit) for bit in "".join(row[1:])] for row in rows])


def xspice(folder, state, delta, clocks, reset):
    """Outputs of the XSPICE netlist under the same clock, with the data of clock n + delta at clock n."""
    folder.mkdir(parents=True, exist_ok=True)
    gates = folder / "gates.sp"
    logic_netlist.write(JSON, gates, state)
    stop = 21e-9 + 5e-9 * clocks
    # a restarted netlist gets the record segment's clock, held high until PRE_CLOCKS clocks before clock 0
    fall = 3.5e-9 if reset else 21e-9 - (PRE_CLOCKS + 0.5) * 5e-9
    lines = [
        "csdac logic netlist against the rtl",
        f"vclk clk 0 pulse({VDDD} 0 {fall:.4e} 10p 10p 2.49n 5n)",
        f"vrst rst 0 pwl(0 0 11.1n 0 11.11n {VDDD})" if reset else f"vrst rst 0 dc {VDDD}",
    ]
    for bit in range(10):
        points, level = ["0 0"], 0.0
        for n in range(clocks):
            new = VDDD if (code(n + delta) >> bit) & 1 else 0.0
            if new != level:
                at = 21.5e-9 + 5e-9 * n
                points += [f"{at:.4e} {level}", f"{at + 10e-12:.4e} {new}"]
                level = new
        lines.append(f"vd{bit} d{bit} 0 pwl({' '.join(points)} {stop:.4e} {level})")
    inputs = ["clk", "rst"] + [f"d{bit}" for bit in range(9, -1, -1)]
    bits = ["clkl_bit", "rst_n_bit"] + [f"d{bit}_bit" for bit in range(9, -1, -1)]
    lines.append(f"ain [{' '.join(inputs)}] [{' '.join(bits)}] bridge_in")
    lines.append(f".model bridge_in adc_bridge in_low={VDDD / 2} in_high={VDDD / 2} "
                 "rise_delay=10p fall_delay=10p")
    lines.append(f".include {gates}")
    lines.append(f"aout [{' '.join(name + '_bit' for name in OUTPUTS)}] [{' '.join('o' + name for name in OUTPUTS)}] "
                 "bridge_out")
    lines.append(f".model bridge_out dac_bridge out_low=0 out_high={VDDD} out_undef={VDDD / 2} "
                 "t_rise=100p t_fall=100p")
    lines += [".control", f"tran 50p {stop:.4e}",
              "wrdata outputs.txt " + " ".join(f"v(o{name})" for name in OUTPUTS), "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    data = np.loadtxt(folder / "outputs.txt", ndmin=2)
    assert data.shape[1] == 2 * len(OUTPUTS)
    time, values = data[:, 0], data[:, 1::2]
    samples = 22.25e-9 + 5e-9 * np.arange(clocks)
    levels = np.array([np.interp(samples, time, values[:, column]) for column in range(len(OUTPUTS))]).T
    assert np.all((levels < 0.1 * VDDD) | (levels > 0.9 * VDDD)), "an output sits between the levels"
    return (levels > VDDD / 2).astype(int)


def test_netlist_from_reset_matches_rtl(reference, tmp_path):
    outputs = xspice(tmp_path, logic_netlist.reset_state(), 0, WHOLE, reset=True)
    assert np.array_equal(outputs, reference)


@pytest.mark.parametrize("delta", [12, 44, 236, 252])
def test_restarted_netlist_matches_rtl(reference, tmp_path, delta):
    # 236 and 252 cross the hold opening at clock 240 and the slot boundary at 256
    outputs = xspice(tmp_path, logic_netlist.restart_state(0, sequencer_count(delta)), delta, SEGMENT, reset=False)
    assert np.array_equal(outputs[2:], reference[delta + 2:delta + SEGMENT])


@pytest.mark.parametrize("offset", [-1, 1])
def test_wrong_start_is_seen(reference, tmp_path, offset):
    state = logic_netlist.restart_state(0, sequencer_count(252) + offset)
    outputs = xspice(tmp_path, state, 252, SEGMENT, reset=False)
    assert not np.array_equal(outputs[2:], reference[254:252 + SEGMENT])


def test_unknown_clock_is_refused():
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.restart_state(17, 0)
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.restart_state(0, 256)


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.load(tmp_path / "absent.json")
    other = tmp_path / "other.json"
    other.write_text('{"modules": {"nokit_top": {}}}')
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.load(other)


def test_unmapped_cell_fails():
    module = logic_netlist.load(JSON)
    broken = dict(module, cells=dict(module["cells"], extra={"type": "$_MUX_", "connections": {}}))
    with pytest.raises(logic_netlist.NetlistError):
        logic_netlist.netlist(broken, logic_netlist.reset_state())
