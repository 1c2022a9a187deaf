"""Filter design tests."""

import json
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy.signal import lfilter

from atrimscfilter import design

ROOT = design.ROOT


@pytest.fixture(scope="module")
def counts():
    return design.load_counts()


@pytest.fixture(scope="module")
def record():
    return json.loads((ROOT / design.JSON_PATH).read_text())


def upsample(x):
    stuffed = np.zeros(2 * len(x))
    stuffed[0::2] = x
    return stuffed


def test_polyphase_form_equals_prototype():
    prototype = design.Prototype(gain=0.21, zero_angle=2.59, a1=-0.54, a2=0.31)
    c1, c2, numerator = design.polyphase(prototype.numerator(), prototype.denominator())
    freqs = np.linspace(0, 32e3, 513)

    # Compare N/D with P(z)/Q(z^2) at 64 kHz
    direct = design.rational_response(prototype.numerator(), prototype.denominator(), freqs)
    split = design.rational_response(numerator, [1.0, 0.0, c1, 0.0, c2], freqs)
    assert np.allclose(split, direct, rtol=1e-12, atol=1e-14)
    assert c2 == pytest.approx(prototype.a2 ** 2)
    assert c1 == pytest.approx(2 * prototype.a2 - prototype.a1 ** 2)


def test_slot_table_and_recursion_equal_the_transfer_function(counts):
    x = np.random.default_rng(7).normal(size=64)

    # Run the same input three ways
    slots = design.run_slots(counts, x)
    recursion = design.polyphase_output(counts, x)
    direct = lfilter(counts.numerator(), counts.denominator(), upsample(x))
    assert np.allclose(slots, recursion, atol=1e-12)
    assert np.allclose(recursion, direct, atol=1e-12)


def test_phase_indices_are_not_interchangeable(counts):
    swapped = design.Counts(counts.b, counts.c1, counts.c2, counts.e1, counts.e0)
    x = np.random.default_rng(8).normal(size=32)
    direct = lfilter(counts.numerator(), counts.denominator(), upsample(x))
    assert not np.allclose(design.polyphase_output(swapped, x), direct, atol=1e-3)


def test_quantized_design_meets_targets(counts):
    figures = design.band_figures(counts.numerator(), counts.denominator())
    print(f"ripple {figures['ripple_db']:.4f} dB, attenuation {figures['attenuation_db']:.2f} dB")
    assert figures["ripple_db"] < design.RIPPLE_TARGET_DB
    assert figures["attenuation_db"] >= design.ATTENUATION_TARGET_DB
    assert design.max_state_gain(counts) <= design.STATE_PEAK / design.INPUT_PEAK

    # Check the passband gain of 2 at DC directly from the counts
    dc = design.rational_response(counts.numerator(), counts.denominator(), [0.0])[0]
    assert abs(dc) == pytest.approx(2.0, abs=0.03)


def test_counts_are_integers_on_the_grid(record, counts):
    for name, count in counts.named().items():
        assert isinstance(count, int)
        assert record["coefficients"][name] == pytest.approx(count / design.GRID)
    assert record["array_units_per_side"] == sum(abs(c) for c in counts.named().values())


@pytest.mark.parametrize("c1, c2", [(7, 2), (-5, 3), (12, 1), (0, 0), (3, -2)])
def test_swing_minimum_matches_dense_grid(c1, c2):
    u = np.exp(-1j * np.linspace(0, 2 * np.pi, 200001))
    dense = np.min(np.abs(1 + c1 / 20 * u + c2 / 20 * u ** 2))
    assert design.min_recursion_magnitude(c1 / 20, c2 / 20) == pytest.approx(dense, rel=1e-6)


def test_state_gain_over_input_band(counts):
    freqs = np.linspace(0, 32e3, 20001)
    gain = np.abs(design.rational_response([counts.b / design.GRID], counts.recursion(), freqs,
                                           rate=design.INPUT_RATE))
    assert design.max_state_gain(counts) == pytest.approx(gain.max(), rel=1e-6)


def test_noise_gains(counts):
    gains = design.noise_gains(counts)
    print(gains)
    assert gains["S0"] == pytest.approx(1.0) and gains["S1"] == pytest.approx(1.0)

    # A unit in R is a unit added to w[m], so its gain is the energy of the w-to-y response
    impulse = np.zeros(200)
    impulse[0] = 1.0
    w = lfilter([1.0], counts.recursion(), impulse)
    e0, e1 = counts.phases()
    energy = np.sum(lfilter(e0, [1.0], w) ** 2) + np.sum(lfilter(e1, [1.0], w) ** 2)
    assert gains["R"] == pytest.approx(energy, rel=1e-9)

    # H5 reaches only the e12 tap
    assert gains["H5"] == pytest.approx(e1[2] ** 2, rel=1e-9)


def test_injection_outside_valid_slot_is_refused(counts):
    with pytest.raises(ValueError):
        design.run_slots(counts, np.zeros(4), injection=("R", 2, 1.0))


