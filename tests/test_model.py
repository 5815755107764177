import shutil

import numpy as np
import pytest

from benches import model
from csdac import spice

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")

LATENCY = 2
BOUNDARY = 256


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.compile_model(path)
    return path


def run(folder, codes, parameters=None):
    return model.run_model(folder, "test", codes, dict(parameters or {}))


def ideal(codes):
    return 2.0 * np.asarray(codes) - 1024.0


def test_ideal_parameters_give_every_code_after_two_clocks(folder):
    codes = list(range(1024))
    output = run(folder, codes)
    assert np.array_equal(output[LATENCY:LATENCY + 1024], ideal(codes))


def test_thermometer_switching_charge_counts_each_element_once_with_its_sign(folder):
    codes = [0] * 8 + [3 * 64] * 8 + [0] * 8
    parameters = {("toggle_up", 0, 0): 0.5, ("toggle_down", 0, 0): -0.2, ("toggle_up", 0, 1): 0.1}
    error = run(folder, codes, parameters)[LATENCY:LATENCY + 24] - ideal(codes)
    assert error[8] == pytest.approx(1.5)
    assert error[9] == pytest.approx(0.3)
    assert error[16] == pytest.approx(-0.6)
    assert np.abs(np.delete(error, [8, 9, 16])).max() < 1e-9


def test_binary_switching_charge_belongs_to_its_own_bit(folder):
    codes = [0] * 4 + [32] * 4
    error = run(folder, codes, {("toggle_up", 6, 0): 0.25, ("toggle_up", 1, 0): 9.0})[LATENCY:LATENCY + 8] - ideal(codes)
    assert error[4] == pytest.approx(0.25)


def test_handover_lands_on_the_side_of_each_moved_position(folder):
    clocks = BOUNDARY + 8
    parameters = {("handover", 0, 0): 0.25, ("handover", 0, 1): 0.05}
    for code, sign in ((1023, 1.0), (64 * 2 + 5, 1.0), (5, -1.0)):
        codes = [code] * clocks
        error = run(folder, codes, parameters)[:clocks] - ideal(codes)
        assert error[BOUNDARY] == pytest.approx(2 * 0.25 * sign)
        assert error[BOUNDARY + 1] == pytest.approx(2 * 0.05 * sign)
        assert np.abs(error[LATENCY:BOUNDARY]).max() < 1e-9


def test_kick_is_a_gain_step_after_the_boundary(folder):
    clocks = BOUNDARY + 4
    codes = [1023] * clocks
    output = run(folder, codes, {("kick", 0, 0): -1e-3})
    assert output[BOUNDARY] == pytest.approx(1022 * (1 - 1e-3))
    assert output[BOUNDARY + 1] == pytest.approx(1022)


def test_droop_grows_with_age_and_a_refresh_clears_it(folder):
    # cell 0 is refreshed in slot 0 (its hold switch opens at clock 240), and serves position 0 from slot 1
    clocks = 2 * BOUNDARY + 8
    codes = [64] * clocks
    parameters = {("droop_per_us", 0, 0): 0.1, ("calibrated_start", 0, 0): 1.0}
    error = run(folder, codes, parameters)[:clocks] - ideal(codes)
    late = error[2 * BOUNDARY]
    assert late == pytest.approx(0.1 * (2 * BOUNDARY - 240) * 5e-3, rel=0.02)
    assert error[BOUNDARY - 1] == 0.0


def test_spare_shift_applies_only_while_the_spare_serves(folder):
    clocks = BOUNDARY + 8
    codes = [1023] * clocks
    error = run(folder, codes, {("spare_shift", 0, 0): 0.5, ("spare_shift", 1, 0): -0.25})[:clocks] - ideal(codes)
    assert error[BOUNDARY - 2] == pytest.approx(0.5)
    assert error[BOUNDARY + 2] == pytest.approx(-0.25)


def test_output_conductance_lowers_the_loaded_side(folder):
    codes = [1023] * 4
    output = run(folder, codes, {("thermo_conductance", k, 0): 0.1 for k in range(15)})
    volt_per_lsb = 50 * 250e-6 / 64
    thermo = 960.0
    expected = (thermo + 63) / (1 + volt_per_lsb * thermo * 0.1) - 1
    assert output[LATENCY] == pytest.approx(expected)


def test_an_unknown_parameter_fails(folder):
    with pytest.raises(spice.SimulationError):
        run(folder, [0] * 4, {("toggle_sideways", 0, 0): 1.0})


def test_a_garbled_parameter_file_fails(folder, tmp_path):
    codes = tmp_path / "codes.txt"
    codes.write_text("2\n0\n1\n")
    params = tmp_path / "params.txt"
    params.write_text("cell_after zero 0 64\n")
    import subprocess
    result = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+codes={codes}",
                             f"+out={tmp_path / 'out.txt'}", f"+model_params={params}"],
                            capture_output=True, text=True)
    assert result.returncode != 0 or "unreadable" in result.stdout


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


def test_refresh_noise_is_drawn_from_the_fixed_seed(folder):
    clocks = 2 * BOUNDARY + 8
    codes = [1023] * clocks
    noisy = {("refresh_noise", 0, 0): 0.5, ("calibrated_start", 0, 0): 1.0}
    first = run(folder, codes, noisy)[:clocks] - ideal(codes)
    again = run(folder, codes, noisy)[:clocks] - ideal(codes)
    other = run(folder, codes, {**noisy, ("seed", 0, 0): 7.0})[:clocks] - ideal(codes)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    # cell 0 is trimmed at clock 240 and serves again from clock 256
    assert np.abs(first[LATENCY:BOUNDARY]).max() == 0.0
    assert 0.0 < abs(first[BOUNDARY + 1]) < 2.5
