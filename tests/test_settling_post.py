import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDDD = 1.2


def write_run(folder, tau=0.3e-9, boundary=8.75e-9, columns=4, tail=0.0, tail_tau=8e-9, stop=64.5e-9):
    time = np.arange(0.0, stop, 10e-12)
    clock = np.where((time < 1e-9) | (((time - 3.5e-9) % 5e-9) < 2.5e-9) & (time >= 3.5e-9), VDDD, 0.0)
    after = np.maximum(time - 18.5e-9, 0.0)
    step = 0.2 - 0.4 * np.exp(-after / tau) - tail * np.exp(-after / tail_tau)
    output = np.where(time < 18.5e-9, -0.2, step)
    slot0 = np.where(time >= boundary, VDDD, 0.0)
    slot16 = VDDD - slot0
    values = [output, clock, slot0, slot16][:columns]
    data = np.column_stack([c for value in values for c in (time, value)])
    np.savetxt(folder / "settling.txt", data)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "benches/settling_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("tau", [0.3e-9, 0.6e-9])
def test_first_order_step_settles_at_its_known_time(tmp_path, tau):
    write_run(tmp_path, tau=tau)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # the final level is read nine periods after the step, where the exponential has gone
    tolerance = 0.5 * 0.4 / 1023
    expected = tau * np.log(0.4 / tolerance) * 1e9
    assert figure(result.stdout, "settle_ns") == pytest.approx(expected, abs=0.02)
    assert figure(result.stdout, "step_mv") == pytest.approx(400.0, abs=0.01)
    remainder = 0.4 * np.exp(-4.9e-9 / tau) * 1023 / 0.4
    assert figure(result.stdout, "tail_lsb") == pytest.approx(remainder, rel=0.01, abs=1e-4)


def test_tail_longer_than_a_period_counts_until_the_period_that_is_within_the_band(tmp_path):
    # 2 LSB decaying with 8 ns is 0.5 LSB after 11.1 ns, so the first in-band read is the third
    lsb = 0.4 / 1023
    write_run(tmp_path, tail=2 * lsb)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_ns") == pytest.approx(3 * 5.0 - 0.1, abs=0.02)
    assert figure(result.stdout, "tail_lsb") == pytest.approx(2 * np.exp(-4.9 / 8.0), rel=0.01)


def test_run_shorter_than_the_held_periods_fails(tmp_path):
    write_run(tmp_path, stop=40e-9)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "held" in result.stderr


def test_step_outside_slot_0_fails(tmp_path):
    write_run(tmp_path, boundary=30e-9)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "slot 0" in result.stderr


def test_missing_run_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path, columns=2)
    result = run_post(tmp_path)
    assert result.returncode == 1
