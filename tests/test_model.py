"""Real-number model tests."""

from pathlib import Path

import numpy as np
import pytest

from atrimscfilter import design, model
from atrimscfilter.design import GRID
from atrimscfilter.model import ModelError

CASES = Path(__file__).parent / "cases"
COUNTS = design.load_counts()
TIMING = model.model_timing(model.PERIOD)
HOLD = model.PERIOD - 20e-9


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    print("compiling the model")
    return model.compile_model(tmp_path_factory.mktemp("build"))


def ideal_parameters(**changes):
    parameters = model.nominal_parameters(COUNTS)
    for cls in model.CLASSES:
        parameters.update({f"a0_{cls}": 1e12, f"gm_{cls}": 1.0, f"slew_{cls}": 1e12})
    parameters.update(changes)
    return parameters


def tone(frames, amplitude=0.2, frequency=2e3):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(frames) / design.INPUT_RATE)


def settled_gain_db(run, inputs, first_frame=64, frames=128):
    outputs = run.samples[2 * first_frame:2 * (first_frame + frames)]
    return model.passband_gain_db(outputs, inputs[first_frame:first_frame + frames])


def test_near_ideal_model_follows_the_designed_filter(vvp, tmp_path):
    inputs = np.random.default_rng(7).uniform(-0.3, 0.3, 48)
    run = model.run_model(vvp, ideal_parameters(), inputs, tmp_path, fixed_bias=True)
    designed = design.polyphase_output(COUNTS, inputs)
    error = np.max(np.abs(run.samples - designed))
    print(f"largest error against the designed output: {error:.3g} V")
    assert run.samples.size == designed.size
    assert error < 1e-6


def static_gain(a0, feedback_units, input_units):
    return 1 / (1 + 1 / (a0 * feedback_units / (feedback_units + input_units)))


def hand_gain_db(a0, frequency=2e3):
    # Take each cell's static gain 1/(1 + 1/(a0 beta)), with beta = Cf / (Cf + inputs) in the summers
    recursion_gain = static_gain(a0, GRID, COUNTS.b + COUNTS.c1 + COUNTS.c2)
    s0_gain = static_gain(a0, GRID, sum(COUNTS.e0))
    s1_gain = static_gain(a0, GRID, sum(COUNTS.e1))
    delay = static_gain(a0, 1, 0)
    b, c1, c2 = COUNTS.b / GRID, COUNTS.c1 / GRID, COUNTS.c2 / GRID
    e0, e1 = COUNTS.phases()

    # Feed S0 from R, H2, H4 and S1 from H1, H3, H5, through 0 to 5 half-delay cells
    taps = recursion_gain * b * np.array([s0_gain * e0[0], s1_gain * e1[0] * delay,
                                          s0_gain * e0[1] * delay ** 2, s1_gain * e1[1] * delay ** 3,
                                          s0_gain * e0[2] * delay ** 4, s1_gain * e1[2] * delay ** 5])
    recursion = [1.0, 0.0, recursion_gain * c1 * delay, 0.0, recursion_gain * c2 * delay ** 3]
    response = design.rational_response(taps, recursion, [frequency])[0]
    return 20 * np.log10(abs(response) / 2)


def test_finite_gain_lowers_the_passband_gain(vvp, tmp_path):
    inputs = tone(200)
    ideal = model.run_model(vvp, ideal_parameters(), inputs, tmp_path / "ideal", fixed_bias=True)
    low = ideal_parameters(**{f"a0_{cls}": 100.0 for cls in model.CLASSES})
    finite = model.run_model(vvp, low, inputs, tmp_path / "finite", fixed_bias=True)

    drop = settled_gain_db(finite, inputs) - settled_gain_db(ideal, inputs)
    expected = hand_gain_db(100.0) - hand_gain_db(1e12)
    print(f"gain drop at a0 = 100: {drop:.5f} dB, by hand {expected:.5f} dB")
    assert expected < -0.2
    assert drop == pytest.approx(expected, abs=2e-3)


def test_ideal_gain_at_2k_is_the_designed_one(vvp, tmp_path):
    inputs = tone(200)
    run = model.run_model(vvp, ideal_parameters(), inputs, tmp_path, fixed_bias=True)
    assert settled_gain_db(run, inputs) == pytest.approx(hand_gain_db(1e12), abs=1e-6)


