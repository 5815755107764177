import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from csdac import measure

ROOT = Path(__file__).resolve().parents[1]
IDEAL_THERMO = [64.0] * 15
IDEAL_BINARY = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]


def record(spurs, count=256, cycles=13, offset=0.0):
    n = np.arange(count)
    samples = offset + np.sin(2 * np.pi * cycles * n / count + 0.4)
    for bin_index, level_dbc in spurs:
        samples += 10 ** (level_dbc / 20) * np.cos(2 * np.pi * bin_index * n / count)
    return samples


def first_order_step(tau, t_step=2e-9, start=0.0, final=1.0, stop=30e-9, points=30001):
    t = np.linspace(0.0, stop, points)
    v = np.where(t < t_step, start, final + (start - final) * np.exp(-(t - t_step) / tau))
    return t, v


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "csdac.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# levels and linearity

def test_ideal_elements_give_the_codes():
    levels = measure.levels_from_elements(IDEAL_THERMO, IDEAL_BINARY)
    assert levels.shape == (1024,)
    np.testing.assert_allclose(levels, np.arange(1024), atol=1e-12)


def test_levels_use_thermo_positions_in_order():
    thermo = list(IDEAL_THERMO)
    thermo[0] = 70.0
    levels = measure.levels_from_elements(thermo, IDEAL_BINARY)
    assert levels[63] == 63.0
    assert levels[64] == 70.0
    assert levels[1023] == 1029.0


def test_known_dnl_at_major_carry():
    thermo = list(IDEAL_THERMO)
    thermo[7] += 0.3
    inl, dnl = measure.inl_dnl(measure.levels_from_elements(thermo, IDEAL_BINARY))
    lsb = 1023.3 / 1023

    assert dnl.shape == (1023,) and inl.shape == (1024,)
    assert dnl[511] == pytest.approx(1.3 / lsb - 1, abs=1e-9)
    assert int(np.argmax(np.abs(dnl))) == 511
    assert measure.max_abs(dnl) == pytest.approx(0.2996, abs=1e-3)
    assert inl[0] == 0.0 and inl[1023] == pytest.approx(0.0, abs=1e-9)
    assert measure.max_abs(inl) == pytest.approx(0.3 * 511 / 1023, abs=1e-3)


@pytest.mark.parametrize("early, late, worst", [(-0.45, 0.2, 0.45), (0.2, -0.45, 0.45),
                                                (0.45, -0.2, 0.45), (-0.2, 0.45, 0.45)])
def test_worst_dnl_first_or_last(early, late, worst):
    thermo = list(IDEAL_THERMO)
    thermo[0] += early
    thermo[14] += late
    inl, dnl = measure.inl_dnl(measure.levels_from_elements(thermo, IDEAL_BINARY))
    assert measure.max_abs(dnl) == pytest.approx(worst, abs=2e-3)


def test_falling_transfer_gives_the_same_figures():
    thermo = list(IDEAL_THERMO)
    thermo[3] -= 0.4
    levels = measure.levels_from_elements(thermo, IDEAL_BINARY)
    inl_up, dnl_up = measure.inl_dnl(levels)
    inl_down, dnl_down = measure.inl_dnl(5.0 - 2e-3 * levels)
    np.testing.assert_allclose(dnl_down, dnl_up, atol=1e-9)
    np.testing.assert_allclose(inl_down, inl_up, atol=1e-9)
    assert measure.max_abs(dnl_down) == pytest.approx(0.4, abs=2e-3)


# spectrum

def test_known_second_harmonic():
    assert measure.sfdr_dbc(record([(26, -62.0)]), 13) == pytest.approx(62.0, abs=0.01)


@pytest.mark.parametrize("spurs", [[(5, -62.0), (40, -70.0)], [(5, -70.0), (40, -62.0)],
                                   [(1, -62.0), (128, -66.0)], [(1, -66.0), (128, -62.0)]])
def test_largest_spur_below_or_above(spurs):
    assert measure.sfdr_dbc(record(spurs), 13) == pytest.approx(62.0, abs=0.01)


def test_dc_is_not_a_spur():
    assert measure.sfdr_dbc(record([(39, -65.0)], offset=3.0), 13) == pytest.approx(65.0, abs=0.01)


def test_wrong_fundamental_bin_is_obvious():
    assert measure.sfdr_dbc(record([(26, -62.0)]), 12) < 0.0


# record error

def quantised_sine(count=256, cycles=13):
    return np.clip(np.round(511.5 + 511.5 * np.sin(2 * np.pi * cycles * np.arange(count) / count)), 0, 1023)


def distorted(codes, harmonics, volt_per_lsb=-2.4e-3, offset=0.03, delay=0.3, cycles=13):
    """The codes through a gain, an offset and a fractional delay, with harmonics in LSB referred to the tone."""
    n = np.arange(codes.size)
    delayed = (1 - delay) * codes + delay * np.roll(codes, 1)
    phase = np.angle(np.sum(delayed * np.exp(-2j * np.pi * cycles * n / codes.size)))
    tone = 2 * np.pi * cycles * n / codes.size + phase
    error = np.zeros(codes.size)
    for order, amplitude, degrees in harmonics:
        error += amplitude * np.cos(order * tone + np.radians(degrees))
    return offset + volt_per_lsb * (delayed + error)


