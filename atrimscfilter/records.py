"""Long records of the real-number model."""

import argparse
import csv
import json
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from atrimscfilter import model
from atrimscfilter.design import (GRID, IMAGE_EDGE, INPUT_RATE, OUTPUT_RATE, PASS_EDGE, PASS_GAIN, RATIO_SIGMA,
                                  REPORT_POINTS, ROOT, band_grid, inverse_z, load_counts, rational_response)
from atrimscfilter.measure import DAC_MID_UNITS, MeasureError, fit_amplitudes, harmonic_distortion_db, trim_figures
from atrimscfilter.rayleigh import rayleigh_coverage

COMMAND = "python -m atrimscfilter.records"

# Run lengths, in frames of the 32 kS/s input
SETTLE_FRAMES = 48
RESPONSE_FRAMES = 128
THD_FRAMES = 512
SPECTRUM_FRAMES = 8192
CAL_FRAMES = 16

TONE = 2e3
RESPONSE_STEP = 250.0
RESPONSE_AMPLITUDE = 0.15
THD_AMPLITUDES_VPP = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
FULL_SCALE_VPP = 0.6
TRIALS = 4000
SEED = 20
BATCH = 500
COEFFICIENT_NAMES = ("b", "c1", "c2", "e00", "e01", "e02", "e10", "e11", "e12")
CAL_COLUMNS = ("temp_c", "unit_current", "c_cal")
CAL_OPTIONAL = ("vdd", "cmp_offset")
COLD, HOT = -40.0, 125.0

# limits of the rows
PASS_DEVIATION_DB = 0.25
IMAGE_REJECTION_DB = 40.0
THD_DB = -50.0
BIAS_ERROR_PCT = 6.0
CAL_CYCLES = 100.0
CODE_MARGIN_LSB = 1.0


class RecordError(Exception):
    pass


@dataclass
class Figure:
    record: str
    name: str
    value: float | None
    unit: str
    limit: float | None = None
    sense: str = ""
    note: str = ""

    @property
    def status(self):
        if self.value is None:
            return "not run"
        if self.limit is None:
            return "printed"
        if math.isnan(self.value):
            return "miss"
        if self.sense == "at most":
            return "pass" if self.value <= self.limit else "miss"
        return "pass" if self.value >= self.limit else "miss"

    @property
    def failed(self):
        return self.status in ("miss", "not run")


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    return path


def db(value):
    return 20 * np.log10(value)


# Static equations of the model

def cell_gains(parameters, counts):
    """Static gain of each cell, (1 - gain_err) / (1 + 1/(a0 beta)), once it has settled."""
    def gain(cls, feedback_units, input_units):
        beta = feedback_units / (feedback_units + input_units)
        return (1 - parameters[f"gain_err_{cls}"]) / (1 + 1 / (parameters[f"a0_{cls}"] * beta))

    return {"r": gain("r", GRID, counts.b + counts.c1 + counts.c2), "h": gain("h", 1, 0),
            "hs": gain("hs", 1, 0), "s0": gain("s", GRID, sum(counts.e0)), "s1": gain("s", GRID, sum(counts.e1))}


def designed_coefficients(counts):
    named = counts.named()
    return np.array([named[name] / GRID for name in COEFFICIENT_NAMES])


def static_response(coefficients, gains, freqs):
    """Response at 64 kHz of the settled model for coefficients (..., 9) in COEFFICIENT_NAMES order."""
    b, c1, c2, e00, e01, e02, e10, e11, e12 = (column[..., None] for column in np.moveaxis(coefficients, -1, 0))
    u = inverse_z(freqs)

    # Take the gains of the half-delay cells between R and each tap
    h1 = gains["h"]
    h2 = gains["h"] ** 2
    h3 = gains["h"] ** 3
    h4 = h3 * gains["hs"]
    h5 = h3 * gains["hs"] ** 2

    numerator = gains["r"] * b * (gains["s0"] * (e00 + e01 * h2 * u ** 2 + e02 * h4 * u ** 4)
                                  + gains["s1"] * (e10 * h1 * u + e11 * h3 * u ** 3 + e12 * h5 * u ** 5))
    denominator = 1 + gains["r"] * (c1 * h1 * u ** 2 + c2 * h3 * u ** 4)
    return numerator / denominator


def mismatch_trials(coefficients, gains, trials=TRIALS, seed=SEED, sigma=RATIO_SIGMA, batch=BATCH):
    """Passband deviation and image attenuation of each trial with an independent ratio error per coefficient."""
    pass_freqs = band_grid(0, PASS_EDGE, REPORT_POINTS)
    image_freqs = band_grid(IMAGE_EDGE, OUTPUT_RATE / 2, REPORT_POINTS)
    generator = np.random.default_rng(seed)
    deviations, attenuations = [], []
    for start in range(0, trials, batch):
        count = min(batch, trials - start)
        errors = generator.standard_normal((count, coefficients.size))
        trial = coefficients * (1 + sigma * errors)
        pass_db = db(np.abs(static_response(trial, gains, pass_freqs)) / PASS_GAIN)
        image = np.abs(static_response(trial, gains, image_freqs)) / PASS_GAIN
        deviations.append(np.max(np.abs(pass_db), axis=1))
        attenuations.append(-db(np.max(image, axis=1)))
    return np.concatenate(deviations), np.concatenate(attenuations)


# Spectra

def spectrum_dbc(samples, fundamental, rate):
    """Single-sided amplitude spectrum of a coherent window, in dB against the fundamental's bin."""
    samples = np.asarray(samples, dtype=float)
    amplitudes = np.abs(np.fft.rfft(samples)) * 2 / samples.size
    amplitudes[0] /= 2
    freqs = np.fft.rfftfreq(samples.size, 1 / rate)
    bin_index = int(round(fundamental * samples.size / rate))
    if abs(freqs[bin_index] - fundamental) > 1e-9 * rate:
        raise MeasureError(f"{fundamental:g} Hz does not fall on a bin of {samples.size} samples at {rate:g} S/s")
    with np.errstate(divide="ignore"):
        return freqs, db(amplitudes / amplitudes[bin_index])


def largest_spur_dbc(freqs, levels, excluded):
    keep = np.ones(freqs.size, dtype=bool)
    for frequency in excluded:
        keep &= np.abs(freqs - frequency) > 1e-6
    keep[0] = False
    return float(np.max(levels[keep])), float(freqs[keep][np.argmax(levels[keep])])


# Calibration table

