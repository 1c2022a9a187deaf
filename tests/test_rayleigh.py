"""Rayleigh bound coverage."""

import numpy as np
import pytest

from atrimscfilter import design
from atrimscfilter.rayleigh import rayleigh_coverage

# 20,000 trials put about 45 and 15 trials beyond the two bounds, enough to see a bound that is
# twice too wide or too narrow, and they run in about 2 s on one core
TRIALS = 20000
CHUNK = 2000
SEED = 1
MOST_BEYOND = 0.005
FEWEST_BEYOND = 0.0002


@pytest.fixture(scope="module")
def counts():
    return design.load_counts()


def monte_carlo(counts, ratio_sigma):
    """Largest passband deviation in dB and smallest image rejection in dB of every trial."""
    rng = np.random.default_rng(SEED)
    nominal = np.array([counts.b, counts.c1, counts.c2, *counts.e0, *counts.e1]) / design.GRID
    bands = {"pass": design.band_grid(0, design.PASS_EDGE, design.REPORT_POINTS),
             "image": design.band_grid(design.IMAGE_EDGE, design.OUTPUT_RATE / 2, design.REPORT_POINTS)}
    powers = {name: np.stack([design.inverse_z(freqs) ** k for k in range(6)]) for name, freqs in bands.items()}

    deviation, rejection = [], []
    for _ in range(TRIALS // CHUNK):
        # Scale every coefficient by its own ratio error
        scaled = nominal * (1 + ratio_sigma * rng.normal(size=(CHUNK, 9)))
        taps = np.empty((CHUNK, 6))
        taps[:, 0::2] = scaled[:, 3:6]
        taps[:, 1::2] = scaled[:, 6:9]
        numerator = scaled[:, :1] * taps
        denominator = np.zeros((CHUNK, 5))
        denominator[:, 0] = 1.0
        denominator[:, 2] = scaled[:, 1]
        denominator[:, 4] = scaled[:, 2]

        # Take the band extremes of |H| / 2 in dB
        gain = {name: np.abs(numerator @ power / (denominator @ power[:5])) / design.PASS_GAIN
                for name, power in powers.items()}
        deviation.append(np.maximum(20 * np.log10(gain["pass"].max(axis=1)),
                                    -20 * np.log10(gain["pass"].min(axis=1))))
        rejection.append(-20 * np.log10(gain["image"].max(axis=1)))
    return np.concatenate(deviation), np.concatenate(rejection)


def test_coverage_of_five_rayleigh_sigmas():
    assert rayleigh_coverage(5.0) == pytest.approx(0.9953, abs=1e-4)

    # Check the closed form against drawn Rayleigh samples
    samples = np.random.default_rng(3).rayleigh(size=200000)
    assert np.mean(samples < 5 * np.std(samples)) == pytest.approx(rayleigh_coverage(5.0), abs=5e-4)


def test_bound_against_monte_carlo(counts):
    bound = design.rayleigh_bound(counts)
    deviation, rejection = monte_carlo(counts, ratio_sigma=0.001)
    beyond = {"pass": np.mean(deviation > bound["pass_bound_db"]),
              "image": np.mean(rejection < bound["image_bound_db"])}
    print(f"{TRIALS} trials: {beyond['pass']:.3%} beyond {bound['pass_bound_db']:.4f} dB, "
          f"{beyond['image']:.3%} beyond {bound['image_bound_db']:.3f} dB")

    # The bound states a coverage of 0.995, so at most 0.5% of trials may pass it anywhere in a band.
    # It must not be loose either, because a bound that hardly any trial reaches has too large a sigma
    # or sigma count. A doubled one leaves none of the 20,000 trials beyond it.
    for band, fraction in beyond.items():
        assert fraction <= MOST_BEYOND, f"{band} bound too narrow"
        assert fraction >= FEWEST_BEYOND, f"{band} bound too wide"