def level_dbc(amplitude):
    return 20 * np.log10(amplitude / 511.5)


def test_fitted_record_has_no_error():
    codes = quantised_sine()
    error = measure.record_error(codes, distorted(codes, []))
    assert np.abs(error).max() < 1e-9
    assert measure.error_spur(codes, distorted(codes, []), 13)[0] < -200


@pytest.mark.parametrize("order, amplitude, degrees", [(2, 0.08, 40.0), (3, 0.05, -120.0), (2, 0.2, 175.0)])
def test_known_harmonic_comes_back_in_level_and_phase(order, amplitude, degrees):
    codes = quantised_sine()
    samples = distorted(codes, [(order, amplitude, degrees)])
    component = measure.harmonic(codes, samples, 13, order)
    assert 20 * np.log10(abs(component) / amplitude) == pytest.approx(0.0, abs=0.5)
    assert np.degrees(np.angle(component * np.exp(-1j * np.radians(degrees)))) == pytest.approx(0.0, abs=5.0)
    spur, spur_bin = measure.error_spur(codes, samples, 13)
    assert spur_bin == order * 13
    assert spur == pytest.approx(level_dbc(amplitude), abs=0.5)


def test_flipped_harmonic_flips_its_component():
    codes = quantised_sine()
    up = measure.harmonic(codes, distorted(codes, [(2, 0.08, 30.0)]), 13, 2)
    down = measure.harmonic(codes, distorted(codes, [(2, -0.08, 30.0)]), 13, 2)
    assert abs(up + down) < 0.01 * abs(up)
    assert up.real > 0.06 and down.real < -0.06


def test_harmonic_stays_with_the_tone_when_the_record_is_delayed():
    codes = quantised_sine()
    samples = distorted(codes, [(3, 0.06, 70.0)])
    shifted = measure.harmonic(np.roll(codes, 5), np.roll(samples, 5), 13, 3)
    assert shifted == pytest.approx(measure.harmonic(codes, samples, 13, 3), abs=1e-9)


@pytest.mark.parametrize("first, second", [(-76.0, -80.0), (-80.0, -76.0)])
def test_largest_error_bin_below_or_above(first, second):
    codes = quantised_sine()
    samples = distorted(codes, [(2, 511.5 * 10 ** (first / 20), 0.0), (3, 511.5 * 10 ** (second / 20), 90.0)])
    spur, spur_bin = measure.error_spur(codes, samples, 13)
    assert spur == pytest.approx(-76.0, abs=0.5)
    assert spur_bin == (26 if first > second else 39)


def test_quantiser_leaves_no_error_spur():
    codes = quantised_sine()
    assert measure.sfdr_dbc(codes, 13) == pytest.approx(72.65, abs=0.01)
    assert measure.error_spur(codes, 2.0 * codes - 1024.0, 13)[0] < -200


def test_record_figures_read_the_boundary_sample_with_its_sign():
    codes = quantised_sine()
    for step in (0.2, -0.2):
        samples = distorted(codes, [])
        samples[238] += -2.4e-3 * step
        figures = measure.record_figures(codes, samples, 13, 238)
        assert figures["boundary_error_lsb"] == pytest.approx(step * (1 - 3 / 256), abs=0.01)
        assert abs(figures["error_h2_re_lsb"]) < 0.01
    assert set(figures) == {"error_spur_dbc", "error_spur_bin", "error_h2_re_lsb", "error_h2_im_lsb",
                            "error_h3_re_lsb", "error_h3_im_lsb", "boundary_error_lsb"}


@pytest.mark.parametrize("call", [
    lambda codes: measure.record_error(codes[:-1], distorted(codes, [])),
    lambda codes: measure.record_error(np.full(256, 5.0), distorted(codes, [])),
    lambda codes: measure.record_error(codes, np.full(256, 0.3)),
    lambda codes: measure.record_error(codes, np.where(np.arange(256) == 70, np.nan, distorted(codes, []))),
    lambda codes: measure.record_error(np.where(np.arange(256) % 2 == 0, 0.0, 1.0), distorted(codes, [])),
    lambda codes: measure.record_error(None, distorted(codes, [])),
    lambda codes: measure.record_error(codes, "samples"),
    lambda codes: measure.harmonic(codes, distorted(codes, []), 13, 1),
    lambda codes: measure.harmonic(codes, distorted(codes, []), 13, 2.5),
    lambda codes: measure.harmonic(codes, distorted(codes, []), 128, 2),
    lambda codes: measure.harmonic(quantised_sine(256, 64), distorted(quantised_sine(256, 64), [], cycles=64), 64, 2),
    lambda codes: measure.error_spur(codes, distorted(codes, []), 0),
    lambda codes: measure.error_spur(codes, distorted(codes, []), None),
    lambda codes: measure.record_figures(codes, distorted(codes, []), 13, 256),
    lambda codes: measure.record_figures(codes, distorted(codes, []), 13, -1),
    lambda codes: measure.record_figures(codes, distorted(codes, []), 13, 2.5),
])
def test_bad_record_raises(call):
    with pytest.raises(ValueError):
        call(quantised_sine())


