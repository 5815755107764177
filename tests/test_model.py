import subprocess

import numpy as np
import pytest

from benches import dynamic, model
from csdac import measure, spice

LATENCY = 2
BOUNDARY = 256
VOLT_PER_LSB = 50 * 250e-6 / 64


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.compile_model(path)
    return path


def run(folder, codes, parameters=None):
    return model.run_model(folder, "test", codes, dict(parameters or {}))


def ideal(codes):
    return 2.0 * np.asarray(codes) - 1024.0


def error(folder, codes, parameters):
    return run(folder, codes, parameters)[LATENCY:LATENCY + len(codes)] - ideal(codes)


def held_error(folder, code, clocks, parameters):
    """Error of every output sample of a held code, indexed by the clock edge that made it."""
    codes = [code] * clocks
    return run(folder, codes, parameters)[:clocks] - ideal(codes)


def loaded(current, weighted):
    return current / (1 + VOLT_PER_LSB * weighted)


# ideal model

def test_ideal_parameters_give_every_code_after_two_clocks(folder):
    codes = list(range(1024))
    output = run(folder, codes)
    assert np.array_equal(output[LATENCY:LATENCY + 1024], ideal(codes))


# switching charge

def test_thermometer_switching_charge_on_both_taps_and_both_edges(folder):
    codes = [0] * 8 + [3 * 64] * 8 + [0] * 8
    parameters = {("toggle_up", 0, 0): 0.5, ("toggle_up", 0, 1): 0.1,
                  ("toggle_down", 0, 0): -0.2, ("toggle_down", 0, 1): 0.07}
    found = error(folder, codes, parameters)
    assert found[8] == pytest.approx(1.5)
    assert found[9] == pytest.approx(0.3)
    assert found[16] == pytest.approx(-0.6)
    assert found[17] == pytest.approx(0.21)
    assert np.abs(np.delete(found, [8, 9, 16, 17])).max() < 1e-9


def test_toggle_slope_scales_with_the_output_before_the_toggle(folder):
    # code 0 leaves -1024 LSB, -0.2 V, before the rise; code 192 leaves -640 LSB, -0.125 V, before the fall
    codes = [0] * 8 + [3 * 64] * 8 + [0] * 8
    parameters = {("toggle_slope", 0, 0): 0.5, ("toggle_slope", 0, 1): -0.1}
    found = error(folder, codes, parameters)
    assert found[8] == pytest.approx(3 * 0.5 * -0.2)
    assert found[9] == pytest.approx(3 * -0.1 * -0.2)
    assert found[16] == pytest.approx(3 * 0.5 * -0.125)
    assert found[17] == pytest.approx(3 * -0.1 * -0.125)
    assert np.abs(np.delete(found, [8, 9, 16, 17])).max() < 1e-9


def test_binary_toggle_slope_acts_on_its_own_bit(folder):
    parameters = {("toggle_slope", bit + 1, 0): 0.1 * (bit + 1) for bit in range(6)}
    found = error(folder, [512] * 4 + [512 + 16] * 4, parameters)
    # code 512 leaves 0 LSB before the rise of bit 4
    assert np.abs(found).max() < 1e-9
    found = error(folder, [0] * 4 + [16] * 4, parameters)
    assert found[4] == pytest.approx(0.5 * -0.2)


BINARY_CHARGES = {bit: {"up": (0.11 * (bit + 1), 0.013 * (bit + 1)), "down": (-0.07 * (bit + 1), -0.029 * (bit + 1))}
                  for bit in range(6)}


@pytest.mark.parametrize("bit", range(6))
def test_binary_switching_charge_on_both_taps_and_both_edges_of_its_own_bit(folder, bit):
    parameters = {}
    for other, charges in BINARY_CHARGES.items():
        for direction, taps in charges.items():
            for tap, value in enumerate(taps):
                parameters[(f"toggle_{direction}", other + 1, tap)] = value
    codes = [0] * 4 + [1 << bit] * 4 + [0] * 4
    found = error(folder, codes, parameters)
    up, down = BINARY_CHARGES[bit]["up"], BINARY_CHARGES[bit]["down"]
    assert found[4] == pytest.approx(up[0])
    assert found[5] == pytest.approx(up[1])
    assert found[8] == pytest.approx(down[0])
    assert found[9] == pytest.approx(down[1])
    assert np.abs(np.delete(found, [4, 5, 8, 9])).max() < 1e-9


# slot boundaries

@pytest.mark.parametrize("code, sign", [(1023, 1.0), (64 * 2 + 5, 1.0), (5, -1.0)])
def test_position_handover_lands_on_the_side_of_each_moved_position(folder, code, sign):
    # slot 0 to 1 moves positions 0 and 1
    found = held_error(folder, code, BOUNDARY + 8, {("handover", 1, 0): 0.25, ("handover", 1, 1): 0.05})
    assert found[BOUNDARY] == pytest.approx(2 * 0.25 * sign)
    assert found[BOUNDARY + 1] == pytest.approx(2 * 0.05 * sign)
    assert np.abs(np.delete(found[LATENCY:], [BOUNDARY - LATENCY, BOUNDARY + 1 - LATENCY])).max() < 1e-9


