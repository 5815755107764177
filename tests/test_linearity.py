import numpy as np
import pytest

from benches import linearity
from csdac import measure, static

LSB = 1e-6
IDEAL_LINES = [(64 * LSB, 0.0)] * 15
NO_LEAK = [0.0] * 15
LEVELS = (0, 8, 15)


def ideal_table(levels=LEVELS):
    return np.tile(np.arange(64) * LSB, (len(levels), 1))


# composed code table

def test_ideal_elements_compose_to_the_codes():
    levels = measure.compose_levels(IDEAL_LINES, NO_LEAK, ideal_table(), LEVELS, 1.0, 50.0)
    np.testing.assert_allclose(levels, np.arange(1024) * LSB, rtol=0, atol=1e-15)


def test_output_slope_is_solved_with_the_load():
    lines = list(IDEAL_LINES)
    lines[0] = (64 * LSB, -2e-6)
    levels = measure.compose_levels(lines, NO_LEAK, ideal_table(), LEVELS, 1.0, 50.0)
    # code 64: I = 64u - 2e-6 * 50 * I
    assert levels[64] == pytest.approx(64 * LSB / (1 + 2e-6 * 50), rel=1e-12)
    assert levels[63] == pytest.approx(63 * LSB, rel=1e-12)


def test_leak_of_an_element_steered_away_counts():
    leaks = list(NO_LEAK)
    leaks[14] = 0.5 * LSB
    levels = measure.compose_levels(IDEAL_LINES, leaks, ideal_table(), LEVELS, 1.0, 0.0)
    assert levels[0] == pytest.approx(0.5 * LSB)
    assert levels[1023] == pytest.approx(1023 * LSB)


def test_binary_scale_and_level_interpolation():
    table = ideal_table()
    table[1] *= 1.02
    levels = measure.compose_levels(IDEAL_LINES, NO_LEAK, table, LEVELS, 2.0, 0.0)
    assert levels[63] == pytest.approx(2 * 63 * LSB)
    # level 4 lies half way between rows 0 and 8
    assert levels[4 * 64 + 10] == pytest.approx(4 * 64 * LSB + 2 * 10 * LSB * 1.01)


@pytest.mark.parametrize("call", [
    lambda: measure.compose_levels(IDEAL_LINES[:14], NO_LEAK, ideal_table(), LEVELS),
    lambda: measure.compose_levels(IDEAL_LINES, NO_LEAK[:14], ideal_table(), LEVELS),
    lambda: measure.compose_levels(IDEAL_LINES, NO_LEAK, ideal_table()[:, :63], LEVELS),
    lambda: measure.compose_levels(IDEAL_LINES, NO_LEAK, ideal_table(), (0, 8)),
    lambda: measure.compose_levels(IDEAL_LINES, NO_LEAK, ideal_table(), (0, 16, 15)),
    lambda: measure.compose_levels(IDEAL_LINES, NO_LEAK, ideal_table(), LEVELS, -1.0),
    lambda: measure.compose_levels([[np.nan, 0.0]] * 15, NO_LEAK, ideal_table(), LEVELS),
    lambda: measure.compose_levels("lines", NO_LEAK, ideal_table(), LEVELS),
    lambda: measure.compose_levels(IDEAL_LINES, None, ideal_table(), LEVELS),
])
def test_garbled_composition_input_fails(call):
    with pytest.raises(ValueError):
        call()


# dnl at one step

def test_dnl_at_step_is_signed():
    table = ideal_table()
    table[:, 32:] += 0.3 * LSB
    levels = measure.compose_levels(IDEAL_LINES, NO_LEAK, table, LEVELS, 1.0, 0.0)
    lsb = (levels[-1] - levels[0]) / 1023
    assert measure.dnl_at(levels, 32) == pytest.approx(1.3 * LSB / lsb - 1, abs=1e-9)
    assert measure.dnl_at(levels, 32) > 0.29
    table[:, 32:] -= 0.6 * LSB
    levels = measure.compose_levels(IDEAL_LINES, NO_LEAK, table, LEVELS, 1.0, 0.0)
    assert measure.dnl_at(levels, 32) == pytest.approx(-0.3, abs=2e-3)


@pytest.mark.parametrize("code", [0, 1024, 2.5, True, "32"])
def test_dnl_at_rejects_bad_steps(code):
    with pytest.raises((ValueError, TypeError)):
        measure.dnl_at(np.arange(1024.0), code)


def test_dnl_at_rejects_short_tables():
    with pytest.raises(ValueError):
        measure.dnl_at(np.arange(1000.0), 32)


# saturation margin

