"""Measurement tests on synthetic records."""

import numpy as np
import pytest

from atrimscfilter import design, measure
from atrimscfilter.measure import MeasureError, Timing

TIMING = Timing()
EDGE = 2e-9
COMMON_MODE = 0.6


@pytest.fixture(scope="module")
def counts():
    return design.load_counts()


def held(instants, values, boundaries, edge=EDGE):
    """Staircase that steps to values[k] at boundaries[k], over `edge` seconds."""
    index = np.searchsorted(boundaries, instants, side="right") - 1
    current = np.where(index >= 0, values[np.clip(index, 0, None)], 0.0)
    previous = np.where(index >= 1, values[np.clip(index - 1, 0, None)], 0.0)
    since = instants - boundaries[np.clip(index, 0, None)]
    fraction = np.where(index >= 0, np.clip(since / edge, 0, 1), 1.0)
    return previous + (current - previous) * fraction


def stream_record(path, x, y, end, early_half=True, swap_sides=False, points_per_slot=8):
    """Write a bench-like record: x[m] held from slot B(m-1), y[n] in slot n + 2.

    In the first half of each output slot the output still shows the previous sample, as a
    multiplexer that connects late would, so that sampling at the wrong end of a slot shows.
    """
    slot, first = TIMING.slot, TIMING.first_slot
    slots = np.arange(int(end / slot) + 2)
    starts = first + (slots - 1) * slot
    base = np.linspace(0, end, int(end / slot) * points_per_slot + 1)
    edges = np.concatenate([starts, starts + EDGE, starts + slot / 2, starts + slot / 2 + EDGE])
    time = np.unique(np.concatenate([base, edges[(edges >= 0) & (edges <= end)]]))

    # Hold the input from slot B(m-1)
    input_boundaries = first + (2 * np.arange(len(x)) - 1) * slot
    difference_in = held(time, np.asarray(x, dtype=float), input_boundaries)

    # Hold the output, late by half a slot when asked
    output_starts = first + (np.arange(len(y)) + 2) * slot
    if early_half:
        boundaries = output_starts + slot / 2
    else:
        boundaries = output_starts
    difference_out = held(time, np.asarray(y, dtype=float), boundaries)
    if swap_sides:
        difference_out = -difference_out

    columns = {
        "v(xinp)": COMMON_MODE + difference_in / 2, "v(xinn)": COMMON_MODE - difference_in / 2,
        "v(outp)": COMMON_MODE + difference_out / 2, "v(outn)": COMMON_MODE - difference_out / 2,
    }
    write_columns(path, time, columns)
    return path


def write_columns(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<14}" for name in names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def multitone_input(frames, tones=measure.MULTITONE_TONES, amplitudes=None, first=0):
    amplitudes = amplitudes or [0.1] * len(tones)
    m = np.arange(first, frames)
    return sum(a * np.sin(2 * np.pi * f * m / TIMING.input_rate + 0.3 * k)
               for k, (f, a) in enumerate(zip(tones, amplitudes)))


def designed_tones(counts, frames, gains_db=(0.0, 0.0, 0.0)):
    """Designed output of the multitone, each tone scaled by its own gain error."""
    outputs = np.zeros(2 * frames)
    for k, (frequency, gain) in enumerate(zip(measure.MULTITONE_TONES, gains_db)):
        single = [0.0] * 3
        single[k] = 0.1
        outputs += 10 ** (gain / 20) * design.polyphase_output(counts, multitone_input(frames, amplitudes=single))
    return outputs


FRAMES = 30
END = 0.85e-3


def run_multitone(tmp_path, counts, y, **options):
    path = stream_record(tmp_path / "multitone.dat", multitone_input(FRAMES), y, END, **options)
    return measure.measure_multitone(measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS),
                                     counts)


# Pure functions

def test_tone_amplitude_known_sine():
    n = np.arange(64)
    samples = 0.3 * np.cos(2 * np.pi * 3e3 * n / 64e3 + 0.7) + 0.05 * np.sin(2 * np.pi * 5e3 * n / 64e3)
    assert abs(measure.tone_amplitude(samples, 3e3, 64e3)) == pytest.approx(0.3, rel=1e-12)
    assert abs(measure.tone_amplitude(samples, 5e3, 64e3)) == pytest.approx(0.05, rel=1e-12)
    assert abs(measure.tone_amplitude(samples, 7e3, 64e3)) < 1e-12


