"""Record reading and command-line tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from atrimscfilter import design, measure
from atrimscfilter.measure import MeasureError

CASES = Path(__file__).parent / "cases"
STREAM = measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS


def test_reads_an_ngspice_record():
    record = measure.read_record(CASES / "wrdata_format.dat", STREAM)
    assert set(record) == {"time", *STREAM}
    assert record["time"][0] == 0.0
    assert np.all(np.diff(record["time"]) > 0)
    assert record["v(xinp)"][0] == pytest.approx(0.6)


def test_column_names_ignore_case(tmp_path):
    text = (CASES / "wrdata_format.dat").read_text().replace("v(outp)", "V(OUTP)", 1)
    (tmp_path / "upper.dat").write_text(text)
    assert "v(outp)" in measure.read_record(tmp_path / "upper.dat", STREAM)


@pytest.mark.parametrize("name, message", [
    ("garbled_line.dat", r"garbled_line.dat:5: 3 fields where the header has 5"),
    ("non_numeric.dat", r"non_numeric.dat:4: non-numeric field"),
    ("nan_value.dat", r"nan_value.dat:4: NaN or infinite value"),
    ("missing_column.dat", r"missing column\(s\) v\(outn\)"),
    ("time_backwards.dat", r"time_backwards.dat:5: time goes backwards"),
    ("no_header.dat", r"first column must be time"),
])
def test_broken_records_fail_clearly(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_record(CASES / name, STREAM)


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_record(CASES / "absent.dat", STREAM)


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    with pytest.raises(MeasureError, match="empty file"):
        measure.read_record(tmp_path / "empty.dat", STREAM)


def test_record_shorter_than_the_window_fails():
    record = measure.read_record(CASES / "wrdata_format.dat", STREAM)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.measure_tone(record)
    with pytest.raises(MeasureError, match="truncated record"):
        measure.measure_tone(record, start=20e-6, length=0.5e-3)


def long_record(path, end):
    time = np.linspace(0, end, int(end / 1e-6) + 1)
    x = 0.3 * np.sin(2 * np.pi * 2e3 * time)
    columns = {"v(xinp)": 0.6 + x / 2, "v(xinn)": 0.6 - x / 2, "v(outp)": 0.6 + x / 2, "v(outn)": 0.6 - x / 2}
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for k, t in enumerate(time):
            handle.write(" ".join(f"{v:.9e}" for v in [t] + [c[k] for c in columns.values()]) + "\n")
    return path


def test_truncated_multitone_record_fails(tmp_path, capsys):
    path = long_record(tmp_path / "short.dat", 0.8e-3)
    assert measure.main(["multitone", str(path)]) == 1
    assert "truncated record" in capsys.readouterr().err


def test_record_cut_inside_a_line_fails(tmp_path, capsys):
    path = long_record(tmp_path / "cut.dat", 1.6e-3)
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    assert measure.main(["tone", str(path)]) == 1
    assert "garbled or cut line" in capsys.readouterr().err


def test_tone_window_that_misses_whole_periods_fails(tmp_path):
    path = long_record(tmp_path / "tone.dat", 1.6e-3)
    record = measure.read_record(path, STREAM)
    with pytest.raises(MeasureError, match="whole number of periods"):
        measure.measure_tone(record, length=0.4e-3)


def test_frame_before_reset_release_fails(tmp_path):
    record = measure.read_record(long_record(tmp_path / "tone.dat", 1.6e-3), STREAM)
    with pytest.raises(MeasureError, match="before reset release"):
        measure.measure_tone(record, measure.Timing(first_slot=5e-6))


def test_command_prints_named_figures(tmp_path):
    path = long_record(tmp_path / "tone.dat", 1.6e-3)
    result = subprocess.run([sys.executable, "-m", "atrimscfilter.measure", "tone", str(path)], cwd=design.ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["image_rej_db", "thd_db", "thd_samples_db", "gain_2k_db"]
    for line in result.stdout.splitlines():
        float(line.split(" = ")[1])


@pytest.mark.parametrize("kind", ["multitone", "tone", "cal"])
def test_command_fails_on_a_missing_file(kind, capsys):
    assert measure.main([kind, str(CASES / "absent.dat")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_command_fails_on_a_missing_cal_column(capsys):
    assert measure.main(["cal", str(CASES / "wrdata_format.dat")]) == 1
    assert "missing column(s) v(rst_n)" in capsys.readouterr().err