@pytest.mark.parametrize("vsd, vdss", [([0.30, 0.23], [0.13, 0.15]), ([0.23, 0.30], [0.15, 0.13])])
def test_least_margin_either_order(vsd, vdss):
    assert measure.saturation_margin(vsd, vdss) == pytest.approx(0.08)


def test_margin_in_triode_is_negative():
    assert measure.saturation_margin([0.235], [0.375]) == pytest.approx(-0.14)


@pytest.mark.parametrize("vsd, vdss", [(None, [0.1]), ([0.2, 0.3], [0.1]), ([], []),
                                       (["a"], [0.1]), ([np.nan], [0.1])])
def test_margin_rejects_bad_input(vsd, vdss):
    with pytest.raises(ValueError):
        measure.saturation_margin(vsd, vdss)


def test_splitter_margin_takes_every_branch_and_sweep():
    def sweep(low):
        values = {"pos15": np.array([1.0, 1.0])}
        for branch in static.BRANCHES:
            values[f"com_{branch}"] = np.array([0.8, 0.8])
            values[f"vdss_{branch}"] = np.array([0.1, 0.1])
        values["com_b3"] = np.array([0.8, low])
        return values
    assert linearity.splitter_margin(sweep(0.8), sweep(0.85)) == pytest.approx(0.05)
    assert linearity.splitter_margin(sweep(0.85), sweep(0.8)) == pytest.approx(0.05)


# trim search zero and element lines

def test_zero_crossing_of_a_curve():
    x = np.arange(1.9, 2.8001, 0.025)
    y = 3e-4 * (2.3612 - x) - 2e-4 * (x - 2.3612) ** 2
    assert measure.zero_crossing(x, y) == pytest.approx(2.3612, abs=1e-7)
    assert measure.zero_crossing(x, -y) == pytest.approx(2.3612, abs=1e-7)


@pytest.mark.parametrize("x, y", [([1.0, 2.0, 3.0], [1.0, 2.0, 3.0]), ([2.0, 1.0], [1.0, -1.0]),
                                  ([1.0, 2.0], [1.0]), (None, [1.0])])
def test_zero_crossing_fails_without_one(x, y):
    with pytest.raises(ValueError):
        measure.zero_crossing(x, y)


def test_line_fit_known_answer():
    offset, slope = measure.line_fit([0.1, 0.2], [250e-6 - 2e-10, 250e-6 - 4e-10])
    assert offset == pytest.approx(250e-6, rel=1e-9)
    assert slope == pytest.approx(-2e-9, rel=1e-6)


def test_line_fit_needs_two_voltages():
    with pytest.raises(ValueError):
        measure.line_fit([0.1, 0.1], [1.0, 2.0])


def test_thermometer_lines_pick_the_on_patterns():
    patterns = static.service_patterns()
    on = np.array([thermometer[3] for thermometer, _ in patterns], dtype=bool)
    outp = np.array([(64 * sum(t) + b) * 0.2 / 1023 for t, b in patterns])
    sweep = {"outp": outp, "p_t3": np.where(on, 250e-6 - 1e-9 * outp, 1e-12)}
    (offset, slope), leak = linearity.thermometer_lines(sweep, patterns, 3)
    assert offset == pytest.approx(250e-6) and slope == pytest.approx(-1e-9)
    assert leak == pytest.approx(1e-12)


def test_every_position_sees_both_states_at_two_voltages():
    for walk in (static.service_patterns(), static.precal_patterns()):
        for position in range(15):
            for state in (0, 1):
                outputs = {64 * sum(t) + b for t, b in walk if t[position] == state}
                assert len(outputs) >= 2


def test_binary_table_follows_the_gray_order():
    patterns = static.service_patterns()
    sweep = {f"p_{b}": np.zeros(len(patterns)) for b in static.BRANCHES}
    sweep["p_b0"] = np.array([64 * sum(t) + b for t, b in patterns], dtype=float)
    table = linearity.binary_table(sweep, patterns)
    assert table.shape == (3, 64) and np.all(np.isfinite(table))
    assert table[1, 5] == 8 * 64 + 5 and table[2, 63] == 15 * 64 + 63


def test_patterns_walk_one_driver_at_a_time():
    sweep = static.Sweep()
    sweep.add("a", static.code_pattern(0))
    sweep.add("b", static.code_pattern(1023))
    for before, after in zip(sweep.rows, sweep.rows[1:]):
        moved = [e for e in static.ELEMENTS
                 if (before[f"A_{e}"], before[f"AB_{e}"]) != (after[f"A_{e}"], after[f"AB_{e}"])]
        assert len(moved) == 1
        # a thermometer pair passes through both switches on, never both off
        assert not any(after[f"A_{e}"] == after[f"AB_{e}"] == 0.0 for e in static.ELEMENTS)
    assert sweep.labels == ["a"] + [None] * 35 + ["b"]