@pytest.mark.parametrize("values, expected", [([0.1, 0.3], 0.3), ([0.3, 0.1], 0.3), ([-0.3, 0.1], 0.3),
                                              ([0.1, -0.3], 0.3), ([2.0, -5.0, 1.0], 5.0), ([-5.0, 2.0], 5.0)])
def test_worst_magnitude_in_both_orders(values, expected):
    assert measure.worst_magnitude(values) == pytest.approx(expected)


def test_slot_sampling_instants():
    assert TIMING.input_times(2) == pytest.approx([2 * TIMING.slot - 20e-9, 4 * TIMING.slot - 20e-9])
    assert TIMING.output_times(2) == pytest.approx([4 * TIMING.slot - 20e-9, 5 * TIMING.slot - 20e-9])


def test_sample_outside_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError, match="outside the record"):
        measure.sample(time, time, [1.5])


def test_interpolation_error_of_known_signals():
    designed = np.sin(np.arange(64) / 5)
    assert measure.interpolation_error_db(2 * designed, designed) == pytest.approx(0.0, abs=1e-12)
    assert measure.interpolation_error_db(-designed, designed) == pytest.approx(20 * np.log10(2), abs=1e-12)
    assert measure.interpolation_error_db(1.01 * designed, designed) == pytest.approx(-40.0, abs=1e-9)


def test_harmonic_distortion_known_answer():
    n = np.arange(32)
    samples = np.sin(2 * np.pi * n / 32) + 0.01 * np.sin(6 * np.pi * n / 32) + 0.001 * np.cos(14 * np.pi * n / 32)
    expected = 10 * np.log10(0.01 ** 2 + 0.001 ** 2)
    assert measure.harmonic_distortion_db(samples, 2e3, 64e3) == pytest.approx(expected, abs=1e-9)


def test_trim_formulas():
    iu = 48e-9
    unit = iu / 25.7
    figures = measure.trim_figures(14, unit, iu)
    assert figures["ideal_code"] == pytest.approx(14.2)
    assert figures["trim_step_err_lsb"] == pytest.approx(-0.2)
    assert figures["code_margin_lsb"] == 14
    assert figures["untrimmed_err_pct"] == pytest.approx(100 * (27 / 25.7 - 1))
    assert measure.trim_figures(29, unit, iu)["code_margin_lsb"] == 2


def test_bias_errors_signed_by_tail():
    iu = 50e-9
    errors = measure.bias_errors({7: 14 * iu * 1.02, 6: 12 * iu * 0.95, 4: 8 * iu}, iu)
    assert errors[7] == pytest.approx(2.0)
    assert errors[6] == pytest.approx(-5.0)
    assert errors[4] == pytest.approx(0.0, abs=1e-9)


# Tone fit

FIT_AMPLITUDES = (0.1, 0.07, 0.03)
FIT_PHASES = (0.4, -1.1, 2.5)


def fit_samples(rate, amplitudes=FIT_AMPLITUDES, images=(0.0, 0.0, 0.0), offset=0.02):
    """Samples of the multitone over exactly one measurement window, with an image of each tone if asked."""
    n = np.arange(round(measure.MULTITONE_LENGTH * rate))
    samples = np.full(len(n), offset)
    for frequency, amplitude, phase, image in zip(measure.MULTITONE_TONES, amplitudes, FIT_PHASES, images):
        samples += amplitude * np.cos(2 * np.pi * frequency * n / rate + phase)
        samples += image * np.sin(2 * np.pi * (rate / 2 - frequency) * n / rate + 0.3)
    return samples


def test_default_windows_start_on_a_frame():
    for start, length in ((measure.MULTITONE_START, measure.MULTITONE_LENGTH),
                          (measure.TONE_START, measure.TONE_LENGTH)):
        assert start / TIMING.slot == pytest.approx(22, abs=1e-9)
        assert length == pytest.approx(0.5e-3)


def test_default_windows_hold_enough_samples():
    time = np.array([0.0, 1e-3])
    record = {"time": time}
    outputs, inputs = measure.output_window(record, TIMING, measure.MULTITONE_START, measure.MULTITONE_LENGTH)
    assert len(outputs) == 32
    assert len(inputs) == 16