def test_position_handover_on_opposite_sides_cancels(folder):
    # at code 64 position 0 is on OUTP and position 1 on OUTN
    found = held_error(folder, 64, BOUNDARY + 4, {("handover", 1, 0): 0.25})
    assert np.abs(found[LATENCY:]).max() < 1e-9


def test_every_boundary_takes_the_charge_of_the_slot_it_enters(folder):
    charges = {("handover", slot, 0): 0.01 * (slot + 1) * (-1) ** slot for slot in range(17)}
    clocks = 18 * BOUNDARY + 4
    found = held_error(folder, 1023, clocks, charges)
    splitter = 62 / 64
    for boundary in range(1, 18):
        entered = boundary % 17
        weight = {0: 1.0, 15: 1.0 + splitter, 16: splitter}.get(entered, 2.0)
        assert found[boundary * BOUNDARY] == pytest.approx(charges[("handover", entered, 0)] * weight, abs=1e-5)
        assert abs(found[boundary * BOUNDARY + 1]) < 1e-5


@pytest.mark.parametrize("code, share", [(3 * 64 + 0b101101, (45 - 18 - 1) / 64), (0, -1.0), (63, 62 / 64)])
def test_splitter_handover_follows_the_binary_code(folder, code, share):
    # slot 15 to 16 moves position 15, the splitter's input, alone
    parameters = {("handover", 16, 0): 0.3, ("handover", 16, 1): -0.1}
    found = held_error(folder, code, 16 * BOUNDARY + 4, parameters)
    assert found[16 * BOUNDARY] == pytest.approx(0.3 * share)
    assert found[16 * BOUNDARY + 1] == pytest.approx(-0.1 * share)
    assert np.abs(found[LATENCY:16 * BOUNDARY]).max() < 1e-9


def test_kick_is_a_gain_step_after_the_boundary(folder):
    found = held_error(folder, 1023, BOUNDARY + 4, {("kick", 0, 0): -1e-3, ("kick", 0, 1): 4e-4})
    assert found[BOUNDARY] == pytest.approx(-1022 * 1e-3)
    assert found[BOUNDARY + 1] == pytest.approx(1022 * 4e-4)
    assert found[BOUNDARY + 2] == 0.0
    assert held_error(folder, 0, BOUNDARY + 4, {("kick", 0, 0): -1e-3})[BOUNDARY] == pytest.approx(1024 * 1e-3)



def stepped_error(folder, before, after, step_edge, clocks, parameters):
    """Error of every output sample when the code steps so that its first sample is step_edge's."""
    codes = [before] * (step_edge - LATENCY) + [after] * (clocks - step_edge + LATENCY)
    found = run(folder, codes, parameters)[:clocks]
    return found - ideal([before] * LATENCY + codes[:clocks - LATENCY])


@pytest.mark.parametrize("before, after", [(512, 704), (704, 512)])
def test_boundary_step_scales_with_the_output_step_on_the_boundary_edge(folder, before, after):
    parameters = {("boundary_step", 0, 0): 1e-3, ("boundary_step", 0, 1): -4e-4}
    found = stepped_error(folder, before, after, BOUNDARY, BOUNDARY + 4, parameters)
    change = 2.0 * (after - before)
    assert found[BOUNDARY] == pytest.approx(1e-3 * change)
    assert found[BOUNDARY + 1] == pytest.approx(-4e-4 * change)
    assert np.abs(np.delete(found[LATENCY:], [BOUNDARY - LATENCY, BOUNDARY + 1 - LATENCY])).max() < 1e-9


def test_boundary_step_needs_both_the_boundary_and_the_step(folder):
    parameters = {("boundary_step", 0, 0): 1e-3, ("boundary_step", 0, 1): -4e-4}
    assert np.abs(stepped_error(folder, 512, 704, 100, BOUNDARY + 4, parameters)[LATENCY:]).max() < 1e-9
    assert np.abs(held_error(folder, 704, BOUNDARY + 4, parameters)[LATENCY:]).max() < 1e-9


# static terms

def test_thermometer_output_conductance_lowers_each_loaded_side(folder):
    conductance = {("thermo_conductance", k, 0): 0.1 + 0.01 * k for k in range(15)}
    top = run(folder, [1023] * 4, conductance)[LATENCY]
    weighted = sum(64 * (0.1 + 0.01 * k) for k in range(15))
    assert top == pytest.approx(loaded(1023, weighted) - 1)
    bottom = run(folder, [0] * 4, conductance)[LATENCY]
    assert bottom == pytest.approx(-loaded(1024, weighted))
    middle = run(folder, [5 * 64] * 4, conductance)[LATENCY]
    low = sum(64 * (0.1 + 0.01 * k) for k in range(5))
    assert middle == pytest.approx(loaded(320, low) - loaded(704, weighted - low))


