"""Interpolator filter design."""

import argparse
import itertools
import json
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.signal import lfilter
from scipy.special import ellipe

OUTPUT_RATE = 64e3
INPUT_RATE = 32e3
PASS_EDGE = 6.4e3
IMAGE_EDGE = 25.6e3
PASS_GAIN = 2.0
RIPPLE_TARGET_DB = 0.1
ATTENUATION_TARGET_DB = 45.0
GRID = 20

# The summers carry most of the output noise, so their unit has 1.5 times the area of the 7u unit
# of the half-delay cells, and their tails grow with it.
UNIT = "cap_cmim w=8.6u l=8.6u"
INPUT_PEAK = 0.3
STATE_PEAK = 0.42
RATIO_SIGMA = 1e-3
BOUND_SIGMAS = 5.0

FIT_POINTS = 256
REPORT_POINTS = 2049
COMMAND = "python -m atrimscfilter.design"
ROOT = Path(__file__).resolve().parents[1]
JSON_PATH = Path("design/coefficients.json")

CELLS = ("R", "H1", "H2", "H3", "H4", "H5", "S0", "S1")
# Phase in which each cell's output is valid: 0 for slot A, 1 for slot B
VALID_PHASE = {"R": 1, "H1": 0, "H2": 1, "H3": 0, "H4": 1, "H5": 0, "S0": 0, "S1": 1}

PASS_TOLERANCE = 10 ** (RIPPLE_TARGET_DB / 20) - 1
IMAGE_TOLERANCE = 10 ** (-ATTENUATION_TARGET_DB / 20)


@dataclass(frozen=True)
class Prototype:
    gain: float
    zero_angle: float
    a1: float
    a2: float

    def numerator(self):
        pair = [1.0, -2.0 * np.cos(self.zero_angle), 1.0]
        return self.gain * np.convolve([1.0, 1.0], pair)

    def denominator(self):
        return np.array([1.0, self.a1, self.a2])


@dataclass(frozen=True)
class Counts:
    b: int
    c1: int
    c2: int
    e0: tuple
    e1: tuple

    def named(self):
        names = {"b": self.b, "c1": self.c1, "c2": self.c2}
        names.update({f"e0{k}": count for k, count in enumerate(self.e0)})
        names.update({f"e1{k}": count for k, count in enumerate(self.e1)})
        return names

    def recursion(self):
        return np.array([1.0, self.c1 / GRID, self.c2 / GRID])

    def phases(self):
        return np.array(self.e0) / GRID, np.array(self.e1) / GRID

    def numerator(self):
        taps = np.empty(6)
        taps[0::2] = self.e0
        taps[1::2] = self.e1
        return (self.b / GRID) * taps / GRID

    def denominator(self):
        return np.array([1.0, 0.0, self.c1 / GRID, 0.0, self.c2 / GRID])

    @classmethod
    def from_json(cls, data):
        counts = data["counts"]
        return cls(int(counts["b"]), int(counts["c1"]), int(counts["c2"]),
                   tuple(int(v) for v in counts["e0"]), tuple(int(v) for v in counts["e1"]))


def load_counts(path=None):
    path = Path(path) if path else ROOT / JSON_PATH
    if not path.is_file():
        raise FileNotFoundError(f"coefficient file {path} not found; run {COMMAND}")
    return Counts.from_json(json.loads(path.read_text()))


# Frequency grids and responses

def band_grid(low, high, points):
    return np.linspace(low, high, points)


def inverse_z(freqs, rate=OUTPUT_RATE):
    return np.exp(-2j * np.pi * np.asarray(freqs) / rate)


def polynomial(coefficients, zinv):
    return np.polyval(np.asarray(coefficients)[::-1], zinv)


def rational_response(numerator, denominator, freqs, rate=OUTPUT_RATE):
    zinv = inverse_z(freqs, rate)
    return polynomial(numerator, zinv) / polynomial(denominator, zinv)


def polyphase(numerator, denominator):
    mirrored = np.asarray(denominator) * (-1.0) ** np.arange(len(denominator))
    product = np.convolve(denominator, mirrored)
    return product[2], product[4], np.convolve(numerator, mirrored)


def band_errors(pass_magnitude, image_magnitude):
    pass_error = np.max(np.abs(pass_magnitude / PASS_GAIN - 1), axis=-1) / PASS_TOLERANCE
    image_error = np.max(image_magnitude / PASS_GAIN, axis=-1) / IMAGE_TOLERANCE
    return np.maximum(pass_error, image_error)