def test_fit_recovers_unequal_amplitudes():
    amplitudes = measure.multitone_amplitudes(fit_samples(64e3), measure.MULTITONE_TONES, 64e3, images=True)
    assert amplitudes == pytest.approx(FIT_AMPLITUDES, rel=1e-6)


def test_fit_at_the_input_rate_recovers_unequal_amplitudes():
    amplitudes = measure.multitone_amplitudes(fit_samples(32e3), measure.MULTITONE_TONES, 32e3, images=False)
    assert amplitudes == pytest.approx(FIT_AMPLITUDES, rel=1e-6)


def test_fit_ignores_the_images():
    samples = fit_samples(64e3, images=(0.05, 0.02, 0.08))
    amplitudes = measure.multitone_amplitudes(samples, measure.MULTITONE_TONES, 64e3, images=True)
    assert amplitudes == pytest.approx(FIT_AMPLITUDES, rel=1e-6)

    # Show that an image left out of the fit would move the tones
    without = measure.multitone_amplitudes(samples, measure.MULTITONE_TONES, 64e3, images=False)
    assert np.max(np.abs(without / FIT_AMPLITUDES - 1)) > 1e-3


def test_fit_matches_the_bin_over_whole_periods():
    n = np.arange(64)
    samples = 0.3 * np.cos(2 * np.pi * 3e3 * n / 64e3 + 0.7) + 0.05 * np.sin(2 * np.pi * 5e3 * n / 64e3)
    fitted = measure.fit_amplitudes(samples, [3e3, 5e3], 64e3)
    assert fitted == pytest.approx([measure.tone_amplitude(samples, f, 64e3) for f in (3e3, 5e3)], abs=1e-12)


@pytest.mark.parametrize("samples, frequencies, rate, message", [
    (10, [1e3, 3e3, 6e3, 31e3, 29e3, 26e3], 64e3, "10 samples cannot fit 13 unknowns"),
    (32, [1e3, 32e3], 64e3, "32000 Hz cannot be fitted"),
    (32, [1e3, 40e3], 64e3, "40000 Hz cannot be fitted"),
    (32, [0.0, 3e3], 64e3, "0 Hz cannot be fitted"),
    (32, [16e3, 32e3 - 16e3], 64e3, "two regressors at 16000 Hz"),
    (32, [1e3, 3e3, 1e3], 64e3, "two regressors at 1000 Hz"),
    (16, [1e3, 32e3 - 1e3], 32e3, "31000 Hz cannot be fitted"),
    (32, [1e3, 1.001e3], 64e3, "ill-conditioned"),
])
def test_ill_conditioned_fit_fails(samples, frequencies, rate, message):
    with pytest.raises(MeasureError, match=message):
        measure.fit_amplitudes(np.ones(samples), frequencies, rate)


# Multitone

def test_multitone_of_the_designed_filter(tmp_path, counts):
    figures = run_multitone(tmp_path, counts, design.polyphase_output(counts, multitone_input(FRAMES)))
    assert figures["interp_err_db"] < -120
    assert figures["passband_dev_db"] < 1e-6



def test_multitone_gains_follow_the_designed_response(tmp_path, counts):
    # Run the stimulus for 200 frames before the record, so that the output is in steady state
    history = 200
    x = multitone_input(FRAMES, first=-history)
    y = design.polyphase_output(counts, x)[2 * history:]
    path = stream_record(tmp_path / "multitone.dat", x[history:], y, END)
    figures = measure.measure_multitone(measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS),
                                        counts)

    # The designed response at each tone is about the passband gain of 2 on a zero-stuffed input.
    for frequency in measure.MULTITONE_TONES:
        expected = 20 * np.log10(abs(design.rational_response(counts.numerator(), counts.denominator(),
                                                              [frequency])[0]) / 2)
        assert figures[measure.gain_name(frequency)] == pytest.approx(expected, abs=1e-6)


