import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parents[1]


def write_bench(folder, body):
    source = folder / "top.sv"
    source.write_text(f"module top;\n    initial begin\n{body}\n    end\nendmodule\n")
    return source


# parsing

def test_printed_line_gives_its_figure():
    text = "FAIL 3750: IOUT -1021.000000, expected -1023.000000 for code 0\nchecks = 90\nfailures = 7\n"
    assert logic.figure(text, "failures") == 7
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("line", ["failures = seven", "failures = 7 8", "failures: 7", "failures = -1",
                                  "failures =7", "failures = 1e3"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.figure(f"checks = 12\n{line}\n", "failures")


@pytest.mark.parametrize("text", ["", "checks = 12\n", "unknown_outputs = 0\n", "failures = 0\nfailures = 0\n"])
def test_missing_or_repeated_line_fails(text):
    with pytest.raises(logic.BenchError, match="printed"):
        logic.figure(text, "failures")


# simulation

def test_simulated_bench_gives_its_printed_figure(tmp_path):
    source = write_bench(tmp_path, '        $display("FAIL one");\n        $display("unknown_outputs = 4");')
    output = logic.simulate("top", [source], tmp_path)
    assert logic.figure(output, "unknown_outputs") == 4
    assert "unknown_outputs = 4" in (tmp_path / "top.log").read_text()


def test_compile_error_fails(tmp_path):
    source = write_bench(tmp_path, '        $display("failures = 0")')
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate("top", [source], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate("top", [tmp_path / "absent.sv"], tmp_path)


def test_fatal_stop_fails(tmp_path):
    source = write_bench(tmp_path, '        $fatal(1, "stopped");\n        $display("failures = 0");')
    with pytest.raises(logic.BenchError, match="status 1"):
        logic.simulate("top", [source], tmp_path)


def test_bench_without_its_sources_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "logic_tb: iverilog failed" in result.stderr
    assert "logic_reset_tb: iverilog failed" in result.stderr