def min_recursion_magnitude(c1, c2):
    # Minimize |1 + c1 u + c2 u^2|^2 on the unit circle exactly; it is a quadratic in cos(omega)
    def squared(x):
        return 1 + c1 ** 2 + c2 ** 2 - 2 * c2 + 2 * c1 * (1 + c2) * x + 4 * c2 * x ** 2

    candidates = [-1.0, 1.0]
    if c2 > 0:
        vertex = -c1 * (1 + c2) / (4 * c2)
        if -1 < vertex < 1:
            candidates.append(vertex)
    return np.sqrt(max(0.0, min(squared(x) for x in candidates)))


def swing_limited_count(c1, c2):
    limit = STATE_PEAK / INPUT_PEAK * min_recursion_magnitude(c1 / GRID, c2 / GRID) * GRID
    return int(np.floor(limit + 1e-9))


def is_stable(c1, c2):
    roots = np.roots([1.0, c1 / GRID, c2 / GRID])
    return bool(np.all(np.abs(roots) < 1))


# Continuous prototype

def fit_prototype():
    pass_zinv = inverse_z(band_grid(0, PASS_EDGE, FIT_POINTS))
    image_zinv = inverse_z(band_grid(IMAGE_EDGE, OUTPUT_RATE / 2, FIT_POINTS))

    def errors(x):
        prototype = Prototype(*x)
        numerator, denominator = prototype.numerator(), prototype.denominator()
        pass_magnitude = np.abs(polynomial(numerator, pass_zinv) / polynomial(denominator, pass_zinv))
        image_magnitude = np.abs(polynomial(numerator, image_zinv) / polynomial(denominator, image_zinv))
        return np.concatenate([np.abs(pass_magnitude / PASS_GAIN - 1) / PASS_TOLERANCE,
                               image_magnitude / PASS_GAIN / IMAGE_TOLERANCE])

    # Start from a fixed lattice of pole and zero positions so that the fit is repeatable
    best = None
    for radius, angle, zero_angle in itertools.product((0.4, 0.55, 0.7), (0.3, 0.6, 0.9, 1.2),
                                                       (0.8 * np.pi, 0.85 * np.pi, 0.9 * np.pi)):
        a1, a2 = -2 * radius * np.cos(angle), radius ** 2
        gain = PASS_GAIN * (1 + a1 + a2) / (2 * (2 - 2 * np.cos(zero_angle)))
        start = np.array([gain, zero_angle, a1, a2])
        start = np.append(start, np.max(errors(start)))
        result = minimize(lambda v: v[4], start, method="SLSQP",
                          constraints=[{"type": "ineq", "fun": lambda v: v[4] - errors(v[:4])}],
                          bounds=[(None, None), (0.5 * np.pi, np.pi), (-1.9, 1.9), (0.0, 0.95), (0, None)],
                          options={"maxiter": 500, "ftol": 1e-12})
        score = np.max(errors(result.x[:4]))
        if best is None or score < best[0]:
            best = (score, result.x[:4])
    return Prototype(*best[1])


# Quantization on the unit-capacitor grid

def refit_numerator(start, c1, c2):
    pass_zinv = inverse_z(band_grid(0, PASS_EDGE, FIT_POINTS))
    image_zinv = inverse_z(band_grid(IMAGE_EDGE, OUTPUT_RATE / 2, FIT_POINTS))
    denominator = [1.0, 0.0, c1 / GRID, 0.0, c2 / GRID]
    pass_denominator = polynomial(denominator, pass_zinv)
    image_denominator = polynomial(denominator, image_zinv)

    def errors(taps):
        pass_magnitude = np.abs(polynomial(taps, pass_zinv) / pass_denominator) / PASS_GAIN
        image_magnitude = np.abs(polynomial(taps, image_zinv) / image_denominator) / PASS_GAIN
        return np.concatenate([(pass_magnitude - 1) / PASS_TOLERANCE, (1 - pass_magnitude) / PASS_TOLERANCE,
                               image_magnitude / IMAGE_TOLERANCE])

    initial = np.append(start, np.max(errors(start)))
    result = minimize(lambda v: v[6], initial, method="SLSQP",
                      constraints=[{"type": "ineq", "fun": lambda v: v[6] - errors(v[:6])}],
                      options={"maxiter": 500, "ftol": 1e-12})
    return result.x[:6]


