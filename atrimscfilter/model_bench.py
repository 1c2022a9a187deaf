"""Model bench: block parameters, the model and the transistor filter core at one corner."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from atrimscfilter import model, spice
from atrimscfilter.design import GRID, ROOT, load_counts, polyphase_output
from atrimscfilter.measure import INPUT_COLUMNS, OUTPUT_COLUMNS, MeasureError, Timing, read_record, stream_samples

BENCHES = ROOT / "benches" / "model"
BLOCK_DECKS = ("ota_params", "reference_params", "cell_h", "cell_hs", "cell_r", "cell_s")
CORE_DECK = "core_tone"
CORE_RECORD = "core_tone.dat"

# Class of each cell and its designed tail in Iu
CLASS_TAILS = {"r": 7, "h": 7, "hs": 4, "s": 6}

# Slewing load of R over that of S0 before the multiplexer joins, from the designed capacitor areas
R_OVER_S_LOAD = 1.837

# Record of the transistor run: 11 frames of input fill the 0.4 ms run
FRAMES = 11
WINDOW_START = 0.2e-3
WINDOW_END = 0.4e-3


class BenchError(Exception):
    pass


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def class_beta(counts, cls):
    """Feedback factor of each class in its transfer slot, from the capacitor counts alone."""
    if cls in ("h", "hs"):
        return 1.0
    if cls == "r":
        return GRID / (GRID + counts.b + counts.c1 + counts.c2)
    return GRID / (GRID + sum(counts.e0))


def residual_gain_error(gain, a0, beta):
    """Gain error of a cell beyond its OTA's finite gain, so that the model's static gain equals `gain`."""
    return 1.0 - gain * (1.0 + 1.0 / (a0 * beta))


def model_parameters(blocks, counts, vdd, temp_c):
    """Parameter set of the model from the block benches' figures."""
    parameters = {
        "vdd": vdd, "temp_c": temp_c, "period": model.PERIOD, "vref": model.VREF,
        "c_cal": blocks["c_cal"], "unit_current": blocks["lsb_current"],
        "base_units": blocks["base_units_end"], "cmp_offset": 0.0,
    }
    for cls, tail in CLASS_TAILS.items():
        a0 = blocks[f"a0_{tail}"]
        beta = class_beta(counts, cls)
        parameters[f"a0_{cls}"] = a0
        parameters[f"gm_{cls}"] = blocks[f"gm_cell_{cls}"]
        parameters[f"slew_{cls}"] = blocks[f"slew_{cls}"]
        parameters[f"cload_{cls}"] = blocks[f"cload_{cls}"]
        parameters[f"gain_err_{cls}"] = residual_gain_error(blocks[f"gain_{cls}"], a0, beta)
    return parameters


def class_figures(blocks):
    """Each OTA class's gm in its cell against a bare OTA of its designed tail, and the S class's slew rate.

    The S class's slew rate is held against R's, scaled by the designed tails and slewing loads, because R
    shares the bias and the OTA design but not the summers' tail.
    """
    figures = {}
    for cls, tail in CLASS_TAILS.items():
        figures[f"{cls}_gm_pct"] = 100 * (blocks[f"gm_cell_{cls}"] / blocks[f"gm_{tail}"] - 1)
    design_slew = CLASS_TAILS["s"] / CLASS_TAILS["r"] * blocks["slew_r"] * R_OVER_S_LOAD
    figures["s_slew_pct"] = 100 * (blocks["slew_s"] / design_slew - 1)
    return figures


def regression_gain_db(measured, reference):
    """Gain of `measured` against `reference` by a least-squares fit of a scale and an offset."""
    measured, reference = np.asarray(measured, float), np.asarray(reference, float)
    if measured.shape != reference.shape or measured.size < 4:
        raise BenchError(f"cannot compare {measured.size} samples with {reference.size}")
    columns = np.column_stack([reference, np.ones_like(reference)])
    scale = np.linalg.lstsq(columns, measured, rcond=None)[0][0]
    if not scale > 0:
        raise BenchError(f"the fitted gain {scale:g} is not positive (inverted or missing output)")
    return 20 * np.log10(scale)