def test_binary_output_conductance_lowers_each_loaded_side(folder):
    conductance = {("binary_conductance", b, 0): 0.5 * (b + 1) for b in range(6)}
    on = run(folder, [0b110001] * 4, conductance)[LATENCY]
    weighted_on = 1 * 0.5 + 16 * 2.5 + 32 * 3.0
    weighted_off = 2 * 1.0 + 4 * 1.5 + 8 * 2.0
    assert on == pytest.approx(loaded(49, weighted_on) - loaded(960 + 14 + 1, weighted_off))
    top = run(folder, [63] * 4, conductance)[LATENCY]
    assert top == pytest.approx(loaded(63, sum((1 << b) * 0.5 * (b + 1) for b in range(6))) - 961)


def test_dump_share_goes_to_outn(folder):
    parameters = {("dump_share", 0, 0): 2 / 64}
    assert run(folder, [1023] * 4, parameters)[LATENCY] == pytest.approx(1021)
    assert run(folder, [0] * 4, parameters)[LATENCY] == pytest.approx(-1025)


def test_shares_scale_their_elements(folder):
    parameters = {("thermo_share", 2, 0): 0.9, ("binary_share", 5, 0): 0.55}
    assert run(folder, [3 * 64 + 32] * 4, parameters)[LATENCY] == pytest.approx(
        (64 * 2 + 64 * 0.9 + 64 * 0.55) - (64 * 12 + 31 + 1))


@pytest.mark.parametrize("rate", [0.1, -0.04])
def test_droop_grows_with_age_and_a_refresh_clears_it(folder, rate):
    # cell 0 is refreshed in slot 0, where its hold switch opens at count 240, and serves position 0 from slot 1
    clocks = 2 * BOUNDARY + 8
    parameters = {("droop_per_us", 0, 0): rate, ("calibrated_start", 0, 0): 1.0}
    found = held_error(folder, 64, clocks, parameters)
    for edge in (BOUNDARY, 2 * BOUNDARY):
        assert found[edge] == pytest.approx(rate * (edge - 240) * 5e-3)
    assert np.abs(found[LATENCY:BOUNDARY]).max() == 0.0


def test_spare_shift_applies_only_while_the_spare_serves(folder):
    found = held_error(folder, 1023, BOUNDARY + 8, {("spare_shift", 0, 0): 0.5, ("spare_shift", 1, 0): -0.25})
    assert found[BOUNDARY - 2] == pytest.approx(0.5)
    assert found[BOUNDARY + 2] == pytest.approx(-0.25)


def test_cells_start_from_their_own_currents(folder):
    before = run(folder, [64] * 4, {("cell_before", 1, 0): 63.0, ("cell_after", 1, 0): 64.5})
    after = run(folder, [64] * 4, {("cell_before", 1, 0): 63.0, ("cell_after", 1, 0): 64.5,
                                   ("calibrated_start", 0, 0): 1.0})
    assert before[LATENCY] == pytest.approx(ideal(64) + 1.0)
    assert after[LATENCY] == pytest.approx(ideal(64) - 0.5)


def test_refresh_noise_is_drawn_from_the_fixed_seed(folder):
    clocks = 2 * BOUNDARY + 8
    noisy = {("refresh_noise", 0, 0): 0.5, ("calibrated_start", 0, 0): 1.0}
    first = held_error(folder, 1023, clocks, noisy)
    again = held_error(folder, 1023, clocks, noisy)
    other = held_error(folder, 1023, clocks, {**noisy, ("seed", 0, 0): 7.0})
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    # cell 0 is trimmed at clock 240 and serves again from clock 256
    assert np.abs(first[LATENCY:BOUNDARY]).max() == 0.0
    assert 0.0 < abs(first[BOUNDARY + 1]) < 2.5


# bad parameter files

def test_an_unknown_parameter_fails(folder):
    with pytest.raises(spice.SimulationError):
        run(folder, [0] * 4, {("toggle_sideways", 0, 0): 1.0})