def test_rayleigh_bound_agrees_with_monte_carlo(counts):
    freqs = np.array([3e3, 28e3])
    response, terms = design.coefficient_terms(counts, freqs)
    predicted = design.deviation_sigma(terms)

    # Perturb every coefficient by 0.1% and take the spread of |dH|
    rng = np.random.default_rng(11)
    deviations = []
    for _ in range(4000):
        scale = 1 + design.RATIO_SIGMA * rng.normal(size=9)
        b = counts.b / 20 * scale[0]
        c1, c2 = counts.c1 / 20 * scale[1], counts.c2 / 20 * scale[2]
        taps = np.empty(6)
        taps[0::2] = np.array(counts.e0) / 20 * scale[3:6]
        taps[1::2] = np.array(counts.e1) / 20 * scale[6:9]
        varied = design.rational_response(b * taps, [1, 0, c1, 0, c2], freqs)
        deviations.append(np.abs(varied - response))
    spread = np.std(np.array(deviations), axis=0)
    print(f"Monte Carlo sigma {spread}, predicted {predicted}")
    assert np.allclose(spread, predicted, rtol=0.05)


def test_deviation_sigma_limits():
    sigma = design.RATIO_SIGMA

    # A circular deviation gives the Rayleigh sigma, a deviation along one axis the half-normal one
    circular = design.deviation_sigma({"a": np.array([1.0 + 0j]), "b": np.array([1j])})
    assert circular[0] == pytest.approx(sigma * np.sqrt((4 - np.pi) / 2), rel=1e-9)
    single = design.deviation_sigma({"a": np.array([1.0 + 0j])})
    assert single[0] == pytest.approx(sigma * np.sqrt(1 - 2 / np.pi), rel=1e-9)


def test_rayleigh_figures_meet_the_specification(counts):
    bound = design.rayleigh_bound(counts)
    assert bound["pass_bound_db"] <= 0.25
    assert bound["image_bound_db"] >= 40


def test_summer_arrays_match_the_design(counts):
    from atrimscfilter.netlist import SUMMERS, summer_paths
    for name, path in summer_paths().items():
        text = (ROOT / path).read_text()
        lines = text.splitlines()
        assert lines[0].startswith("*") and "generated" in lines[1].lower() and design.COMMAND in lines[1]
        assert " m=" not in text

        # Count the unit capacitors of every branch, both sides, and the feedback capacitor
        for _, coefficient, _ in SUMMERS[name]["branches"]:
            count = counts.named()[coefficient]
            for side in "pn":
                units = re.findall(rf"^x{coefficient}{side}u\d+ \S+ {coefficient}_{side} cap_cmim w=8.6u l=8.6u",
                                   text, re.M)
                assert len(units) == abs(count)
        for side in "pn":
            assert len(re.findall(rf"^xcf{side}\d+ \S+ cf{side} cap_cmim w=8.6u l=8.6u", text, re.M)) == design.GRID


def test_summer_signs_follow_the_coefficients(counts):
    from atrimscfilter.netlist import summer_paths
    text = (ROOT / summer_paths()["summer_rec"]).read_text()

    # A positive coefficient samples the same side, a negative one the other side
    assert re.search(r"^xinbp i0p b_p ", text, re.M)
    assert re.search(r"^xinc1p i1n c1_p ", text, re.M)
    assert re.search(r"^xinc2p i2n c2_p ", text, re.M)


def test_generated_files_are_up_to_date():
    result = subprocess.run([sys.executable, "-m", "atrimscfilter.design", "--check"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0


def test_check_fails_on_a_stale_file(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / design.JSON_PATH).write_bytes((ROOT / design.JSON_PATH).read_bytes())
    (tmp_path / "circuits" / "summer_rec.sp").write_text("* Recursion summer R\n")
    result = subprocess.run([sys.executable, "-m", "atrimscfilter.design", "--check", "--root", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "summer_rec.sp" in result.stderr


def test_rayleigh_command_prints_two_figures(counts):
    result = subprocess.run([sys.executable, "-m", "atrimscfilter.rayleigh"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    print(result.stdout)
    lines = result.stdout.splitlines()
    assert len(lines) == 4

    # Two figures, then the coverage in prose with no other name = value line
    names = [re.fullmatch(r"(\w+) = (-?[0-9.]+)", line).groups() for line in lines[:2]]
    bound = design.rayleigh_bound(counts)
    assert [name for name, _ in names] == ["pass_bound_db", "image_bound_db"]
    for name, value in names:
        assert float(value) == pytest.approx(bound[name], abs=1e-4)
    assert not any("=" in line for line in lines[2:])
    assert "probability 0.995 at each frequency" in lines[3]


def test_rayleigh_command_fails_without_coefficients(tmp_path):
    result = subprocess.run([sys.executable, "-m", "atrimscfilter.rayleigh", "--coefficients",
                             str(tmp_path / "none.json")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr
