"""Bench waveform measurements."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from atrimscfilter.design import load_counts, polyphase_output

# Bench conventions
SLOT = 15.625e-6
RESET_RELEASE = 10e-6
SAMPLE_LEAD = 20e-9

MULTITONE_TONES = (1e3, 3e3, 6e3)
MULTITONE_START = 0.34375e-3
MULTITONE_LENGTH = 0.5e-3
TONE_FREQUENCY = 2e3
TONE_START = 0.34375e-3
TONE_LENGTH = 0.5e-3
THD_HARMONICS = tuple(range(2, 8))
RESAMPLE_POINTS = 4096
FIT_CONDITION_LIMIT = 1e3

VREF = 0.5
VDD = 1.2
AVERAGE_SPAN = 50e-6
CHARGE_THRESHOLD = 5e-9
DAC_OFFSET_UNITS = 11.5
DAC_MID_UNITS = 27.0
CODE_BITS = 5
# Supply current of one OTA of each class the bench holds, in Iu: its two folding sources of nt Iu each
OTA_MULTIPLES = {7: 14, 6: 12, 4: 8}

INPUT_COLUMNS = ("v(xinp)", "v(xinn)")
OUTPUT_COLUMNS = ("v(outp)", "v(outn)")
CAL_COLUMNS = (("v(rst_n)", "v(cal_done)", "v(ramp)", "i(vramp)", "i(vmaster)")
               + tuple(f"i(vota{tail})" for tail in OTA_MULTIPLES) + tuple(f"v(code{k})" for k in range(CODE_BITS)))


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    slot: float = SLOT
    first_slot: float = SLOT
    reset_release: float = RESET_RELEASE
    sample_lead: float = SAMPLE_LEAD

    @property
    def output_rate(self):
        return 1 / self.slot

    @property
    def input_rate(self):
        return 1 / (2 * self.slot)

    def slot_end(self, index):
        """Sampling instant at the end of slot `index` (slot A of frame 0 is slot 0)."""
        return self.first_slot + (np.asarray(index) + 1) * self.slot - self.sample_lead

    def input_times(self, frames):
        return self.slot_end(2 * np.arange(frames))

    def output_times(self, count):
        return self.slot_end(np.arange(count) + 2)


# Record reading

def read_record(path, columns):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    header = [name.lower() for name in lines[0][1].split()]
    if header[0] != "time":
        raise MeasureError(f"{path}: the first column must be time (header {lines[0][1].strip()!r}); "
                           "write it with wr_singlescale and wr_vecnames set")
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; found {', '.join(header)}")

    # Parse the rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)} "
                               "(garbled or cut line)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    # Check the time axis; wrdata's nine digits can print two close steps alike, so equal times pass
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0))
        raise MeasureError(f"{path}:{lines[bad + 2][0]}: time goes backwards "
                           f"({data[bad, 0]:.9g} then {data[bad + 1, 0]:.9g})")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: the record spans no time")
    record = {"time": data[:, 0]}
    for name in columns:
        record[name.lower()] = data[:, header.index(name.lower())]
    return record


# Sampling and spectra

def sample(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"sampling instants {instants.min():.9g} to {instants.max():.9g} s fall outside "
                           f"the record ({time[0]:.9g} to {time[-1]:.9g} s)")
    return np.interp(instants, time, values)


def window_indices(instants, start, length):
    instants = np.asarray(instants)
    return np.flatnonzero((instants >= start) & (instants < start + length))


def check_window(time, start, length, lead):
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"window start {start:.9g} s lies outside the record ({time[0]:.9g} to "
                           f"{time[-1]:.9g} s)")
    if time[-1] < start + length - lead:
        raise MeasureError(f"record ends at {time[-1]:.9g} s, before the window's end at "
                           f"{start + length:.9g} s (truncated record)")


def check_coherent(frequency, length):
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-6 or round(periods) == 0:
        raise MeasureError(f"{frequency:g} Hz does not fit a whole number of periods in {length:g} s")


def tone_amplitude(samples, frequency, rate):
    """Complex amplitude of one tone, from a window of whole periods."""
    samples = np.asarray(samples, dtype=float)
    n = np.arange(len(samples))
    return 2 * np.sum(samples * np.exp(-2j * np.pi * frequency * n / rate)) / len(samples)


def fit_amplitudes(samples, frequencies, rate):
    """Complex amplitude of each frequency from a least-squares fit of a DC term and a cosine and a sine at each.

    The result follows tone_amplitude, so a cos + b sin gives a - jb, and the window need not hold whole periods.
    """
    samples = np.asarray(samples, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    unknowns = 1 + 2 * len(frequencies)

    # Refuse a fit that the samples cannot settle
    if len(samples) < unknowns:
        raise MeasureError(f"{len(samples)} samples cannot fit {unknowns} unknowns (a DC term and a cosine and "
                           f"a sine at each of {len(frequencies)} frequencies)")
    for frequency in frequencies:
        if frequency <= 0 or frequency >= rate / 2:
            raise MeasureError(f"{frequency:g} Hz cannot be fitted at {rate:g} S/s; each frequency must lie "
                               f"above 0 Hz and below half the sample rate ({rate / 2:g} Hz)")
    for k, frequency in enumerate(frequencies):
        same = np.flatnonzero(np.isclose(frequencies[k + 1:], frequency, rtol=1e-9, atol=0))
        if same.size:
            raise MeasureError(f"two regressors at {frequency:g} Hz (frequencies {k} and {k + 1 + same[0]}) "
                               "cannot be told apart")

    # Build the regressors
    n = np.arange(len(samples))
    phases = 2 * np.pi * np.outer(n, frequencies) / rate
    columns = np.empty((len(samples), unknowns))
    columns[:, 0] = 1.0
    columns[:, 1::2] = np.cos(phases)
    columns[:, 2::2] = np.sin(phases)

    # Refuse regressors that the window leaves nearly alike
    norms = np.linalg.norm(columns, axis=0)
    condition = np.linalg.cond(columns / norms)
    if not condition <= FIT_CONDITION_LIMIT:
        raise MeasureError(f"the fit of {', '.join(f'{f:g}' for f in frequencies)} Hz over {len(samples)} "
                           f"samples is ill-conditioned (condition number {condition:.3g} above "
                           f"{FIT_CONDITION_LIMIT:g}); lengthen the window or space the frequencies")

    solution = np.linalg.lstsq(columns, samples, rcond=None)[0]
    return solution[1::2] - 1j * solution[2::2]


def harmonic_distortion_db(samples, fundamental, rate, harmonics=THD_HARMONICS):
    fundamental_power = abs(tone_amplitude(samples, fundamental, rate)) ** 2
    harmonic_power = sum(abs(tone_amplitude(samples, h * fundamental, rate)) ** 2
                         for h in harmonics if h * fundamental < rate / 2)
    return 10 * np.log10(harmonic_power / fundamental_power)


def resample_uniform(time, values, start, length, points):
    # Resample by linear interpolation at points evenly spaced over [start, start + length). Keep the count
    # a multiple of the output samples in the window (4096 for 32), so that the hold images alias onto
    # bins next to multiples of the sample rate and never onto a low harmonic.
    instants = start + length * np.arange(points) / points
    return sample(time, values, instants), points / length


def interpolation_error_db(measured, designed):
    measured, designed = np.asarray(measured), np.asarray(designed)
    return 10 * np.log10(np.sum((measured - designed) ** 2) / np.sum(designed ** 2))


def worst_magnitude(values):
    """Largest magnitude of a list of deviations."""
    return float(np.max(np.abs(np.asarray(values, dtype=float))))


def gain_name(frequency):
    return f"gain_{frequency / 1e3:g}k_db"


# Multitone and tone

def stream_samples(record, timing, count, inputs=True):
    positive, negative = INPUT_COLUMNS if inputs else OUTPUT_COLUMNS
    instants = timing.input_times(count) if inputs else timing.output_times(count)
    difference = record[positive] - record[negative]
    return sample(record["time"], difference, instants)


def output_window(record, timing, start, length):
    if timing.first_slot < timing.reset_release:
        raise MeasureError(f"slot A of frame 0 at {timing.first_slot:g} s starts before reset release at "
                           f"{timing.reset_release:g} s")
    check_window(record["time"], start, length, timing.sample_lead)
    count = int(np.floor((start + length - timing.first_slot) / timing.slot)) + 2
    outputs = window_indices(timing.output_times(count), start, length)
    inputs = window_indices(timing.input_times(count // 2 + 1), start, length)
    if outputs.size == 0 or inputs.size == 0:
        raise MeasureError(f"no samples fall in the window {start:g} s + {length:g} s")
    return outputs, inputs


def multitone_amplitudes(samples, tones, rate, images):
    """Fitted amplitude of each tone, with each tone's image at rate/2 - f in the fit when asked."""
    frequencies = list(tones) + ([rate / 2 - frequency for frequency in tones] if images else [])
    return np.abs(fit_amplitudes(samples, frequencies, rate)[:len(tones)])