def test_a_garbled_parameter_file_fails(folder, tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("2\n0\n1\n")
    params = tmp_path / "params.txt"
    params.write_text("cell_after zero 0 64\n")
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+codes={codes}",
                             f"+out={tmp_path / 'out.txt'}", f"+model_params={params}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "unreadable" in result.stdout


# extraction from block runs

def wrdata(path, time, *columns):
    path.write_text("".join(" ".join(f"{value:.12e}" for column in columns for value in (t, column[i])) + "\n"
                            for i, t in enumerate(time)))


def bump(start, area):
    """Vertices of a triangle of the given area (volt seconds) inside the sample window from start."""
    return [start + 0.1 * model.PERIOD, start + 0.5 * model.PERIOD, start + 0.9 * model.PERIOD], \
        [0.0, area / (0.4 * model.PERIOD), 0.0]


def piecewise(stop, pieces):
    """Sum of piecewise-linear pieces, sampled every 10 ps and at each of their vertices."""
    time = np.union1d(np.arange(0.0, stop, 10e-12), np.concatenate([np.asarray(x) for x, _ in pieces]))
    return time, sum(np.interp(time, x, y) for x, y in pieces)


ELEMENT_LEVELS = {"t0": 64.0, "b0": 1.0, "b1": 2.0, "b2": 4.0, "b3": 8.0, "b4": 16.0, "b5": 32.0}

# each event's output moves from 1.0 to 1.2 ns into its first sample, which costs that sample 0.22 of the step
RISE = 0.22


def element_record(tmp_path, extras, unsettled=None):
    """An elements.txt whose events leave known extra output, in LSB periods, on their first two samples."""
    lsb_volt = 0.2e-3
    events = model.element_events()
    pieces = [([0.0], [-1024.0])]
    for kind, level, m in events:
        start = model.rising(m) + model.OFFSET
        step = 2 * ELEMENT_LEVELS[kind] * (1 if level else -1)
        pieces.append(([start + 1e-9, start + 1.2e-9], [0.0, step]))
        for tap, charge in enumerate(extras[(kind, level)]):
            pieces.append(bump(start + tap * model.PERIOD, charge * model.PERIOD))
        if (kind, level) == unsettled:
            pieces.append(bump(start + 2 * model.PERIOD, 0.05 * model.PERIOD))
    time, output = piecewise(model.rising(events[-1][2] + model.EVENT_SPACING) + 1e-9, pieces)
    (tmp_path / "elements").mkdir()
    wrdata(tmp_path / "elements" / "elements.txt", time, output * lsb_volt)
    return tmp_path / "elements", lsb_volt


def test_toggle_charges_come_back_with_their_signs(tmp_path):
    extras = {(kind, level): ((0.3 + 0.1 * i) * (1 if level else -1), 0.02 * (i + 1) * (-1 if level else 1))
              for i, kind in enumerate(model.ELEMENT_KINDS) for level in (1, 0)}
    up, down = model.toggle_charges(*element_record(tmp_path, extras))
    for i, kind in enumerate(model.ELEMENT_KINDS):
        rise = 2 * RISE * ELEMENT_LEVELS[kind]
        np.testing.assert_allclose(up[i], np.add(extras[(kind, 1)], (-rise, 0.0)), atol=1e-6)
        np.testing.assert_allclose(down[i], np.add(extras[(kind, 0)], (rise, 0.0)), atol=1e-6)


def slope_record(tmp_path, base, slope):
    """An elements.txt whose raised-load events carry base + slope * volt before the event on their first sample.

    base and slope map (kind, level) to LSB periods and LSB periods a volt.
    """
    lsb_volt = 0.2e-3
    raised, moves = model.slope_events()
    pieces = [([0.0], [-1024.0])]
    for move, offset in zip(moves, (model.RETURN_VOLT, -2 * model.RETURN_VOLT)):
        at = model.rising(move) + 1e-9
        pieces.append(([at, at + 0.1e-9], [0.0, offset / lsb_volt]))
    for kind, level, m, side in [(k, lv, m, 0) for k, lv, m in model.element_events()] + raised:
        start = model.rising(m) + model.OFFSET
        step = 2 * ELEMENT_LEVELS[kind] * (1 if level else -1)
        pieces.append(([start + 1e-9, start + 1.2e-9], [0.0, step]))
        if side:
            before = side * model.RETURN_VOLT + (-1024.0 + (0.0 if level else 2 * ELEMENT_LEVELS[kind])) * lsb_volt
            charge = base[(kind, level)] + slope[(kind, level)] * before
            pieces.append(bump(start, charge * model.PERIOD))
    time, output = piecewise(model.rising(raised[-1][2] + model.EVENT_SPACING) + 1e-9, pieces)
    (tmp_path / "elements").mkdir()
    wrdata(tmp_path / "elements" / "elements.txt", time, output * lsb_volt)
    return tmp_path / "elements", lsb_volt


def test_toggle_slopes_come_back_with_their_signs(tmp_path):
    base = {(kind, level): (0.2 + 0.1 * i) * (1 if level else -1)
            for i, kind in enumerate(model.ELEMENT_KINDS) for level in (1, 0)}
    slope = {(kind, level): (-0.6 + 0.15 * i) * (1.5 if level else 0.5)
             for i, kind in enumerate(model.ELEMENT_KINDS) for level in (1, 0)}
    slopes = model.toggle_slopes(*slope_record(tmp_path, base, slope))
    for i, kind in enumerate(model.ELEMENT_KINDS):
        assert slopes[i, 0] == pytest.approx(-0.6 + 0.15 * i, abs=1e-4)
        assert slopes[i, 1] == pytest.approx(0.0, abs=1e-4)


def test_a_missing_raised_load_fails(tmp_path):
    # with the returns left at ground the events see no output change and give no slope
    lsb_volt = 0.2e-3
    events, _ = model.slope_events()
    time = np.arange(0.0, model.rising(events[-1][2] + model.EVENT_SPACING) + 1e-9, 10e-12)
    (tmp_path / "elements").mkdir()
    wrdata(tmp_path / "elements" / "elements.txt", time, np.zeros(time.size))
    with pytest.raises(spice.SimulationError):
        model.toggle_slopes(tmp_path / "elements", lsb_volt)


def test_an_unsettled_element_fails(tmp_path):
    extras = {(kind, level): (0.0, 0.0) for kind in model.ELEMENT_KINDS for level in (1, 0)}
    with pytest.raises(spice.SimulationError):
        model.toggle_charges(*element_record(tmp_path, extras, unsettled=("b3", 0)))


def test_a_missing_element_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        model.toggle_charges(tmp_path, 0.2e-3)


def handover_record(tmp_path, errors, levels, drift=0.0):
    """A handover.txt with each boundary's transient on its first samples and a level for each code."""
    lsb_volt = 0.2e-3
    first = model.PRE_ROLL + 21e-9
    edges, change = model.handover_edges()
    stop = model.rising(edges[-1] + model.HANDOVER_SPAN, first) + 1e-9
    pieces = [([0.0, stop], [levels[0], levels[0] + drift * stop / model.PERIOD])]
    if change is not None:
        at = model.rising(change, first) + 1e-9
        pieces.append(([at, at + 0.2e-9], [0.0, levels[-1] - levels[0]]))
    for edge, row in zip(edges, errors):
        for tap, value in enumerate(row):
            if value:
                pieces.append(bump(model.rising(edge + tap, first) + model.OFFSET, value * model.PERIOD))
    time, output = piecewise(stop, pieces)
    (tmp_path / "handover").mkdir()
    wrdata(tmp_path / "handover" / "handover.txt", time, output * lsb_volt)
    return tmp_path / "handover", lsb_volt


def transients(scale=1.0):
    """A distinct transient for each boundary, over the taps that end before the next baseline."""
    rows = np.zeros((len(model.HANDOVER_STEPS), model.HANDOVER_SPAN))
    for i in range(rows.shape[0]):
        rows[i, :model.HANDOVER_SPAN - model.BASELINE] = scale * (0.05 * (i + 1) - 0.4) * 0.5 ** np.arange(
            model.HANDOVER_SPAN - model.BASELINE)
    return rows


def test_handover_errors_read_each_boundary_with_its_sign(tmp_path):
    rows = transients()
    levels = [0.4] + [1022.0] * (len(rows) - 1)
    errors, found_levels = model.handover_errors(*handover_record(tmp_path, rows, levels))
    np.testing.assert_allclose(errors, rows, atol=1e-6)
    np.testing.assert_allclose(found_levels, levels, atol=1e-6)


def test_a_drifting_handover_run_fails(tmp_path):
    rows = transients(0.0)
    levels = [0.4] + [1022.0] * (len(rows) - 1)
    with pytest.raises(spice.SimulationError):
        model.handover_errors(*handover_record(tmp_path, rows, levels, drift=0.03))


def test_handover_steps_cover_every_boundary_once_and_the_first_twice():
    entered = [slot for slot, _ in model.HANDOVER_STEPS]
    assert sorted(entered) == sorted(list(range(17)) + [1])
    assert entered[0] == entered[-1] == 1
    assert all((later - earlier) % 17 == 1 for earlier, later in zip(entered, entered[1:]))
    edges, change = model.handover_edges()
    assert np.all(np.diff(edges) >= model.HANDOVER_SPAN)
    assert edges[0] + model.HANDOVER_SPAN <= change < edges[1] - model.BASELINE


def test_handover_parameters_split_positions_and_kick():
    shares, dump = [(1 << b) / 64 * (1 + 0.01 * b) for b in range(6)], 0.9 / 64
    splitter = sum(shares) - dump
    taps = np.arange(model.HANDOVER_SPAN)
    kick = -1.5e-4 * 0.6 ** taps
    charge = {slot: (0.02 * slot - 0.15) * 0.5 ** taps for slot in range(17)}
    levels = np.array([0.4] + [1022.0] * (len(model.HANDOVER_STEPS) - 1))
    errors = []
    for (entered, code), level in zip(model.HANDOVER_STEPS, levels):
        weight = {0: 1.0, 15: 1.0 + splitter, 16: splitter}.get(entered, 2.0)
        errors.append(charge[entered] * weight + kick * level)
    parameters = model.handover_parameters(errors, levels, shares, dump)
    for tap in taps:
        assert parameters[("kick", 0, tap)] == pytest.approx(kick[tap], rel=1e-9)
        for slot in range(17):
            assert parameters[("handover", slot, tap)] == pytest.approx(charge[slot][tap], abs=1e-12)


def test_handover_parameters_refuse_a_bad_run():
    count = len(model.HANDOVER_STEPS)
    good = np.zeros((count, model.HANDOVER_SPAN))
    with pytest.raises(ValueError):
        model.handover_parameters(good[:-1], np.full(count - 1, 1022.0), [1 / 64] * 6, 1 / 64)
    with pytest.raises(ValueError):
        model.handover_parameters(good, np.full(count, 1022.0), [1 / 64] * 6, 1 / 64)
    bad = good.copy()
    bad[3, 2] = np.nan
    with pytest.raises(ValueError):
        model.handover_parameters(bad, np.array([0.4] + [1022.0] * (count - 1)), [1 / 64] * 6, 1 / 64)



def step_runs(extra=(-0.15, 0.03)):
    alone = np.array([-0.02, 380.0, 384.0, 384.0, 384.0])
    boundary = np.array([384.0, 384.1, 384.02, 384.0, 384.0])
    both = alone + np.array([0.0, 0.1 + extra[0], 0.02 + extra[1], 0.0, 0.0])
    return both, alone, boundary


@pytest.mark.parametrize("extra", [(-0.15, 0.03), (0.08, -0.01)])
def test_boundary_step_is_the_extra_charge_over_the_output_step(extra):
    parameters = model.boundary_step(*step_runs(extra))
    assert parameters[("boundary_step", 0, 0)] == pytest.approx(extra[0] / 384.02, rel=1e-9)
    assert parameters[("boundary_step", 0, 1)] == pytest.approx(extra[1] / 384.02, rel=1e-9)
    alone = np.array([384.0, 4.0, 0.0, 0.0, 0.0])
    boundary = np.array([0.0, 0.1, 0.02, 0.0, 0.0])
    both = alone + np.array([0.0, 0.1 + extra[0], 0.02 + extra[1], 0.0, 0.0])
    reverse = model.boundary_step(both, alone, boundary)
    assert reverse[("boundary_step", 0, 0)] == pytest.approx(-extra[0] / 384.0, rel=1e-9)
    assert reverse[("boundary_step", 0, 1)] == pytest.approx(-extra[1] / 384.0, rel=1e-9)


def test_boundary_step_refuses_a_bad_run():
    both, alone, boundary = step_runs()
    with pytest.raises(ValueError):
        model.boundary_step(both[:-1], alone[:-1], boundary[:-1])
    with pytest.raises(ValueError):
        model.boundary_step(both + np.array([0.1, 0, 0, 0, 0]), alone, boundary)
    with pytest.raises(ValueError):
        model.boundary_step(both, alone + np.array([0, 0, 0, 0, 0.5]), boundary)
    with pytest.raises(ValueError):
        model.boundary_step(both * 0.01, alone * 0.01, boundary)
    bad = both.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        model.boundary_step(bad, alone, boundary)


def test_a_missing_step_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        model.step_samples(tmp_path, 0.2e-3)


def test_position_weight_follows_the_code():
    shares, dump = [(1 << b) / 64 for b in range(6)], 1 / 64
    assert model.position_weight(3, 4 * 64, shares, dump) == 1.0
    assert model.position_weight(4, 4 * 64, shares, dump) == -1.0
    assert model.position_weight(15, 5, shares, dump) == pytest.approx((5 - 58 - 1) / 64)
    assert model.moved_positions(0) == [0]
    assert model.moved_positions(16) == [15]
    assert model.moved_positions(7) == [6, 7]


def test_binary_parameters_give_shares_conductances_and_dump():
    feed = 250e-6
    weights = np.array([1, 2, 4, 8, 16, 32]) * feed / 64 * np.array([1.01, 0.99, 1.0, 1.002, 0.998, 0.999])
    conductance = np.array([1e-3, 2e-3, 3e-3, -1e-3, 5e-4, 4e-3])
    outp = [0.01, 0.1, 0.19]
    codes = np.arange(64)
    bits = np.column_stack([(codes >> b) & 1 for b in range(6)])
    table = [bits @ (weights * (1 - conductance * v)) + 1e-9 for v in outp]
    parameters = model.binary_parameters(table, outp, feed)
    middle = weights * (1 - conductance * outp[1])
    for b in range(6):
        assert parameters[("binary_share", b, 0)] == pytest.approx(middle[b] / feed, rel=1e-9)
        assert parameters[("binary_conductance", b, 0)] == pytest.approx(
            conductance[b] / (1 - conductance[b] * outp[1]), rel=1e-6)
    assert parameters[("dump_share", 0, 0)] == pytest.approx(1 - middle.sum() / feed, rel=1e-9)


@pytest.mark.parametrize("table, outp", [(np.ones((3, 63)), [0.0, 0.1, 0.2]), (np.ones((3, 64)), [0.1, 0.1, 0.1]),
                                         (np.full((3, 64), np.nan), [0.0, 0.1, 0.2])])
def test_binary_parameters_refuse_a_bad_table(table, outp):
    with pytest.raises(ValueError):
        model.binary_parameters(table, outp, 250e-6)


def test_droop_parameters_per_cell():
    drift = {cell: 1e-4 * (cell + 1) * (-1) ** cell for cell in model.DROOP_CELLS}
    parameters = model.droop_parameters(drift)
    mean = np.mean(list(drift.values()))
    for cell in range(17):
        expected = drift.get(cell, mean)
        assert parameters[("droop_per_us", cell, 0)] == pytest.approx(expected, rel=1e-12)
    assert parameters[("droop_per_us", 9, 0)] == pytest.approx(-1e-3)
    with pytest.raises(ValueError):
        model.droop_parameters({cell: 0.0 for cell in model.DROOP_CELLS[1:]})
    with pytest.raises(ValueError):
        model.droop_parameters({**drift, 4: float("nan")})


def test_refresh_spur_reads_an_injected_sideband():
    count, cycles, spacing = 4352, 211, 16
    n = np.arange(count)
    tone = np.sin(2 * np.pi * cycles * n / count)
    spur = 10 ** (-80 / 20) * np.sin(2 * np.pi * (cycles + 3 * spacing) * n / count)
    assert model.refresh_spur_dbc(tone + spur, cycles, spacing) == pytest.approx(-80, abs=0.1)
    baseband = 10 ** (-70 / 20) * np.cos(2 * np.pi * 2 * spacing * n / count)
    assert model.refresh_spur_dbc(tone + spur + baseband, cycles, spacing) == pytest.approx(-70, abs=0.1)


def test_element_events_alternate_up_and_down_for_every_kind():
    events = model.element_events()
    assert [kind for kind, _, _ in events[::2]] == model.ELEMENT_KINDS
    assert [level for _, level, _ in events] == [1, 0] * len(model.ELEMENT_KINDS)
    assert np.all(np.diff([m for _, _, m in events]) == model.EVENT_SPACING)


# record figures and goals

def dynamic_record(folder, boundary_error=0.0, volt_per_lsb=-2e-4):
    """Eight segments of a record that follows the codes, with an error on the first sample after the boundary."""
    for segment in dynamic.SEGMENTS["tt"]:
        first = dynamic.first_clock(segment)
        clocks = dynamic.LEAD + dynamic.SEGMENT + dynamic.LATENCY + 2
        stop = dynamic.rising(clocks + 1)
        x, y, level = [0.0], [volt_per_lsb * (2 * dynamic.code_at(first) - 1023)], None
        for n in range(clocks):
            # each code reaches the output 0.1 ns into its own sample, a delay that the fit's tap takes up
            level = volt_per_lsb * (2 * dynamic.code_at(first + n) - 1023)
            edge = dynamic.rising(n + dynamic.LATENCY) + dynamic.OFFSET + 0.1e-9
            x += [edge, edge + 1e-12]
            y += [y[-1], level]
        pieces = [(x + [stop], y + [level])]
        if first <= dynamic.BOUNDARY - dynamic.LATENCY < first + clocks:
            start = dynamic.rising(dynamic.BOUNDARY - first) + dynamic.OFFSET
            pieces.append(bump(start, 2 * volt_per_lsb * boundary_error * dynamic.PERIOD))
        time, output = piecewise(stop, pieces)
        path = folder / f"segment{segment}"
        path.mkdir(parents=True)
        flat = np.zeros(time.size)
        wrdata(path / "record.txt", time, output, flat, flat, flat)
    return folder


@pytest.mark.parametrize("boundary", [0.3, -0.2])
def test_transistor_figures_find_the_boundary_sample(tmp_path, boundary):
    figures = model.transistor_figures(dynamic_record(tmp_path, boundary))
    assert figures["boundary_error_lsb"] == pytest.approx(boundary, abs=0.01)
    assert figures["sfdr_dbc"] == pytest.approx(72.65, abs=0.5)
    assert abs(figures["error_h2_re_lsb"]) < 0.01


def test_a_missing_segment_fails(tmp_path):
    dynamic_record(tmp_path)
    (tmp_path / "segment5" / "record.txt").unlink()
    with pytest.raises(spice.SimulationError):
        model.transistor_figures(tmp_path)


def test_formula_of_figures():
    values = {"spec.a": 3.0, "spec.b": -4.0}
    assert model.formula_value("(spec.a**2 + spec.b**2)**0.5 / 2", values) == pytest.approx(2.5)
    assert model.formula_value("max(abs(spec.b), 1) - -spec.a", values) == pytest.approx(7.0)
    for formula in ("spec.c + 1", "open('x')", "spec.a if spec.b else 1", "a.b"):
        with pytest.raises(ValueError):
            model.formula_value(formula, values)


def test_logged_figures_read_and_refuse(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("record_sfdr_dbc = 72.81\nparameters from block runs:\n  cell_after: x\nsfdr_dbc = 80.1\n")
    assert model.logged_figures(log) == {"record_sfdr_dbc": 72.81, "sfdr_dbc": 80.1}
    log.write_text("record_sfdr_dbc = seventy\n")
    with pytest.raises(ValueError):
        model.logged_figures(log)
    log.write_text("no figures here\n")
    with pytest.raises(ValueError):
        model.logged_figures(log)


def test_agreement_judges_each_model_run_by_every_goal(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "sfdr"\nfigure = "dynamic.sfdr_dbc"\n'
                                          '[[goal]]\nfigure = "locked_db"\nvalue = "abs(spec.sfdr - spec.m_sfdr)"\nmax = 3\n')
    (tmp_path / "config.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n'
        '[[spec]]\nname = "m_sfdr"\nfigure = "model.record_sfdr_dbc"\n'
        '[[spec]]\nname = "h2"\nfigure = "dynamic.error_h2_re_lsb"\n'
        '[[spec]]\nname = "m_h2"\nfigure = "model.record_error_h2_re_lsb"\n'
        '[[goal]]\nfigure = "own_pct"\nvalue = "100 * abs(spec.m_h2 - spec.h2) / abs(spec.h2)"\nmax = 50\n'
        '[[spec]]\nname = "power"\nfigure = "dynamic.power_mw"\n'
        '[[goal]]\nfigure = "not_the_model_mw"\nvalue = "spec.power + spec.logic"\nmax = 40\n')
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"spec.sfdr": 72.4, "spec.m_sfdr": 72.8, "spec.h2": -0.04, "spec.m_h2": -0.03, "other": 1}}')
    (tmp_path / "ideal.log").write_text("record_sfdr_dbc = 72.65\nrecord_error_h2_re_lsb = 0.0\n")
    (tmp_path / "flipped.log").write_text("record_sfdr_dbc = 80.0\nrecord_error_h2_re_lsb = 0.03\n")
    lines = model.agreement(tmp_path / "config.toml", report,
                            {"ideal": tmp_path / "ideal.log", "flipped": tmp_path / "flipped.log"})
    assert lines == ["model of that run",
                     "  locked_db = 0.4000 (at most 3): met",
                     "  own_pct = 25.0000 (at most 50): met",
                     "ideal",
                     "  locked_db = 0.2500 (at most 3): met",
                     "  own_pct = 100.0000 (at most 50): missed",
                     "flipped",
                     "  locked_db = 7.6000 (at most 3): missed",
                     "  own_pct = 175.0000 (at most 50): missed"]
    (tmp_path / "short.log").write_text("record_sfdr_dbc = 72.65\n")
    with pytest.raises(ValueError):
        model.agreement(tmp_path / "config.toml", report, {"short": tmp_path / "short.log"})