def test_low_slew_rate_limits_the_output(vvp, tmp_path):
    # Let S0 and S1 slew 0.1 V over their hold time, so that they clip every larger sample
    slew = 0.1 / HOLD
    inputs = tone(96, amplitude=0.3)
    designed = design.polyphase_output(COUNTS, inputs)
    run = model.run_model(vvp, ideal_parameters(slew_s=slew), inputs, tmp_path / "fixed", fixed_bias=True)
    error = np.max(np.abs(run.samples - designed))
    print(f"settling error with slew {slew:.4g} V/s: {error:.3f} V")
    assert error > 0.1
    assert np.max(np.abs(run.samples - np.clip(designed, -0.1, 0.1))) < 1e-6

    # Check that the calibrated bias scales the slew by the master current against C_cal vref / T
    calibrated = model.run_model(vvp, ideal_parameters(slew_s=slew), inputs, tmp_path / "cal")
    ratio = model.calibration_result(calibrated)["master_current"] / (model.C_CAL * model.VREF / model.PERIOD)
    limit = 0.1 * ratio
    later = slice(60, None)
    assert ratio != pytest.approx(1.0, abs=1e-3)
    assert np.max(np.abs(calibrated.samples[later] - np.clip(designed[later], -limit, limit))) < 1e-6


@pytest.mark.parametrize("target_units, code", [(23.2, 12), (21.7, 10), (16.2, 5)])
def test_calibration_trace(vvp, tmp_path, target_units, code):
    unit_target = model.C_CAL * model.VREF / model.PERIOD
    parameters = model.nominal_parameters(COUNTS) | {"unit_current": unit_target / target_units}
    run = model.run_model(vvp, parameters, np.zeros(16), tmp_path)
    result = model.calibration_result(run)
    print(f"target {target_units} units: code {result['code']} after {result['cycles']:.2f} cycles")
    assert result["code"] == code
    assert result["cycles"] == pytest.approx(17 + (TIMING.first_slot - TIMING.reset_release) / model.PERIOD)
    assert result["master_current"] == pytest.approx(unit_target / target_units * (11.5 + code), rel=1e-9)
    assert np.sum(run.cal["window"]) == 5
    assert np.sum(run.cal["strobe"]) == 5


def test_missing_parameter_fails(vvp, tmp_path):
    parameters = model.nominal_parameters(COUNTS)
    del parameters["gm_h"]
    with pytest.raises(ModelError, match="parameter gm_h missing"):
        model.run_model(vvp, parameters, np.zeros(4), tmp_path)


def test_counts_that_differ_from_the_design_fail(tmp_path):
    parameters = model.nominal_parameters(COUNTS) | {"count_c1": COUNTS.c1 + 1}
    with pytest.raises(ModelError, match="count_c1"):
        model.write_params(tmp_path / "params.txt", parameters, COUNTS)


def test_reads_a_good_output_file():
    times, values = model.read_output(CASES / "model_output_good.txt", TIMING, 6)
    assert times[0] == pytest.approx(2 * model.PERIOD - 20e-9)
    assert values[5] == pytest.approx(0.05)


@pytest.mark.parametrize("name, message", [
    ("model_output_truncated.txt", "4 slots where 6 are expected"),
    ("model_output_cut.txt", "last line is cut"),
    ("model_output_garbled.txt", ":4: non-numeric field"),
    ("model_output_slot_order.txt", ":3: slot 3 where slot 2 is expected"),
    ("absent.txt", "no such output file"),
])
def test_broken_output_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_output(CASES / name, TIMING, 6)


def test_reads_a_calibration_trace():
    cal = model.read_cal(CASES / "model_cal_good.txt")
    assert list(cal["decision"]) == [-1, -1, 0, 0]
    assert list(cal["code"]) == [16, 16, 16, 24]


@pytest.mark.parametrize("name, message", [
    ("model_cal_unknown.txt", ":4: non-numeric or unknown field"),
    ("model_cal_cut.txt", "last line is cut"),
    ("absent.txt", "no such calibration file"),
])
def test_broken_calibration_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        model.read_cal(CASES / name)


def test_gain_of_a_known_tone():
    n = np.arange(96)
    inputs = 0.2 * np.cos(2 * np.pi * 2e3 * n / 32e3 + 0.3)
    outputs = (0.1 * np.cos(2 * np.pi * 2e3 * np.arange(192) / 64e3 + 1.0)
               + 0.05 * np.cos(2 * np.pi * 30e3 * np.arange(192) / 64e3) + 0.02)
    assert model.passband_gain_db(outputs, inputs) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


def test_parameter_file_round_trip_and_garbled_file(tmp_path):
    path = model.write_params(tmp_path / "params.txt", model.nominal_parameters(COUNTS), COUNTS)
    assert model.read_params(path)["gm_h"] == pytest.approx(model.nominal_parameters(COUNTS)["gm_h"])
    path.write_text(path.read_text().replace("gm_h ", "gm_h 1e-6 "))
    with pytest.raises(ModelError, match="expected `name value`"):
        model.read_params(path)