def grid_objective(b, c1, c2, tap_counts, pass_zinv, image_zinv):
    powers_pass = np.stack([pass_zinv ** k for k in range(6)])
    powers_image = np.stack([image_zinv ** k for k in range(6)])
    scale = b / GRID / GRID
    pass_denominator = 1 + c1 / GRID * pass_zinv ** 2 + c2 / GRID * pass_zinv ** 4
    image_denominator = 1 + c1 / GRID * image_zinv ** 2 + c2 / GRID * image_zinv ** 4
    pass_magnitude = np.abs(scale * tap_counts @ powers_pass / pass_denominator)
    image_magnitude = np.abs(scale * tap_counts @ powers_image / image_denominator)
    return band_errors(pass_magnitude, image_magnitude)


def descend_taps(start_counts, b, c1, c2):
    pass_zinv = inverse_z(band_grid(0, PASS_EDGE, FIT_POINTS))
    image_zinv = inverse_z(band_grid(IMAGE_EDGE, OUTPUT_RATE / 2, FIT_POINTS))
    steps = np.array(list(itertools.product((-1, 0, 1), repeat=6)))
    center = np.array(start_counts, dtype=int)

    # Move to the best point of the surrounding cube until the center wins
    while True:
        candidates = center[None, :] + steps
        scores = grid_objective(b, c1, c2, candidates, pass_zinv, image_zinv)
        best = int(np.argmin(scores))
        if np.all(steps[best] == 0):
            return scores[best], center
        center = candidates[best]


def quantize(prototype):
    c1, c2, numerator = polyphase(prototype.numerator(), prototype.denominator())
    rounded = (int(np.round(c1 * GRID)), int(np.round(c2 * GRID)))

    best = None
    for d1, d2 in itertools.product(range(-2, 3), repeat=2):
        c1_count, c2_count = rounded[0] + d1, rounded[1] + d2
        if not is_stable(c1_count, c2_count):
            continue

        # Take b from the swing, refit the taps to the rounded recursion, then search the grid
        b_count = swing_limited_count(c1_count, c2_count)
        taps = refit_numerator(numerator, c1_count, c2_count)
        start = np.round(taps / (b_count / GRID) * GRID).astype(int)
        score, tap_counts = descend_taps(start, b_count, c1_count, c2_count)
        if best is None or score < best[0]:
            best = (score, b_count, c1_count, c2_count, tap_counts)

    _, b_count, c1_count, c2_count, tap_counts = best
    return Counts(b_count, c1_count, c2_count,
                  tuple(int(v) for v in tap_counts[0::2]), tuple(int(v) for v in tap_counts[1::2]))


# Figures of a design

def band_figures(numerator, denominator):
    pass_magnitude = np.abs(rational_response(numerator, denominator, band_grid(0, PASS_EDGE, REPORT_POINTS)))
    image_magnitude = np.abs(rational_response(numerator, denominator,
                                               band_grid(IMAGE_EDGE, OUTPUT_RATE / 2, REPORT_POINTS)))
    pass_db = 20 * np.log10(pass_magnitude / PASS_GAIN)
    return {
        "ripple_db": float(np.max(np.abs(pass_db))),
        "ripple_peak_to_peak_db": float(np.max(pass_db) - np.min(pass_db)),
        "attenuation_db": float(-20 * np.log10(np.max(image_magnitude) / PASS_GAIN)),
    }


def max_state_gain(counts):
    return counts.b / GRID / min_recursion_magnitude(counts.c1 / GRID, counts.c2 / GRID)


def coefficient_terms(counts, freqs):
    # Each term is coefficient * dH/dcoefficient, the response change per unit relative error
    zinv = inverse_z(freqs)
    b = counts.b / GRID
    recursion = polynomial(counts.denominator(), zinv)
    response = polynomial(counts.numerator(), zinv) / recursion
    e0, e1 = counts.phases()
    terms = {"b": response,
             "c1": -response * counts.c1 / GRID * zinv ** 2 / recursion,
             "c2": -response * counts.c2 / GRID * zinv ** 4 / recursion}
    for k in range(3):
        terms[f"e0{k}"] = b * e0[k] * zinv ** (2 * k) / recursion
        terms[f"e1{k}"] = b * e1[k] * zinv ** (2 * k + 1) / recursion
    return response, terms