# figures of the CI run of commit 1358329 at tt, transistors then model
CI_FIGURES = {"spec.record_h2_re": -0.0387, "spec.record_h2_im": 0.0152, "spec.record_h3_re": 0.0175,
              "spec.record_h3_im": -0.0475, "spec.model_h2_re": -0.0439, "spec.model_h2_im": 0.0128,
              "spec.model_h3_re": -0.0125, "spec.model_h3_im": -0.0209}


def harmonic_goals():
    _, goals = model.configuration(spice.ROOT / "signoff/csdac.toml")
    found = {goal["figure"]: goal for goal in goals if goal["figure"] in ("model_h2_error_pct", "model_h3_error_pct")}
    assert sorted(found) == ["model_h2_error_pct", "model_h3_error_pct"]
    return found


def test_each_harmonic_goal_judges_its_own_harmonic():
    goals = harmonic_goals()
    assert goals["model_h2_error_pct"]["max"] == 41 and goals["model_h3_error_pct"]["max"] == 41
    assert model.formula_value(goals["model_h2_error_pct"]["value"], CI_FIGURES) == pytest.approx(13.77, abs=0.01)
    assert model.formula_value(goals["model_h3_error_pct"]["value"], CI_FIGURES) == pytest.approx(79.20, abs=0.01)


def test_a_small_harmonic_is_judged_against_the_floor():
    goals = harmonic_goals()
    for order in (2, 3):
        figures = {**CI_FIGURES, f"spec.record_h{order}_re": 0.004, f"spec.record_h{order}_im": -0.003,
                   f"spec.model_h{order}_re": 0.004, f"spec.model_h{order}_im": -0.003 + 0.0081}
        assert model.formula_value(goals[f"model_h{order}_error_pct"]["value"], figures) == pytest.approx(50.0)
        figures[f"spec.record_h{order}_re"] = 0.0
        figures[f"spec.record_h{order}_im"] = 0.03
        figures[f"spec.model_h{order}_re"] = -0.006
        figures[f"spec.model_h{order}_im"] = 0.03
        assert model.formula_value(goals[f"model_h{order}_error_pct"]["value"], figures) == pytest.approx(20.0)
