"""Model bench arithmetic."""

import numpy as np
import pytest

from atrimscfilter import model_bench
from atrimscfilter.design import load_counts


def tone(gain, offset=0.0, count=16):
    n = np.arange(count)
    return gain * 0.3 * np.sin(2 * np.pi * 2e3 * n / 64e3 + 0.4) + offset


def test_regression_gain_of_a_known_scale():
    reference = tone(1.0)
    assert model_bench.regression_gain_db(tone(0.5, 1e-3), reference) == pytest.approx(-6.0206, abs=1e-4)
    assert model_bench.regression_gain_db(tone(2.0), reference) == pytest.approx(6.0206, abs=1e-4)


def test_regression_gain_refuses_an_inverted_output():
    with pytest.raises(model_bench.BenchError):
        model_bench.regression_gain_db(-tone(1.0), tone(1.0))


def test_regression_gain_refuses_unequal_or_short_records():
    with pytest.raises(model_bench.BenchError):
        model_bench.regression_gain_db(tone(1.0, count=15), tone(1.0))
    with pytest.raises(model_bench.BenchError):
        model_bench.regression_gain_db(tone(1.0, count=3), tone(1.0, count=3))


def test_residual_gain_error_leaves_the_finite_gain_out():
    beta = 20 / 49
    gain = 1 / (1 + 1 / (1000 * beta))
    assert model_bench.residual_gain_error(gain, 1000, beta) == pytest.approx(0.0, abs=1e-12)
    assert model_bench.residual_gain_error(0.99 * gain, 1000, beta) == pytest.approx(0.01, abs=1e-12)


def test_class_beta_from_the_counts():
    counts = load_counts()
    assert model_bench.class_beta(counts, "h") == 1.0
    assert model_bench.class_beta(counts, "r") == pytest.approx(20 / (20 + 20 + 7 + 2))
    assert model_bench.class_beta(counts, "s") == pytest.approx(20 / (20 + 3 + 18 + 8))


def blocks(s_scale=1.0):
    figures = {f"gm_{tail}": 1e-6 * tail for tail in (7, 6, 4)}
    for cls, tail in model_bench.CLASS_TAILS.items():
        figures[f"gm_cell_{cls}"] = 1e-6 * tail
    figures["gm_cell_s"] *= s_scale
    figures["slew_r"] = 1e5
    figures["slew_s"] = 6 / 7 * 1e5 * model_bench.R_OVER_S_LOAD * s_scale
    return figures


def test_class_figures_at_design_and_one_tail_unit_short():
    design = model_bench.class_figures(blocks())
    assert design["s_gm_pct"] == pytest.approx(0.0, abs=1e-9)
    assert design["s_slew_pct"] == pytest.approx(0.0, abs=1e-9)
    short = model_bench.class_figures(blocks(5 / 6))
    assert short["s_gm_pct"] == pytest.approx(-16.667, abs=1e-3)
    assert short["s_slew_pct"] == pytest.approx(-16.667, abs=1e-3)
    assert short["r_gm_pct"] == pytest.approx(0.0, abs=1e-9)


def test_class_figures_need_every_block_figure():
    figures = blocks()
    del figures["slew_r"]
    with pytest.raises(KeyError):
        model_bench.class_figures(figures)