def measure_multitone(record, counts, timing=Timing(), tones=MULTITONE_TONES, start=MULTITONE_START,
                      length=MULTITONE_LENGTH):
    outputs, inputs = output_window(record, timing, start, length)

    # Run the designed filter on every frame since frame 0
    frames = outputs[-1] // 2 + 1
    x = stream_samples(record, timing, max(frames, inputs[-1] + 1))
    designed = polyphase_output(counts, x[:frames])[outputs]
    measured = stream_samples(record, timing, outputs[-1] + 1, inputs=False)[outputs]
    x_window = x[inputs]

    # Fit the tones, and the output images, since the window holds no whole period of every tone.
    # At the input rate an image at rate/2 - f falls on the tone itself, so the input fit has the tones only.
    measured_amplitudes = multitone_amplitudes(measured, tones, timing.output_rate, images=True)
    designed_amplitudes = multitone_amplitudes(designed, tones, timing.output_rate, images=True)
    input_amplitudes = multitone_amplitudes(x_window, tones, timing.input_rate, images=False)

    # Compare tone by tone
    deviations = []
    gains = {}
    for frequency, measured_amplitude, designed_amplitude, input_amplitude in zip(
            tones, measured_amplitudes, designed_amplitudes, input_amplitudes):
        deviations.append(20 * np.log10(measured_amplitude / designed_amplitude))
        gains[gain_name(frequency)] = 20 * np.log10(measured_amplitude / input_amplitude)
    return {
        "passband_dev_db": worst_magnitude(deviations),
        "interp_err_db": interpolation_error_db(measured, designed),
        **gains,
    }