def window_indices(timing, count):
    times = timing.output_times(count)
    indices = np.flatnonzero((times >= WINDOW_START) & (times < WINDOW_END))
    if indices.size < 8:
        raise BenchError(f"only {indices.size} output samples fall in {WINDOW_START:g} to {WINDOW_END:g} s")
    return indices


def run_blocks(environment, log):
    figures = {}
    for name in BLOCK_DECKS:
        log(f"model_bench: block deck {name}")
        figures.update(spice.run_deck(BENCHES / f"{name}.sp", environment.directory / name,
                                      environment.header, environment.netlist))
    return figures


def run_core(environment, log):
    log(f"model_bench: transistor filter core, {WINDOW_END * 1e3:g} ms of the 2 kHz tone")
    run_dir = environment.directory / CORE_DECK
    deck = BENCHES / f"{CORE_DECK}.sp"

    # Include filter_core, a level above the listed cells, after the title line
    title, body = deck.read_text().split("\n", 1)
    text = f'{title}\n.include "{ROOT / "circuits" / "filter_core.sp"}"\n{body}'
    before = cpu_of_children()
    spice.run_deck(deck, run_dir, environment.header, environment.netlist, expect=("core_points",), text=text)
    cpu = cpu_of_children() - before
    record = read_record(run_dir / CORE_RECORD, INPUT_COLUMNS + OUTPUT_COLUMNS)
    timing = Timing()
    inputs = stream_samples(record, timing, FRAMES)
    outputs = stream_samples(record, timing, 2 * FRAMES, inputs=False)
    return inputs, outputs, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrimscfilter.model_bench", description=__doc__)
    parser.add_argument("--blocks-only", action="store_true",
                        help="run the block decks and print the model's parameters and class figures only")
    args = parser.parse_args(argv)

    def log(text):
        print(text, flush=True)

    try:
        environment = spice.signoff_environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        counts = load_counts()

        # Block parameters at this corner
        blocks = run_blocks(environment, log)
        parameters = model_parameters(blocks, counts, vdd, temp_c)
        params_path = environment.directory / "model_params.txt"
        model.write_params(params_path, parameters, counts)
        log(f"model_bench: wrote {params_path}")
        if args.blocks_only:
            for name, value in class_figures(blocks).items():
                print(f"{name} = {value:.7g}")
            for name in model.PARAMETER_NAMES:
                print(f"{name} = {parameters[name]:.7g}")
            return 0

        # Transistors at the calibrated bias
        inputs, transistor, transistor_cpu = run_core(environment, log)

        # Model on the same input, at the same bias, then with its own calibration
        log("model_bench: model in Icarus")
        vvp = model.compile_model(environment.directory / "model_build")
        fixed = model.run_model(vvp, parameters, inputs, environment.directory / "model_fixed", counts,
                                fixed_bias=True)
        calibrated = model.run_model(vvp, parameters, inputs, environment.directory / "model_cal", counts)
        cal = model.calibration_result(calibrated)

        # Compare the 2 kHz gain over the same window
        window = window_indices(fixed.timing, 2 * FRAMES)
        designed = polyphase_output(counts, inputs)[window]
        gain_model = regression_gain_db(fixed.samples[:2 * FRAMES][window], designed)
        gain_transistor = regression_gain_db(transistor[window], designed)
        agree = regression_gain_db(transistor[window], fixed.samples[:2 * FRAMES][window])
    except (spice.SpiceError, model.ModelError, MeasureError, BenchError, KeyError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1

    target = parameters["c_cal"] * parameters["vref"] / parameters["period"]
    figures = {
        "gain_agree_db": abs(agree),
        "gain_model_db": gain_model,
        "gain_transistor_db": gain_transistor,
        "transistor_cpu_s": transistor_cpu,
        "model_cpu_s": fixed.cpu_seconds,
        "speed_ratio": transistor_cpu / max(fixed.cpu_seconds, 1e-3),
        "model_code": cal["code"],
        "model_cal_cycles": cal["cycles"],
        "model_bias_err_pct": 100 * (cal["master_current"] / target - 1),
    }
    figures.update(class_figures(blocks))
    for cls in CLASS_TAILS:
        figures[f"gain_err_{cls}"] = parameters[f"gain_err_{cls}"]
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
