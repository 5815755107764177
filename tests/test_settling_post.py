import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDDD = 1.2


def write_run(folder, tau=0.3e-9, boundary=8.75e-9, columns=4):
    time = np.arange(0.0, 24.5e-9, 10e-12)
    clock = np.where((time < 1e-9) | (((time - 3.5e-9) % 5e-9) < 2.5e-9) & (time >= 3.5e-9), VDDD, 0.0)
    output = np.where(time < 18.5e-9, -0.2, 0.2 - 0.4 * np.exp(-(time - 18.5e-9) / tau))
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
    # the settled level is the last point of the step's clock period, short of the full 0.4 V
    remainder = 0.4 * np.exp(-(23.39e-9 - 18.5e-9) / tau)
    tolerance = 0.5 * (0.4 - remainder) / 1023
    expected = tau * np.log(0.4 / (tolerance + remainder)) * 1e9
    assert figure(result.stdout, "settle_ns") == pytest.approx(expected, abs=0.02)
    assert figure(result.stdout, "step_mv") == pytest.approx((0.4 - remainder) * 1e3, abs=0.01)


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