def measure_tone(record, timing=Timing(), frequency=TONE_FREQUENCY, start=TONE_START, length=TONE_LENGTH,
                 points=RESAMPLE_POINTS):
    image = timing.output_rate / 2 - frequency
    for tone in (frequency, image):
        check_coherent(tone, length)
    outputs, inputs = output_window(record, timing, start, length)
    measured = stream_samples(record, timing, outputs[-1] + 1, inputs=False)[outputs]
    x_window = stream_samples(record, timing, inputs[-1] + 1)[inputs]

    # Resample the continuous output over the same period
    difference = record[OUTPUT_COLUMNS[0]] - record[OUTPUT_COLUMNS[1]]
    waveform, rate = resample_uniform(record["time"], difference, start, length, points)

    fundamental = abs(tone_amplitude(measured, frequency, timing.output_rate))
    image_amplitude = abs(tone_amplitude(measured, image, timing.output_rate))
    input_amplitude = abs(tone_amplitude(x_window, frequency, timing.input_rate))
    return {
        "image_rej_db": 20 * np.log10(fundamental / image_amplitude),
        "thd_db": harmonic_distortion_db(waveform, frequency, rate),
        "thd_samples_db": harmonic_distortion_db(measured, frequency, timing.output_rate),
        gain_name(frequency): 20 * np.log10(fundamental / input_amplitude),
    }