def deviation_sigma(terms):
    """Standard deviation of |dH| for independent relative errors of RATIO_SIGMA on every coefficient."""
    stacked = np.stack([np.stack([term.real, term.imag]) for term in terms.values()])
    covariance = RATIO_SIGMA ** 2 * np.einsum("kif,kjf->fij", stacked, stacked)
    smaller, larger = np.linalg.eigvalsh(covariance).T

    # Take the mean of |dH| from the elliptic integral rather than the Rayleigh form, because the
    # error of b moves dH in phase with H, so dH is not circular and the Rayleigh sigma reads low
    ratio = np.divide(smaller, larger, out=np.ones_like(larger), where=larger > 0)
    mean = np.sqrt(2 * np.clip(larger, 0, None) / np.pi) * ellipe(1 - ratio)
    return np.sqrt(np.clip(larger + smaller - mean ** 2, 0, None))


def rayleigh_bound(counts):
    def bounds(freqs):
        response, terms = coefficient_terms(counts, freqs)
        sigma = deviation_sigma(terms)
        magnitude = np.abs(response)
        return magnitude - BOUND_SIGMAS * sigma, magnitude + BOUND_SIGMAS * sigma

    pass_lower, pass_upper = bounds(band_grid(0, PASS_EDGE, REPORT_POINTS))
    _, image_upper = bounds(band_grid(IMAGE_EDGE, OUTPUT_RATE / 2, REPORT_POINTS))
    pass_deviation = np.maximum(np.abs(20 * np.log10(pass_upper / PASS_GAIN)),
                                np.abs(20 * np.log10(pass_lower / PASS_GAIN)))
    return {
        "pass_bound_db": float(np.max(pass_deviation)),
        "image_bound_db": float(-20 * np.log10(np.max(image_upper) / PASS_GAIN)),
    }


def run_slots(counts, inputs, injection=None):
    """Carry the input through the slot table; y[n] is read in slot n + 2."""
    b = counts.b / GRID
    c1, c2 = counts.c1 / GRID, counts.c2 / GRID
    e0, e1 = counts.phases()
    frames = len(inputs)
    held = dict.fromkeys(CELLS, 0.0)
    outputs = np.zeros(2 * frames)

    for slot in range(2 * frames + 2):
        if injection is not None and injection[1] == slot:
            cell, _, value = injection
            if VALID_PHASE[cell] != slot % 2:
                raise ValueError(f"{cell} is not valid in slot {slot}")
            held[cell] += value

        # Read the multiplexer
        if slot >= 2:
            outputs[slot - 2] = held["S0"] if slot % 2 == 0 else held["S1"]

        # Sample the cells of this slot; the cells valid now start sampling in the next one
        following = dict.fromkeys(CELLS, 0.0)
        if slot % 2 == 0:
            frame = slot // 2
            x = inputs[frame] if frame < frames else 0.0
            following["R"] = b * x - c1 * held["H1"] - c2 * held["H3"]
            following["H2"] = held["H1"]
            following["H4"] = held["H3"]
            following["S1"] = e1[0] * held["H1"] + e1[1] * held["H3"] + e1[2] * held["H5"]
        else:
            following["H1"] = held["R"]
            following["H3"] = held["H2"]
            following["H5"] = held["H4"]
            following["S0"] = e0[0] * held["R"] + e0[1] * held["H2"] + e0[2] * held["H4"]
        held = following

    return outputs


def polyphase_output(counts, inputs):
    """Designed 64 kS/s output y[n] for the 32 kS/s input x[m], from rest."""
    state = lfilter([counts.b / GRID], counts.recursion(), np.asarray(inputs, dtype=float))
    e0, e1 = counts.phases()
    outputs = np.empty(2 * len(state))
    outputs[0::2] = lfilter(e0, [1.0], state)
    outputs[1::2] = lfilter(e1, [1.0], state)
    return outputs


def noise_gains(counts, frames=200):
    gains = {}
    for cell in CELLS:
        outputs = run_slots(counts, np.zeros(frames), injection=(cell, 2 + VALID_PHASE[cell], 1.0))
        gains[cell] = float(np.sum(outputs ** 2))
    return gains


def pole_summary(denominator):
    poles = np.roots(denominator)
    upper = poles[np.argmax(poles.imag)]
    return float(np.abs(upper)), float(np.angle(upper) / (2 * np.pi) * OUTPUT_RATE)


# Generated files

def rounded(value, digits=4):
    return float(np.round(value, digits))


