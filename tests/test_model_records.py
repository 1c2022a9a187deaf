"""Model record tests."""

from pathlib import Path

import numpy as np
import pytest

from atrimscfilter import design, model, records
from atrimscfilter.records import Figure, RecordError

CASES = Path(__file__).parent / "cases"
COUNTS = design.load_counts()
IDEAL = dict.fromkeys(("r", "h", "hs", "s0", "s1"), 1.0)


def test_static_equations_with_ideal_cells_give_the_designed_response():
    freqs = design.band_grid(0, design.OUTPUT_RATE / 2, 257)
    static = records.static_response(records.designed_coefficients(COUNTS), IDEAL, freqs)
    designed = design.rational_response(COUNTS.numerator(), COUNTS.denominator(), freqs)
    assert np.max(np.abs(static - designed)) < 1e-12


def test_cell_gains_follow_the_feedback_factor():
    parameters = model.nominal_parameters(COUNTS) | {f"a0_{cls}": 100.0 for cls in model.CLASSES}
    parameters["gain_err_s"] = 0.01
    gains = records.cell_gains(parameters, COUNTS)
    assert gains["h"] == pytest.approx(1 / 1.01)
    assert gains["r"] == pytest.approx(1 / (1 + 49 / 2000))
    assert gains["s0"] == pytest.approx(0.99 / (1 + 49 / 2000))


def test_mismatch_trials_without_error_give_the_designed_figures():
    figures = design.band_figures(COUNTS.numerator(), COUNTS.denominator())
    deviations, attenuations = records.mismatch_trials(records.designed_coefficients(COUNTS), IDEAL, trials=8,
                                                       sigma=0.0, batch=4)
    assert np.allclose(deviations, figures["ripple_db"], atol=1e-9)
    assert np.allclose(attenuations, figures["attenuation_db"], atol=1e-9)


def test_mismatch_spread_scales_with_sigma():
    coefficients = records.designed_coefficients(COUNTS)
    nominal, _ = records.mismatch_trials(coefficients, IDEAL, trials=1, sigma=0.0)
    spreads = []
    for sigma in (1e-3, 2e-3):
        print(f"trials at sigma {sigma:g}")
        _, attenuations = records.mismatch_trials(coefficients, IDEAL, trials=400, sigma=sigma)
        spreads.append(np.std(attenuations))
    assert spreads[1] / spreads[0] == pytest.approx(2.0, rel=0.25)


def tone_with_spurs(spurs, samples=1024, rate=64e3):
    n = np.arange(samples)
    signal = np.sin(2 * np.pi * 2e3 * n / rate)
    for frequency, level_db in spurs:
        signal += 10 ** (level_db / 20) * np.cos(2 * np.pi * frequency * n / rate)
    return signal


@pytest.mark.parametrize("spurs, worst", [
    (((4e3, -70.0), (6e3, -60.0)), (-60.0, 6e3)),
    (((4e3, -60.0), (6e3, -70.0)), (-60.0, 4e3)),
])
def test_spectrum_finds_the_largest_spur_in_either_order(spurs, worst):
    freqs, levels = records.spectrum_dbc(tone_with_spurs(spurs), 2e3, 64e3)
    level, frequency = records.largest_spur_dbc(freqs, levels, [2e3, 30e3])
    assert level == pytest.approx(worst[0], abs=1e-6)
    assert frequency == worst[1]


def test_spectrum_refuses_a_tone_off_its_bins():
    with pytest.raises(Exception, match="does not fall on a bin"):
        records.spectrum_dbc(tone_with_spurs(()), 2.1e3, 64e3)


@pytest.mark.parametrize("value, limit, sense, status", [
    (0.2, 0.25, "at most", "pass"), (0.3, 0.25, "at most", "miss"),
    (41.0, 40.0, "at least", "pass"), (39.0, 40.0, "at least", "miss"),
    (None, 6.0, "at most", "not run"), (1.0, None, "", "printed"), (float("nan"), 6.0, "at most", "miss"),
])
def test_figure_status(value, limit, sense, status):
    assert Figure("r", "n", value, "dB", limit, sense).status == status


def test_reads_a_calibration_table():
    table = records.read_cal_table(CASES / "model_cal_table.csv")
    assert [row["temp_c"] for row in table] == [-40.0, 27.0, 125.0]
    assert table[2]["vdd"] == 1.32


@pytest.mark.parametrize("name, message", [
    ("model_cal_table_no_unit.csv", "missing column"),
    ("model_cal_table_garbled.csv", ":2: non-numeric field"),
    ("absent.csv", "no such calibration table"),
])
def test_broken_calibration_table_fails(name, message):
    with pytest.raises(RecordError, match=message):
        records.read_cal_table(CASES / name)


def test_calibration_record_over_temperature(tmp_path):
    runner = records.Records(tmp_path, model.nominal_parameters(COUNTS), COUNTS, tmp_path / "build",
                             tmp_path / "runs")
    runner.calibration(CASES / "model_cal_table.csv")
    codes = np.loadtxt(tmp_path / "calibration.csv", delimiter=",", skiprows=1, usecols=3)
    assert list(codes) == [11, 12, 16, 20]
    bias = [figure.value for figure in runner.figures if figure.name.startswith("bias error")]
    assert bias == pytest.approx([0.4464, 1.5938, 1.4062, 0.25], abs=1e-3)
    assert not any(figure.failed for figure in runner.figures)


def test_calibration_record_without_the_whole_range_is_not_run(tmp_path):
    runner = records.Records(tmp_path, model.nominal_parameters(COUNTS), COUNTS, tmp_path / "build",
                             tmp_path / "runs")
    runner.calibration(CASES / "model_cal_table_short.csv")
    assert [figure.status for figure in runner.figures][-1] == "not run"
    assert "not -40 to 125 C" in runner.figures[-1].note


def test_command_fails_on_an_incomplete_parameter_file(tmp_path, capsys):
    (tmp_path / "params.txt").write_text("vdd 1.2\n")
    assert records.main([str(tmp_path / "out"), "--params", str(tmp_path / "params.txt")]) == 1
    assert "missing parameter(s) temp_c" in capsys.readouterr().err