# Calibration

def rising_edges(time, values, threshold):
    above = values > threshold
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - values[crossings]) / (values[crossings + 1] - values[crossings])
    return time[crossings] + fraction * (time[crossings + 1] - time[crossings])


def charging_windows(time, current, threshold, min_duration):
    """Spans (start, end) in which the current stays above the threshold for at least min_duration."""
    above = np.concatenate([[False], current > threshold, [False]])
    starts = np.flatnonzero(~above[:-1] & above[1:])
    ends = np.flatnonzero(above[:-1] & ~above[1:]) - 1
    return [(time[a], time[b]) for a, b in zip(starts, ends) if time[b] - time[a] >= min_duration]


def integrate(time, values, start, end):
    inside = (time > start) & (time < end)
    span_time = np.concatenate([[start], time[inside], [end]])
    span_values = np.interp(span_time, time, values)
    return float(np.sum(np.diff(span_time) * (span_values[1:] + span_values[:-1]) / 2))


def time_average(time, values, start, end):
    return integrate(time, values, start, end) / (end - start)


def read_code(levels, vdd):
    return sum(1 << k for k, level in enumerate(levels) if level > vdd / 2)


def trim_figures(code, unit, iu_target):
    """Figures of the trim from the final code, the DAC unit current and the target Iu."""
    ideal_code = iu_target / unit - DAC_OFFSET_UNITS
    return {
        "ideal_code": ideal_code,
        "code_margin_lsb": min(code, 2 ** CODE_BITS - 1 - code),
        "untrimmed_err_pct": 100 * (DAC_MID_UNITS * unit / iu_target - 1),
        "trim_step_err_lsb": code - ideal_code,
    }


def bias_errors(currents, iu_target):
    """Signed error of each OTA's supply current against its multiple of Iu, keyed by tail, in percent."""
    return {tail: 100 * (current / (OTA_MULTIPLES[tail] * iu_target) - 1) for tail, current in currents.items()}


def measure_cal(record, timing=Timing(), vdd=VDD, vref=VREF, span=AVERAGE_SPAN, threshold=CHARGE_THRESHOLD):
    time = record["time"]
    logic = vdd / 2

    # Find reset release and calibration done
    releases = rising_edges(time, record["v(rst_n)"], logic)
    if releases.size == 0:
        raise MeasureError("rst_n never rises")
    done = rising_edges(time, record["v(cal_done)"], logic)
    done = done[done > releases[0]]
    if done.size == 0:
        raise MeasureError("cal_done never rises after reset release")
    end = time[-1]
    if end - span < done[0]:
        raise MeasureError(f"the averaging span, the last {span:g} s of the record, starts before cal_done "
                           f"rises at {done[0]:.9g} s")

    # Take C_cal from the last charging window
    windows = charging_windows(time, record["i(vramp)"], threshold, timing.slot / 2)
    if not windows:
        raise MeasureError(f"no charging window: i(vramp) never stays above {threshold:g} A for half a slot")
    window_start, window_end = windows[-1]
    charge = integrate(time, record["i(vramp)"], window_start, window_end)
    ramp = np.interp([window_start, window_end], time, record["v(ramp)"])
    if ramp[1] - ramp[0] <= 0:
        raise MeasureError("the ramp does not rise over the last charging window")
    c_cal = charge / (ramp[1] - ramp[0])
    iu_target = c_cal * vref / timing.slot

    # Read the code and the settled currents
    code = read_code([record[f"v(code{k})"][-1] for k in range(CODE_BITS)], vdd)
    averages = {}
    for name in ("i(vmaster)",) + tuple(f"i(vota{tail})" for tail in OTA_MULTIPLES):
        averages[name] = time_average(time, record[name], end - span, end)
        if averages[name] <= 0:
            raise MeasureError(f"{name} averages {averages[name]:.4g} A; the bench must give it as a "
                               "positive current")
    unit = averages["i(vmaster)"] / (DAC_OFFSET_UNITS + code)
    errors = bias_errors({tail: averages[f"i(vota{tail})"] for tail in OTA_MULTIPLES}, iu_target)

    figures = {
        "cycles": (done[0] - releases[0]) / timing.slot,
        "c_cal_pf": c_cal * 1e12,
        "iu_target_na": iu_target * 1e9,
        "code": code,
        "unit_na": unit * 1e9,
        **trim_figures(code, unit, iu_target),
        "bias_err_pct": worst_magnitude(list(errors.values())),
    }
    for tail, error in errors.items():
        figures[f"bias_err_{tail}_pct"] = error
    return figures