def design_record(prototype, counts):
    prototype_figures = band_figures(prototype.numerator(), prototype.denominator())
    figures = band_figures(counts.numerator(), counts.denominator())
    radius, pole_freq = pole_summary(prototype.denominator())
    quantized_poles = np.roots(counts.denominator())
    named = counts.named()
    zero_counts = [name for name, count in named.items() if count == 0]

    return {
        "generated_by": COMMAND,
        "note": "generated file; edit the design code and run the command again",
        "grid": {"feedback_units": GRID, "unit_capacitor": UNIT},
        "counts": {"b": counts.b, "c1": counts.c1, "c2": counts.c2,
                   "e0": list(counts.e0), "e1": list(counts.e1)},
        "coefficients": {name: count / GRID for name, count in named.items()},
        "zero_counts": zero_counts,
        "zero_count_note": "a coefficient with a zero count has no branch in its summer",
        "array_units_per_side": int(sum(abs(count) for count in named.values())),
        "response": {
            "pass_gain": PASS_GAIN,
            "ripple_db": rounded(figures["ripple_db"]),
            "ripple_peak_to_peak_db": rounded(figures["ripple_peak_to_peak_db"]),
            "attenuation_db": rounded(figures["attenuation_db"], 2),
            "ripple_target_db": RIPPLE_TARGET_DB,
            "attenuation_target_db": ATTENUATION_TARGET_DB,
            "pole_radius_max": rounded(float(np.max(np.abs(quantized_poles)))),
        },
        "swing": {"max_state_gain": rounded(max_state_gain(counts)), "input_peak_v": INPUT_PEAK,
                  "state_peak_v": rounded(INPUT_PEAK * max_state_gain(counts)),
                  "state_limit_v": STATE_PEAK},
        "noise_gains": {cell: rounded(gain) for cell, gain in noise_gains(counts).items()},
        "rayleigh": {**{name: rounded(value) for name, value in rayleigh_bound(counts).items()},
                     "ratio_sigma": RATIO_SIGMA, "sigmas": BOUND_SIGMAS},
        "prototype": {
            "ripple_db": rounded(prototype_figures["ripple_db"]),
            "attenuation_db": rounded(prototype_figures["attenuation_db"], 2),
            "pole_radius": rounded(radius),
            "pole_frequency_hz": rounded(pole_freq, 1),
            "zero_frequency_hz": rounded(prototype.zero_angle / (2 * np.pi) * OUTPUT_RATE, 1),
        },
    }


def generated_paths():
    from atrimscfilter.netlist import summer_paths
    return [JSON_PATH] + list(summer_paths().values())


def write_design(root, prototype=None, counts=None):
    from atrimscfilter.netlist import write_summers
    prototype = prototype or fit_prototype()
    counts = counts or quantize(prototype)
    record = design_record(prototype, counts)
    root = Path(root)
    (root / JSON_PATH).parent.mkdir(parents=True, exist_ok=True)
    (root / JSON_PATH).write_text(json.dumps(record, indent=2) + "\n")
    (root / "circuits").mkdir(parents=True, exist_ok=True)
    write_summers(root, counts)
    return record


def meets_targets(record):
    response = record["response"]
    return response["ripple_db"] < RIPPLE_TARGET_DB and response["attenuation_db"] >= ATTENUATION_TARGET_DB


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Design the interpolator and write its files.")
    parser.add_argument("--check", action="store_true",
                        help="regenerate into a temporary folder and fail if the project's files differ")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root (default: %(default)s)")
    args = parser.parse_args(argv)

    # Fit and quantize
    print("fitting the prototype", flush=True)
    prototype = fit_prototype()
    print("quantizing on the 1/%d grid" % GRID, flush=True)
    counts = quantize(prototype)

    if args.check:
        with tempfile.TemporaryDirectory() as scratch:
            record = write_design(scratch, prototype, counts)
            stale = [str(path) for path in generated_paths()
                     if not (args.root / path).is_file()
                     or (args.root / path).read_bytes() != (Path(scratch) / path).read_bytes()]
        if stale:
            print("out of date: " + ", ".join(stale) + f"; run {COMMAND}", file=sys.stderr)
            return 1
        print("generated files are up to date")
    else:
        record = write_design(args.root, prototype, counts)
        print("wrote " + ", ".join(str(path) for path in generated_paths()))

    # Report the figures
    response = record["response"]
    print(f"counts = {record['counts']}")
    print(f"ripple_db = {response['ripple_db']}")
    print(f"attenuation_db = {response['attenuation_db']}")
    print(f"max_state_gain = {record['swing']['max_state_gain']}")
    for name, value in record["rayleigh"].items():
        print(f"{name} = {value}")
    if not meets_targets(record):
        print("the quantized design misses its ripple or attenuation target", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