def read_cal_table(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such calibration table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(line for line in handle if line.strip() and not line.lstrip().startswith("#")))
    if len(rows) < 2:
        raise RecordError(f"{path}: a header and at least one row are needed")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in CAL_COLUMNS if name not in header]
    if missing:
        raise RecordError(f"{path}: missing column(s) {', '.join(missing)}; found {', '.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields where the header has {len(header)}")
        try:
            values = {name: float(field) for name, field in zip(header, row)
                      if name in CAL_COLUMNS + CAL_OPTIONAL}
        except ValueError:
            raise RecordError(f"{path}:{number}: non-numeric field in {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise RecordError(f"{path}:{number}: value not finite")
        if values["unit_current"] <= 0 or values["c_cal"] <= 0:
            raise RecordError(f"{path}:{number}: unit_current and c_cal must be positive")
        table.append(values)
    return table


# Records

class Records:
    def __init__(self, outdir, parameters, counts, build, runs):
        self.outdir = Path(outdir)
        self.parameters = parameters
        self.counts = counts
        self.runs = Path(runs)
        self.figures = []
        self.notes = {}
        print(f"compiling the model into {build}", flush=True)
        self.vvp = model.compile_model(build)
        self.run_count = 0

    def run(self, inputs, **changes):
        self.run_count += 1
        workdir = self.runs / f"run{self.run_count:04d}"
        return model.run_model(self.vvp, self.parameters | changes, inputs, workdir, self.counts)

    def figure(self, *args, **kwargs):
        figure = Figure(*args, **kwargs)
        self.figures.append(figure)
        shown = "not run" if figure.value is None else f"{figure.value:.6g} {figure.unit}"
        print(f"  {figure.name}: {shown} ({figure.status})", flush=True)
        return figure

    def not_run(self, record, name, unit, limit, sense, reason):
        self.figure(record, name, None, unit, limit, sense, note=reason)

    def tone_window(self, run, inputs, frames):
        outputs = run.samples[2 * SETTLE_FRAMES:2 * (SETTLE_FRAMES + frames)]
        return outputs, np.asarray(inputs)[SETTLE_FRAMES:SETTLE_FRAMES + frames]

    def check_calibrated(self, run):
        done = model.calibration_result(run)
        if done["cycles"] > SETTLE_FRAMES:
            raise RecordError(f"cal_done rises after {done['cycles']:.2f} cycles, inside the measurement window")

    # Frequency response

    def response(self):
        record = "response"
        print("record: frequency response, 0 to 32 kHz", flush=True)
        frames = SETTLE_FRAMES + RESPONSE_FRAMES
        gains = cell_gains(self.parameters, self.counts)
        coefficients = designed_coefficients(self.counts)
        points = {}

        # Take 0 and 32 kHz from a constant input: its zero-stuffed stream holds both at half the input
        run = self.run(np.full(frames, RESPONSE_AMPLITUDE))
        self.check_calibrated(run)
        outputs, _ = self.tone_window(run, np.zeros(frames), RESPONSE_FRAMES)
        alternating = (-1.0) ** np.arange(outputs.size)
        points[0.0] = abs(np.mean(outputs)) / RESPONSE_AMPLITUDE
        points[OUTPUT_RATE / 2] = abs(np.mean(outputs * alternating)) / RESPONSE_AMPLITUDE
        print(f"  0 Hz and 32 kHz: {run.cpu_seconds:.3f} s of CPU", flush=True)

        # Give each tone below 16 kHz its image above, from one run
        steps = int(round(INPUT_RATE / 2 / RESPONSE_STEP))
        for k in range(1, steps):
            frequency = k * RESPONSE_STEP
            inputs = RESPONSE_AMPLITUDE * np.cos(2 * np.pi * frequency * np.arange(frames) / INPUT_RATE)
            run = self.run(inputs)
            outputs, window = self.tone_window(run, inputs, RESPONSE_FRAMES)
            image = OUTPUT_RATE / 2 - frequency
            tone_amplitude, image_amplitude = np.abs(fit_amplitudes(outputs, [frequency, image], OUTPUT_RATE))
            input_amplitude = abs(fit_amplitudes(window, [frequency], INPUT_RATE)[0])
            points[frequency] = tone_amplitude / input_amplitude
            points[image] = image_amplitude / input_amplitude
            if k % 8 == 0:
                print(f"  tone {k} of {steps - 1}, {frequency:g} Hz", flush=True)

        freqs = np.array(sorted(points))
        measured = np.array([points[f] for f in freqs])
        designed = np.abs(rational_response(self.counts.numerator(), self.counts.denominator(), freqs)) / PASS_GAIN
        static = np.abs(static_response(coefficients, gains, freqs)) / PASS_GAIN
        rows = [(float(f), float(db(m)), float(db(d)), float(db(m / d)), float(db(s)))
                for f, m, d, s in zip(freqs, measured, designed, static)]
        write_csv(self.outdir / "response.csv",
                  ["frequency_hz", "model_gain_db", "designed_gain_db", "deviation_db", "static_equations_db"], rows)

        passband = freqs <= PASS_EDGE
        deviation = np.abs(db(measured[passband] / designed[passband]))
        tones = (freqs > 0) & (freqs <= PASS_EDGE)
        rejection = [db(points[f] / points[OUTPUT_RATE / 2 - f]) for f in freqs[tones]]
        image_band = freqs >= IMAGE_EDGE
        self.figure(record, "passband deviation from the designed response, 0 to 6.4 kHz", float(np.max(deviation)),
                    "dB", PASS_DEVIATION_DB, "at most", note=f"worst at {freqs[passband][np.argmax(deviation)]:g} Hz")
        self.figure(record, "image rejection of every tone from 0.25 to 6.25 kHz (tone against 32 kHz minus it)",
                    float(np.min(rejection)), "dB", IMAGE_REJECTION_DB, "at least",
                    note=f"worst for {freqs[tones][int(np.argmin(rejection))]:g} Hz")
        self.figure(record, "image rejection of the 2 kHz tone", float(db(points[TONE] / points[OUTPUT_RATE / 2 - TONE])),
                    "dB", IMAGE_REJECTION_DB, "at least")
        self.figure(record, "attenuation from 25.6 to 32 kHz", float(-np.max(db(measured[image_band]))), "dB",
                    note=f"designed {float(-np.max(db(designed[image_band]))):.4g} dB")
        self.figure(record, "2 kHz tone gain", float(db(points[TONE])), "dB",
                    note=f"designed {float(db(designed[freqs == TONE][0])):.6g} dB")
        self.figure(record, "largest difference between the model and its static equations", float(
            np.max(np.abs(db(measured / static)))), "dB",
            note="checks the equations that the mismatch record uses")

    # THD against amplitude

    def distortion(self):
        record = "thd"
        print("record: THD against input amplitude at 2 kHz", flush=True)
        frames = SETTLE_FRAMES + THD_FRAMES
        rows = []
        for vpp in THD_AMPLITUDES_VPP:
            inputs = vpp / 2 * np.sin(2 * np.pi * TONE * np.arange(frames) / INPUT_RATE)
            run = self.run(inputs)
            self.check_calibrated(run)
            outputs, window = self.tone_window(run, inputs, THD_FRAMES)
            thd = float(harmonic_distortion_db(outputs, TONE, OUTPUT_RATE))
            gain = float(model.passband_gain_db(outputs, window, TONE))
            rows.append((vpp, thd, gain))
            self.figure(record, f"THD, harmonics 2 to 7, at {vpp:g} Vpp", thd, "dB", THD_DB, "at most")
        write_csv(self.outdir / "thd.csv", ["input_vpp", "thd_db", "gain_db"], rows)

    # Long spectrum and speed

    def spectrum(self):
        record = "spectrum"
        print(f"record: spectrum of {2 * SPECTRUM_FRAMES} output samples, 2 kHz at {FULL_SCALE_VPP:g} Vpp",
              flush=True)
        frames = SETTLE_FRAMES + SPECTRUM_FRAMES
        inputs = FULL_SCALE_VPP / 2 * np.sin(2 * np.pi * TONE * np.arange(frames) / INPUT_RATE)
        run = self.run(inputs)
        self.check_calibrated(run)
        outputs, window = self.tone_window(run, inputs, SPECTRUM_FRAMES)
        freqs, levels = spectrum_dbc(outputs, TONE, OUTPUT_RATE)
        write_csv(self.outdir / "spectrum.csv", ["frequency_hz", "level_dbc"],
                  [(float(f), float(level)) for f, level in zip(freqs, levels)])

        image = OUTPUT_RATE / 2 - TONE
        image_level = float(levels[np.argmin(np.abs(freqs - image))])
        spur, spur_frequency = largest_spur_dbc(freqs, levels, [TONE, image])
        speed = run.cpu_seconds / (run.simulated_seconds * 1e3)
        self.figure(record, "THD, harmonics 2 to 7", float(harmonic_distortion_db(outputs, TONE, OUTPUT_RATE)), "dB",
                    THD_DB, "at most")
        self.figure(record, "image rejection at 30 kHz", -image_level, "dB", IMAGE_REJECTION_DB, "at least")
        self.figure(record, "largest spur besides the image", spur, "dBc", note=f"at {spur_frequency:g} Hz")
        self.figure(record, "2 kHz tone gain", float(model.passband_gain_db(outputs, window, TONE)), "dB")
        self.figure(record, "model speed", speed, "CPU s per simulated ms",
                    note=f"{run.cpu_seconds:.3f} s of vvp CPU for {run.simulated_seconds * 1e3:.1f} ms")

    # Calibration over temperature

    def calibration(self, table_path):
        record = "calibration"
        print("record: calibration", flush=True)
        points = [("parameter file", {})]
        table_error = None
        if table_path is None:
            table_error = "no calibration table given (--cal-table)"
        else:
            try:
                table = read_cal_table(table_path)
                points += [(f"table row {k + 1}", row) for k, row in enumerate(table)]
                temperatures = [row["temp_c"] for row in table]
                if min(temperatures) > COLD or max(temperatures) < HOT:
                    table_error = (f"the table spans {min(temperatures):g} to {max(temperatures):g} C, "
                                   f"not {COLD:g} to {HOT:g} C")
            except RecordError as error:
                table_error = str(error)

        rows = []
        for label, changes in points:
            parameters = self.parameters | changes
            run = self.run(np.zeros(CAL_FRAMES), **changes)
            result = model.calibration_result(run)
            unit_target = parameters["c_cal"] * parameters["vref"] / parameters["period"]
            trim = trim_figures(result["code"], parameters["unit_current"], unit_target)
            bias_error = 100 * (result["master_current"] / unit_target - 1)
            where = f"{label}, {parameters['temp_c']:g} C"
            rows.append((parameters["temp_c"], parameters["unit_current"], parameters["c_cal"], result["code"],
                         result["cycles"], bias_error, trim["untrimmed_err_pct"], trim["code_margin_lsb"]))
            self.figure(record, f"bias error after calibration, {where}", abs(bias_error), "%", BIAS_ERROR_PCT,
                        "at most", note=f"code {result['code']}, signed {bias_error:+.3f}%")
            self.figure(record, f"untrimmed error, {where}", trim["untrimmed_err_pct"], "%",
                        note=f"at {DAC_MID_UNITS:g} DAC units, the middle of the span")
            self.figure(record, f"code margin, {where}", float(trim["code_margin_lsb"]), "LSB", CODE_MARGIN_LSB,
                        "at least")
            self.figure(record, f"cycles from reset release to cal_done, {where}", result["cycles"], "cycles",
                        CAL_CYCLES, "at most")
        write_csv(self.outdir / "calibration.csv",
                  ["temp_c", "unit_current_a", "c_cal_f", "code", "cycles", "bias_err_pct", "untrimmed_err_pct",
                   "code_margin_lsb"], rows)
        if table_error:
            self.not_run(record, f"calibration from {COLD:g} to {HOT:g} C", "%", BIAS_ERROR_PCT, "at most",
                         table_error)

    # Capacitor mismatch

    def mismatch(self):
        record = "mismatch"
        print(f"record: capacitor-mismatch Monte Carlo, {TRIALS} trials, seed {SEED}", flush=True)
        coefficients = designed_coefficients(self.counts)
        ideal = dict.fromkeys(("r", "h", "hs", "s0", "s1"), 1.0)
        gains = cell_gains(self.parameters, self.counts)

        # Draw the same trials twice: with ideal cells, as the bound assumes, and with the cells' static gains
        deviations, attenuations = mismatch_trials(coefficients, ideal)
        model_deviations, model_attenuations = mismatch_trials(coefficients, gains)
        write_csv(self.outdir / "mismatch.csv",
                  ["trial", "passband_deviation_db", "image_attenuation_db", "passband_deviation_with_gains_db",
                   "image_attenuation_with_gains_db"],
                  [(k, float(deviations[k]), float(attenuations[k]), float(model_deviations[k]),
                    float(model_attenuations[k])) for k in range(TRIALS)])

        bound = json.loads((ROOT / "design" / "coefficients.json").read_text())["rayleigh"]
        expected = round(100 * (1 - rayleigh_coverage(bound["sigmas"])), 3)
        note = f"the bound's coverage at each frequency is {rayleigh_coverage(bound['sigmas']):.3f}"
        for label, pass_values, image_values, limit in (
                ("ideal cells", deviations, attenuations, expected),
                ("the cells' static gains", model_deviations, model_attenuations, None)):
            extra = note if limit is not None else "printed only, since the bound leaves out the cells' finite gain"
            self.figure(record, f"trials beyond the Rayleigh passband bound of {bound['pass_bound_db']} dB, {label}",
                        100 * float(np.mean(pass_values > bound["pass_bound_db"])), "%", limit, "at most",
                        note=extra)
            self.figure(record, f"trials beyond the Rayleigh image bound of {bound['image_bound_db']} dB, {label}",
                        100 * float(np.mean(image_values < bound["image_bound_db"])), "%", limit, "at most",
                        note=extra)
            self.figure(record, f"worst trial's passband deviation, 0 to 6.4 kHz, {label}",
                        float(np.max(pass_values)), "dB", PASS_DEVIATION_DB, "at most")
            self.figure(record, f"worst trial's image attenuation, 25.6 to 32 kHz, {label}",
                        float(np.min(image_values)), "dB", IMAGE_REJECTION_DB, "at least")

    # Summary

    def summary(self, command, params_label, table_label):
        lines = [
            "# Model records",
            "",
            f"Generated by `{command}` from the real-number model in Icarus (every figure below comes from the",
            "model, none from the schematic or the extracted layout).",
            "",
            f"Parameter file: {params_label}. Calibration table: {table_label}.",
            "",
            "| record | figure | value | unit | limit | result | note |",
            "|---|---|---|---|---|---|---|",
        ]
        for figure in self.figures:
            value = "not run" if figure.value is None else f"{figure.value:.6g}"
            limit = "" if figure.limit is None else f"{figure.sense} {figure.limit:g}"
            lines.append(f"| {figure.record} | {figure.name} | {value} | {figure.unit} | {limit} | {figure.status} "
                         f"| {figure.note} |")
        failed = [figure for figure in self.figures if figure.failed]
        lines += [
            "",
            f"{len(failed)} of {len(self.figures)} figures miss their limit or were not run."
            if failed else f"All {len(self.figures)} figures with a limit meet it.",
            "",
            "The limits of the passband deviation, the image rejection, THD, the bias error, the calibration time "
            "and the code margin are the specification's. The mismatch fractions are held to the Rayleigh bound's "
            f"own coverage ({rayleigh_coverage(5.0):.3f} at each frequency for r = 5).",
            "",
            "The model's only nonlinearity is its OTAs' slewing, so its THD shows the settling of the slewed "
            "steps, not the transistors' distortion. THD is taken on the 64 kS/s samples at the end of each slot. "
            "Below about -200 dB it reads the rounding floor of the double-precision samples, where the steps "
            "are too small to slew.",
            "",
            "The bias error is the trim error alone, since every OTA in the model takes its gm and slew from the "
            "master current with no mirror error. The untrimmed error is that of the middle of the DAC span "
            "(46 units) against C_cal vref / T.",
            "",
            f"The mismatch record applies an independent {RATIO_SIGMA:.1%} error to each of the nine coefficients "
            f"in {TRIALS} trials (seed {SEED}) of the model's settled equations, over 2049 points in each band. "
            "The same trials run once with ideal cells, which is what the Rayleigh bound describes, and once with "
            "each cell's static gain from the parameter file.",
            "",
            "| file | content |",
            "|---|---|",
            "| response.csv | model and designed tone gain from 0 to 32 kHz |",
            "| thd.csv | THD and gain against input amplitude at 2 kHz |",
            "| spectrum.csv | output spectrum of the 2 kHz tone at 0.6 Vpp, in dB against the tone |",
            "| calibration.csv | code, cycles and bias errors at each calibration point |",
            "| mismatch.csv | passband deviation and image attenuation of each Monte Carlo trial |",
            "| params.txt | the parameter file of the runs, with the design's capacitor counts |",
        ]
        (self.outdir / "records.md").write_text("\n".join(lines) + "\n")
        return failed


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run the model's long records and summarise them.")
    parser.add_argument("outdir", type=Path, help="folder for the CSV files and records.md")
    parser.add_argument("--params", type=Path, help="parameter file (default: the nominal set)")
    parser.add_argument("--cal-table", type=Path,
                        help="CSV with columns temp_c, unit_current, c_cal (optional vdd, cmp_offset)")
    parser.add_argument("--build", type=Path, default=model.BUILD, help="build folder (default %(default)s)")
    args = parser.parse_args(argv)

    try:
        counts = load_counts()
        parameters = model.read_params(args.params) if args.params else model.nominal_parameters(counts)
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"records: error: {error}", file=sys.stderr)
        return 1
    args.outdir.mkdir(parents=True, exist_ok=True)
    model.write_params(args.outdir / "params.txt",
                       {name: value for name, value in parameters.items() if not name.startswith("count_")}, counts)
    params_label = f"`{args.params}`" if args.params else ("the nominal set (`atrimscfilter.model.nominal_parameters`),"
                                                          " written to params.txt")
    table_label = f"`{args.cal_table}`" if args.cal_table else "none given"

    records = Records(args.outdir, parameters, counts, args.build, args.build / "records")
    for name, step in (("response", records.response), ("thd", records.distortion),
                       ("spectrum", records.spectrum), ("calibration", lambda: records.calibration(args.cal_table)),
                       ("mismatch", records.mismatch)):
        try:
            step()
        except (model.ModelError, MeasureError, RecordError, OSError) as error:
            print(f"records: {name} failed: {error}", file=sys.stderr)
            records.not_run(name, f"the {name} record", "", None, "", f"failed: {error}")

    command = " ".join([COMMAND] + [shlex.quote(arg) for arg in argv])
    failed = records.summary(command, params_label, table_label)
    print(f"wrote {args.outdir / 'records.md'}: {len(failed)} figure(s) missed or not run", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