# Command line

def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {float(value):.6g}")
    return "\n".join(lines)


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("file", type=Path, help="file written by ngspice wrdata")
    common.add_argument("--slot", type=float, default=SLOT, help="slot length T in s (default %(default)g)")
    common.add_argument("--first-slot", type=float, help="start of slot A of frame 0 in s (default: one slot)")
    common.add_argument("--reset-release", type=float, default=RESET_RELEASE,
                        help="reset release in s (default %(default)g)")
    common.add_argument("--sample-lead", type=float, default=SAMPLE_LEAD,
                        help="samples are taken this long before each slot end, in s (default %(default)g)")

    top = argparse.ArgumentParser(prog="python -m atrimscfilter.measure",
                                  description="Measure an ngspice bench record and print its figures.")
    kinds = top.add_subparsers(dest="kind", required=True)

    multitone = kinds.add_parser("multitone", parents=[common], help="passband deviation and interpolation error")
    multitone.add_argument("--tones", type=float, nargs="+", default=list(MULTITONE_TONES))
    multitone.add_argument("--window-start", type=float, default=MULTITONE_START)
    multitone.add_argument("--window-length", type=float, default=MULTITONE_LENGTH)
    multitone.add_argument("--coefficients", help="coefficient file (default: design/coefficients.json)")

    tone = kinds.add_parser("tone", parents=[common], help="image rejection, THD and gain of one tone")
    tone.add_argument("--tone", type=float, default=TONE_FREQUENCY)
    tone.add_argument("--window-start", type=float, default=TONE_START)
    tone.add_argument("--window-length", type=float, default=TONE_LENGTH)
    tone.add_argument("--points", type=int, default=RESAMPLE_POINTS,
                      help="uniform points for the continuous THD (default %(default)d)")

    cal = kinds.add_parser("cal", parents=[common], help="calibration time, code and bias errors")
    cal.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", VDD)),
                     help="supply for the logic threshold (default: $SIGNOFF_VDD, else %(default)g)")
    cal.add_argument("--vref", type=float, default=VREF)
    cal.add_argument("--average", type=float, default=AVERAGE_SPAN, help="averaging span at the record's end")
    cal.add_argument("--charge-threshold", type=float, default=CHARGE_THRESHOLD,
                     help="i(vramp) above this marks a charging window, in A (default %(default)g)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    timing = Timing(args.slot, args.first_slot if args.first_slot is not None else args.slot,
                    args.reset_release, args.sample_lead)
    try:
        if args.kind == "multitone":
            record = read_record(args.file, INPUT_COLUMNS + OUTPUT_COLUMNS)
            figures = measure_multitone(record, load_counts(args.coefficients), timing, tuple(args.tones),
                                        args.window_start, args.window_length)
        elif args.kind == "tone":
            record = read_record(args.file, INPUT_COLUMNS + OUTPUT_COLUMNS)
            figures = measure_tone(record, timing, args.tone, args.window_start, args.window_length, args.points)
        else:
            record = read_record(args.file, CAL_COLUMNS)
            figures = measure_cal(record, timing, args.vdd, args.vref, args.average, args.charge_threshold)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    # Refuse to print a figure that came out NaN or infinite
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        print(f"measure: error: figure(s) not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
