"""Noise estimate: weights, arithmetic and broken inputs."""

import re
from pathlib import Path

import pytest

from atrimscfilter import design, noise
from atrimscfilter.netlist import SUMMERS

ROOT = Path(__file__).resolve().parents[1]
CLASSES = ("h", "hs", "r", "s0", "s1")


@pytest.fixture(scope="module")
def counts():
    return design.load_counts()


def write_cells(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def uniform(value=100e-6):
    return {f"{kind}_{part}": value for kind in CLASSES for part in ("sampled", "hold")}


def test_deck_weights_follow_the_design(counts):
    text = (ROOT / "benches" / "noise.sp").read_text()
    tags = {"summer_rec": "xr", "summer_s0": "xs0", "summer_s1": "xs1"}
    for summer, instance in tags.items():
        for _, coefficient, _ in SUMMERS[summer]["branches"]:
            ratio = abs(counts.named()[coefficient]) / design.GRID
            for side in "pn":
                pattern = rf"(\d+(?:\.\d+)?)\*\(v\({instance}\.{coefficient}_{side}\)"
                found = re.findall(pattern, text)
                assert found and float(found[0]) == pytest.approx(ratio), (summer, coefficient, side)


def test_known_answer_with_unit_gains(tmp_path, counts):
    # Every class at 100 uV in both parts; unit gains on every cell
    figures = noise.read_cells(write_cells(tmp_path / "cells.txt", uniform()))
    gains = dict.fromkeys(noise.CELL_CLASSES, 1.0)
    rms, shares = noise.output_noise(figures, counts, gains)
    per_cell = 2 * (100e-6) ** 2
    expected = (8 * per_cell / 2) ** 0.5
    assert rms == pytest.approx(expected, rel=1e-9)
    assert sum(shares.values()) == pytest.approx(100)


def test_hold_part_counts_in_full(tmp_path, counts):
    # A summer's hold figure adds its own power, with no feedback-factor scaling
    values = uniform(0.0)
    values["r_hold"] = 300e-6
    gains = dict.fromkeys(noise.CELL_CLASSES, 1.0)
    rms, shares = noise.output_noise(noise.read_cells(write_cells(tmp_path / "cells.txt", values)), counts, gains)
    assert rms == pytest.approx(300e-6 / 2 ** 0.5, rel=1e-9)
    assert shares["R"] == pytest.approx(100)


def test_largest_share_in_both_orders(tmp_path, counts):
    low, high = uniform(), uniform()
    low["h_sampled"], high["h_sampled"] = 50e-6, 400e-6
    gains = dict.fromkeys(noise.CELL_CLASSES, 1.0)
    rms_low, _ = noise.output_noise(noise.read_cells(write_cells(tmp_path / "a.txt", low)), counts, gains)
    rms_high, shares = noise.output_noise(noise.read_cells(write_cells(tmp_path / "b.txt", high)), counts, gains)
    assert rms_high > rms_low
    assert max(shares, key=shares.get) in ("H1", "H2", "H3")


def test_missing_figure_fails(tmp_path):
    values = uniform()
    del values["s1_hold"]
    with pytest.raises(noise.NoiseError, match="s1_hold"):
        noise.read_cells(write_cells(tmp_path / "cells.txt", values))


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("h_sampled = 1e-4\nthis is not a figure\n")
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.read_cells(path)
    path.write_text("h_sampled = nan\n")
    with pytest.raises(noise.NoiseError, match="not a noise figure"):
        noise.read_cells(path)
    with pytest.raises(noise.NoiseError, match="not found"):
        noise.read_cells(tmp_path / "absent.txt")


def test_command_fails_on_a_missing_file(tmp_path):
    assert noise.main([str(tmp_path / "absent.txt")]) == 1