def test_multitone_twice_the_gain_fails_clearly(tmp_path, counts):
    figures = run_multitone(tmp_path, counts, 2 * design.polyphase_output(counts, multitone_input(FRAMES)))
    assert figures["interp_err_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["passband_dev_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_multitone_swapped_slots_fail_clearly(tmp_path, counts):
    y = design.polyphase_output(counts, multitone_input(FRAMES))
    swapped = y.reshape(-1, 2)[:, ::-1].ravel()
    figures = run_multitone(tmp_path, counts, swapped)
    print(figures)
    assert figures["interp_err_db"] > -15


def test_multitone_flipped_sign_fails_clearly(tmp_path, counts):
    y = design.polyphase_output(counts, multitone_input(FRAMES))
    straight = run_multitone(tmp_path, counts, y)
    flipped = run_multitone(tmp_path, counts, y, swap_sides=True)
    assert flipped["interp_err_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)

    # Check that the amplitudes alone cannot see the flip
    assert flipped["passband_dev_db"] < 1e-6
    for frequency in measure.MULTITONE_TONES:
        name = measure.gain_name(frequency)
        assert flipped[name] == pytest.approx(straight[name], abs=1e-9)


@pytest.mark.parametrize("tone", range(len(measure.MULTITONE_TONES)))
def test_multitone_one_tone_doubled(tmp_path, counts, tone):
    gains_db = [0.0] * len(measure.MULTITONE_TONES)
    gains_db[tone] = 20 * np.log10(2)
    figures = run_multitone(tmp_path, counts, designed_tones(counts, FRAMES, gains_db))

    # The start-up of the stimulus at frame 0 is no tone of the fit, and leaks into it at parts in 1e7
    assert figures["passband_dev_db"] == pytest.approx(20 * np.log10(2), abs=1e-5)


def test_multitone_one_slot_late_fails_clearly(tmp_path, counts):
    y = design.polyphase_output(counts, multitone_input(FRAMES))
    late = np.concatenate([[0.0], y[:-1]])
    figures = run_multitone(tmp_path, counts, late)
    assert figures["interp_err_db"] > -15


def test_sampling_at_the_wrong_end_of_the_slot_fails(tmp_path, counts):
    y = design.polyphase_output(counts, multitone_input(FRAMES))
    path = stream_record(tmp_path / "multitone.dat", multitone_input(FRAMES), y, END)
    record = measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS)

    # Sample just after each slot starts instead of just before it ends
    early = Timing(sample_lead=TIMING.slot - 50e-9)
    assert measure.measure_multitone(record, counts)["interp_err_db"] < -120
    assert measure.measure_multitone(record, counts, early)["interp_err_db"] > -15


@pytest.mark.parametrize("gains_db, worst", [((0.1, 0.0, 0.3), 0.3), ((0.3, 0.0, 0.1), 0.3),
                                             ((-0.3, 0.0, 0.1), 0.3), ((0.1, -0.05, -0.3), 0.3)])
def test_multitone_worst_tone_in_both_orders(tmp_path, counts, gains_db, worst):
    figures = run_multitone(tmp_path, counts, designed_tones(counts, FRAMES, gains_db))
    assert figures["passband_dev_db"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("end, message", [(0.84e-3, "before the window's end at 0.00084375 s"),
                                          (0.3e-3, "outside the record")])
def test_short_multitone_record_fails(tmp_path, counts, end, message):
    y = design.polyphase_output(counts, multitone_input(FRAMES))
    path = stream_record(tmp_path / "multitone.dat", multitone_input(FRAMES), y, end)
    record = measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS)
    with pytest.raises(MeasureError, match=message):
        measure.measure_multitone(record, counts)


# Tone

def continuous_tone_record(path, amplitude, third, image, input_amplitude=0.3, end=1.6e-3):
    time = np.linspace(0, end, int(end / 1e-7) + 1)
    x = input_amplitude * np.sin(2 * np.pi * 2e3 * time)
    y = (amplitude * np.sin(2 * np.pi * 2e3 * time + 0.4) + third * np.sin(2 * np.pi * 6e3 * time)
         + image * np.cos(2 * np.pi * 30e3 * time))
    write_columns(path, time, {"v(xinp)": COMMON_MODE + x / 2, "v(xinn)": COMMON_MODE - x / 2,
                               "v(outp)": COMMON_MODE + y / 2, "v(outn)": COMMON_MODE - y / 2})
    return path


def test_tone_known_answers(tmp_path):
    path = continuous_tone_record(tmp_path / "tone.dat", 0.6, 0.006, 0.003)
    figures = measure.measure_tone(measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS))
    print(figures)
    assert figures["image_rej_db"] == pytest.approx(20 * np.log10(0.6 / 0.003), abs=2e-3)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["thd_samples_db"] == pytest.approx(-40.0, abs=1e-3)

    # A sine sampled by a held stream keeps its amplitude at the 32 kS/s instants
    assert figures["gain_2k_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-6)


def test_tone_second_known_answer(tmp_path):
    path = continuous_tone_record(tmp_path / "tone.dat", 1.2, 0.0012, 0.012, input_amplitude=0.3)
    figures = measure.measure_tone(measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS))
    assert figures["gain_2k_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["image_rej_db"] == pytest.approx(40.0, abs=2e-3)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.01)


def test_held_output_shows_no_false_distortion(tmp_path, counts):
    frames = 60
    x = 0.3 * np.sin(2 * np.pi * 2e3 * np.arange(frames) / TIMING.input_rate)
    y = design.polyphase_output(counts, x)
    path = stream_record(tmp_path / "tone.dat", x, y, 1.6e-3, points_per_slot=16)
    figures = measure.measure_tone(measure.read_record(path, measure.INPUT_COLUMNS + measure.OUTPUT_COLUMNS))
    print(figures)
    assert figures["thd_db"] < -80
    assert figures["thd_samples_db"] < -100

    # The image of the designed filter shows its attenuation at 30 kHz
    response = design.rational_response(counts.numerator(), counts.denominator(), [2e3, 30e3])
    assert figures["image_rej_db"] == pytest.approx(20 * np.log10(abs(response[0] / response[1])), abs=0.01)


# Calibration

def cal_record(path, c_cal=1.6e-12, code=13, ideal=13.2, tail_errors=(0.02, -0.05, 0.01), done_cycles=41.5,
               windows=(12, 17, 22, 27, 32), end=0.8e-3, drop=None, vdd=1.2):
    slot = TIMING.slot
    iu = c_cal * 0.5 / slot
    unit = iu / (measure.DAC_OFFSET_UNITS + ideal)
    release = 10e-6
    done = release + done_cycles * slot
    window_starts = [release + k * slot for k in windows]

    # Gather every breakpoint so that linear interpolation is exact
    marks = [release - 5e-9, release + 5e-9, done - 1e-9, done + 1e-9]
    for start in window_starts:
        marks += [start - 1e-9, start + 1e-9, start + slot - 1e-9, start + slot + 1e-9,
                  start + 1.5 * slot, start + 1.5 * slot + 1e-9]
    time = np.unique(np.concatenate([np.linspace(0, end, int(end / (slot / 16)) + 1), marks]))
    time = time[(time >= 0) & (time <= end)]

    charge_current = 40e-9
    current = np.zeros_like(time)
    for start in window_starts:
        current += np.interp(time, [start - 1e-9, start + 1e-9, start + slot - 1e-9, start + slot + 1e-9],
                             [0, charge_current, charge_current, 0], left=0, right=0)
    charge = np.concatenate([[0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    ramp = np.zeros_like(time)
    for start in window_starts:
        inside = (time >= start - 1e-9) & (time <= start + 1.5 * slot)
        ramp[inside] = (charge[inside] - np.interp(start - 1e-9, time, charge)) / c_cal

    columns = {
        "v(rst_n)": np.interp(time, [release - 5e-9, release + 5e-9], [0, vdd]),
        "v(cal_done)": np.interp(time, [done - 1e-9, done + 1e-9], [0, vdd]),
        "v(ramp)": ramp,
        "i(vramp)": current,
        "i(vmaster)": np.full_like(time, (measure.DAC_OFFSET_UNITS + code) * unit),
    }
    for (tail, multiple), error in zip(measure.OTA_MULTIPLES.items(), tail_errors):
        columns[f"i(vota{tail})"] = np.full_like(time, multiple * iu * (1 + error))
    for k in range(5):
        trial = np.where(time < done, vdd * ((k + 1) % 2), vdd * ((code >> k) & 1))
        columns[f"v(code{k})"] = trial
    if drop:
        del columns[drop]
    write_columns(path, time, columns)
    return path


def run_cal(path, **options):
    return measure.measure_cal(measure.read_record(path, measure.CAL_COLUMNS), **options)


def test_cal_known_answers(tmp_path):
    figures = run_cal(cal_record(tmp_path / "cal.dat"))
    print(figures)
    assert figures["cycles"] == pytest.approx(41.5, abs=1e-6)
    assert figures["c_cal_pf"] == pytest.approx(1.6, rel=1e-6)
    assert figures["iu_target_na"] == pytest.approx(1.6e-12 * 0.5 / TIMING.slot * 1e9, rel=1e-6)
    assert figures["code"] == 13
    assert figures["ideal_code"] == pytest.approx(13.2, abs=1e-6)
    assert figures["trim_step_err_lsb"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["code_margin_lsb"] == 13
    assert figures["untrimmed_err_pct"] == pytest.approx(100 * (27 / 24.7 - 1), abs=1e-6)
    assert figures["bias_err_7_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["bias_err_6_pct"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["bias_err_4_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["bias_err_pct"] == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("tail_errors, worst", [((0.02, -0.05, 0.01), 5.0), ((-0.05, 0.02, 0.01), 5.0),
                                                ((0.01, 0.02, -0.05), 5.0), ((0.05, -0.02, 0.01), 5.0),
                                                ((0.01, 0.03, 0.02), 3.0), ((0.03, 0.01, 0.02), 3.0)])
def test_cal_worst_tail_in_both_orders(tmp_path, tail_errors, worst):
    figures = run_cal(cal_record(tmp_path / "cal.dat", tail_errors=tail_errors))
    assert figures["bias_err_pct"] == pytest.approx(worst, abs=1e-6)


def test_cal_reads_the_code_at_the_low_supply(tmp_path):
    figures = run_cal(cal_record(tmp_path / "cal.dat", code=26, ideal=25.8, vdd=1.08), vdd=1.08)
    assert figures["code"] == 26
    assert figures["code_margin_lsb"] == 5


def test_cal_without_done_fails(tmp_path):
    path = cal_record(tmp_path / "cal.dat", done_cycles=60, end=0.5e-3)
    with pytest.raises(MeasureError, match="cal_done never rises"):
        run_cal(path)


def test_cal_without_charging_window_fails(tmp_path):
    path = cal_record(tmp_path / "cal.dat", windows=())
    with pytest.raises(MeasureError, match="no charging window"):
        run_cal(path)


def test_cal_missing_column_fails(tmp_path):
    path = cal_record(tmp_path / "cal.dat", drop="i(vota4)")
    with pytest.raises(MeasureError, match=r"missing column\(s\) i\(vota4\)"):
        measure.read_record(path, measure.CAL_COLUMNS)


@pytest.mark.parametrize("column", ["i(vota7)", "i(vmaster)"])
def test_cal_without_a_class_or_the_master_fails(tmp_path, column):
    path = cal_record(tmp_path / "cal.dat", drop=column)
    with pytest.raises(MeasureError, match="missing column"):
        measure.read_record(path, measure.CAL_COLUMNS)


def test_cal_classes_are_those_of_the_filter():
    assert measure.OTA_MULTIPLES == {7: 14, 6: 12, 4: 8}


def test_cal_scales_each_class_by_its_own_multiple(tmp_path):
    # Give every class the same supply current; only the 6 Iu class then reads on target
    path = cal_record(tmp_path / "cal.dat", tail_errors=(0, 0, 0))
    record = measure.read_record(path, measure.CAL_COLUMNS)
    for tail in measure.OTA_MULTIPLES:
        record[f"i(vota{tail})"] = record["i(vota6)"].copy()
    figures = measure.measure_cal(record)
    assert figures["bias_err_6_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bias_err_7_pct"] == pytest.approx(100 * (12 / 14 - 1), abs=1e-6)
    assert figures["bias_err_4_pct"] == pytest.approx(50.0, abs=1e-6)
    assert figures["bias_err_pct"] == pytest.approx(50.0, abs=1e-6)


def test_cal_takes_the_unit_from_the_master_after_done(tmp_path):
    # A copy current that stops at cal_done is no longer in the record; halving the master halves the unit
    path = cal_record(tmp_path / "cal.dat")
    record = measure.read_record(path, measure.CAL_COLUMNS)
    full = measure.measure_cal(record)["unit_na"]
    record["i(vmaster)"] = record["i(vmaster)"] / 2
    assert measure.measure_cal(record)["unit_na"] == pytest.approx(full / 2, rel=1e-9)


def test_cal_master_in_the_wrong_sense_fails(tmp_path):
    path = cal_record(tmp_path / "cal.dat")
    record = measure.read_record(path, measure.CAL_COLUMNS)
    record["i(vmaster)"] = -record["i(vmaster)"]
    with pytest.raises(MeasureError, match="positive current"):
        measure.measure_cal(record)
