"""Drift bench arithmetic and deck handling."""

import pytest

from atrimscfilter import drift
from atrimscfilter.spice import SpiceError

HEADER = """* fast
.lib /kit/cornerMOSlv.lib mos_ff
.option seed=1
.temp 125
.param vdd=1.32
"""


def test_drift_against_c_cal_vref_over_t():
    print("drift: 48 nA on 1.5 pF is on target; 10% more current reads +10%")
    assert drift.drift_pct(48e-9, 1.5e-12) == pytest.approx(0.0, abs=1e-9)
    assert drift.drift_pct(52.8e-9, 1.5e-12) == pytest.approx(10.0, rel=1e-9)
    assert drift.drift_pct(48e-9, 1.65e-12) == pytest.approx(100 * (1 / 1.1 - 1), rel=1e-9)
    with pytest.raises(ValueError):
        drift.drift_pct(-48e-9, 1.5e-12)
    with pytest.raises(ValueError):
        drift.drift_pct(48e-9, 0.0)


def test_code_bits_are_binary_lsb_first():
    assert drift.code_bits(22) == {"code0": 0, "code1": 1, "code2": 1, "code3": 0, "code4": 1}
    assert drift.code_bits(1) == {"code0": 1, "code1": 0, "code2": 0, "code3": 0, "code4": 0}
    assert drift.code_bits(16) == {"code0": 0, "code1": 0, "code2": 0, "code3": 0, "code4": 1}
    for bad in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            drift.code_bits(bad)


def test_header_temperature_is_replaced_once():
    print("drift: setting the header to -40 C")
    text = drift.header_at(HEADER, -40)
    assert ".temp -40\n" in text and ".temp 125" not in text
    assert ".param vdd=1.32" in text
    with pytest.raises(SpiceError):
        drift.header_at(HEADER.replace(".temp 125\n", ""), -40)
    with pytest.raises(SpiceError):
        drift.header_at(HEADER + ".temp 27\n", -40)


def test_cell_includes_are_dropped():
    deck = "calibration\n.include circuits/bias.sp\n.include circuits/trim_dac.sp\n.option num_threads=1\n"
    text = drift.without_cells(deck)
    assert "circuits/" not in text
    assert text.startswith("calibration\n") and ".option num_threads=1" in text


def test_run_temperature_is_read_and_checked(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    assert drift.run_temperatures(log.read_text()) == [-40.0]
    drift.check_temperature(log, -40)
    with pytest.raises(SpiceError, match="ran at -40"):
        drift.check_temperature(log, 125)
    log.write_text("no analysis here\n")
    with pytest.raises(SpiceError, match="no analysis temperature"):
        drift.check_temperature(log, -40)