# settling

def test_known_first_order_settling():
    tau = 0.4e-9
    t, v = first_order_step(tau)
    expected = tau * math.log(1000)
    assert measure.settle_time(t, v, 2e-9, 1e-3) == pytest.approx(expected, abs=3e-12)


def test_falling_step_settles_the_same():
    tau = 0.4e-9
    t, v = first_order_step(tau, start=0.25, final=0.05)
    expected = tau * math.log(0.2 / 2e-4)
    assert measure.settle_time(t, v, 2e-9, 2e-4, target=0.05) == pytest.approx(expected, abs=3e-12)


def test_last_excursion_counts():
    t, v = first_order_step(0.2e-9)
    v = v + np.where((t > 9e-9) & (t < 9.5e-9), 0.01, 0.0)
    assert measure.settle_time(t, v, 2e-9, 1e-3) == pytest.approx(7.5e-9, abs=2e-12)


def test_step_to_the_wrong_level_fails():
    t, v = first_order_step(0.4e-9, final=-1.0)
    assert measure.settle_time(t, v, 2e-9, 1e-3, target=1.0) == pytest.approx(28e-9)


def test_tolerance_in_the_wrong_unit_fails():
    t, v = first_order_step(0.4e-9, final=0.2)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, 2e-9, 0.5)


# code error

@pytest.mark.parametrize("first, second", [(0.4, -0.25), (-0.25, 0.4), (-0.4, 0.25)])
def test_known_code_error(first, second):
    codes = np.arange(0, 1024, 4)
    lsb = -3.906e-6
    values = 4e-3 + lsb * codes
    values[75] += first * lsb
    values[180] += second * lsb
    assert measure.code_error_lsb(codes, values) == pytest.approx(0.4, abs=5e-3)
    errors = measure.code_errors(codes, values)
    assert errors[75] == pytest.approx(first, abs=5e-3)


# bad input

@pytest.mark.parametrize("call", [
    lambda: measure.levels_from_elements(None, IDEAL_BINARY),
    lambda: measure.levels_from_elements(IDEAL_THERMO[:14], IDEAL_BINARY),
    lambda: measure.levels_from_elements(IDEAL_THERMO, IDEAL_BINARY + [64.0]),
    lambda: measure.levels_from_elements(IDEAL_THERMO[:-1] + [math.nan], IDEAL_BINARY),
    lambda: measure.levels_from_elements(IDEAL_THERMO, ["1", "2", "4", "8", "16", "x"]),
    lambda: measure.inl_dnl([]),
    lambda: measure.inl_dnl(np.arange(1023.0)),
    lambda: measure.inl_dnl(np.ones(1024)),
    lambda: measure.inl_dnl(np.arange(1024.0).reshape(2, 512)),
    lambda: measure.inl_dnl(np.where(np.arange(1024) == 9, np.inf, np.arange(1024.0))),
    lambda: measure.max_abs([]),
    lambda: measure.sfdr_dbc(np.zeros(256), 13),
    lambda: measure.sfdr_dbc(record([]), 128),
    lambda: measure.sfdr_dbc(record([]), 0),
    lambda: measure.sfdr_dbc(record([]), 12.5),
    lambda: measure.sfdr_dbc(record([]), None),
    lambda: measure.sfdr_dbc("samples", 13),
    lambda: measure.settle_time([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 1.0], 0.5, 0.1),
    lambda: measure.settle_time([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 0.1),
    lambda: measure.settle_time(*first_order_step(0.4e-9), 40e-9, 1e-3),
    lambda: measure.settle_time(*first_order_step(0.4e-9), 2e-9, -1e-3),
    lambda: measure.settle_time(*first_order_step(0.4e-9), 2e-9, math.nan),
    lambda: measure.code_error_lsb([1, 1, 1], [1.0, 2.0, 3.0]),
    lambda: measure.code_error_lsb([1, 2, 3], [2.0, 2.0, 2.0]),
    lambda: measure.code_error_lsb([1, 2, 3], [1.0, 2.0]),
    lambda: measure.code_error_lsb([1, 2], [1.0, 2.0]),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


# command line

def test_command_line_prints_figures(tmp_path):
    codes = np.arange(0, 1024, 2)
    values = 1e-3 * codes
    values[256] += 0.3e-3
    table = tmp_path / "codes.txt"
    table.write_text("code value\n" + "".join(f"{c} {v:.9e}\n" for c, v in zip(codes, values)))

    result = run_cli("code_error", str(table))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "code_error_lsb"
    assert float(value) == pytest.approx(0.3, abs=5e-3)


@pytest.mark.parametrize("content", ["", "0 1.0\n1 abc\n2 3.0\n", "0 1.0\n1 2.0 7\n", "0 nan\n1 2\n2 3\n"])
def test_command_line_rejects_bad_tables(tmp_path, content):
    table = tmp_path / "bad.txt"
    table.write_text(content)
    result = run_cli("code_error", str(table))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_line_rejects_missing_file(tmp_path):
    result = run_cli("sfdr", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
