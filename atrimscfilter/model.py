"""Real-number model runner."""

import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from atrimscfilter.design import GRID, OUTPUT_RATE, ROOT, load_counts
from atrimscfilter.measure import SAMPLE_LEAD, Timing, fit_amplitudes

TOP = "atrimscfilter_model"
BUILD = ROOT / "build" / "model"
SOURCES = tuple(ROOT / path for path in (
    "model/atrim_model_pkg.sv",
    "model/half_delay_model.sv",
    "model/summer_rec_model.sv",
    "model/summer_out_model.sv",
    "model/out_mux_model.sv",
    "model/reference_model.sv",
    "model/cal_ramp_model.sv",
    "model/strongarm_model.sv",
    "rtl/cal_sar.sv",
    "model/atrimscfilter_model.sv",
))

CLASSES = ("r", "h", "hs", "s")
CLASS_QUANTITIES = ("a0", "gm", "slew", "cload", "gain_err")
CORNER_NAMES = ("vdd", "temp_c", "period", "vref", "c_cal", "unit_current", "base_units", "cmp_offset")
PARAMETER_NAMES = CORNER_NAMES + tuple(f"{quantity}_{cls}" for cls in CLASSES for quantity in CLASS_QUANTITIES)
COUNT_NAMES = ("count_b", "count_c1", "count_c2", "count_e00", "count_e01", "count_e02",
               "count_e10", "count_e11", "count_e12", "count_cf")
RESET_RELEASE_NS = 10000
DONE_LINE = "atrimscfilter_model: done"

# Nominal corner
PERIOD = 15.625e-6
VREF = 0.5
C_CAL = 1.5e-12
BASE_UNITS = 11
# 22.4 units of the target, so that the search ends at code 11 with 11.5 + 11 units, 0.4% high
UNIT_CURRENT = C_CAL * VREF / PERIOD / 22.4

# Nominal OTA classes at their designed tails and loads
TAIL_UNITS = {"r": 7, "h": 7, "hs": 4, "s": 6}
PAIR_GM_PER_AMP = 31.0
NOMINAL_A0 = 1e4
UNIT_SMALL = 1.5e-15 * 7.0 * 7.0
UNIT_SUMMER = 1.5e-15 * 8.6 * 8.6
CI_UNITS = {"h": 12, "hs": 6}
CMFB_LOAD = 0.15e-12
SUMMER_WIRE_LOAD = 0.03e-12
OUTPUT_LOAD = 1e-12


class ModelError(Exception):
    pass


# Parameters

def summer_feedback_load(counts):
    """Cf in series with the input branches, as the summer's OTA sees it in its transfer slot."""
    cf = GRID * UNIT_SUMMER
    beta = GRID / (GRID + counts.b + counts.c1 + counts.c2)
    return cf * (1 - beta)


def nominal_parameters(counts=None):
    """An ideal-ish OTA (a0 of 1e4) at each class's designed tail and real load, at 1.2 V and 27 C."""
    counts = counts or load_counts()
    unit_target = C_CAL * VREF / PERIOD
    e0, e1 = counts.e0, counts.e1

    # Add up each class's load per side: next stages' input branches, Cf through the inputs, CMFB
    h_loads = [CI_UNITS["h"] * UNIT_SMALL + (counts.c1 + e1[0]) * UNIT_SUMMER,
               CI_UNITS["h"] * UNIT_SMALL + e0[1] * UNIT_SUMMER,
               CI_UNITS["hs"] * UNIT_SMALL + (counts.c2 + e1[1]) * UNIT_SUMMER]
    hs_loads = [CI_UNITS["hs"] * UNIT_SMALL + e0[2] * UNIT_SUMMER, e1[2] * UNIT_SUMMER]
    loads = {
        "r": CI_UNITS["h"] * UNIT_SMALL + e0[0] * UNIT_SUMMER + summer_feedback_load(counts)
             + CMFB_LOAD + SUMMER_WIRE_LOAD,
        "h": max(h_loads) + CMFB_LOAD,
        "hs": max(hs_loads) + CMFB_LOAD,
        "s": OUTPUT_LOAD + summer_feedback_load(counts) + CMFB_LOAD + SUMMER_WIRE_LOAD,
    }

    parameters = {"vdd": 1.2, "temp_c": 27.0, "period": PERIOD, "vref": VREF, "c_cal": C_CAL,
                  "unit_current": UNIT_CURRENT, "base_units": BASE_UNITS, "cmp_offset": 0.0}
    for cls, tail_units in TAIL_UNITS.items():
        tail = tail_units * unit_target

        # Take gm of one input device at half the tail, and slew each output at half the tail
        parameters[f"a0_{cls}"] = NOMINAL_A0
        parameters[f"gm_{cls}"] = PAIR_GM_PER_AMP * tail / 2
        parameters[f"slew_{cls}"] = tail / loads[cls]
        parameters[f"cload_{cls}"] = loads[cls]
        parameters[f"gain_err_{cls}"] = 0.0
    return parameters


def count_parameters(counts):
    named = counts.named()
    return {f"count_{name}": int(value) for name, value in named.items()} | {"count_cf": GRID}


def read_params(path):
    """Read a parameter file of `name value` lines, with # starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected `name value`, got {line.strip()!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: non-numeric value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: value not finite in {line.strip()!r}")
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        parameters[name] = value
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ModelError(f"{path}: missing parameter(s) {', '.join(missing)}")
    return parameters


def write_params(path, parameters, counts=None):
    """Write the parameters and the capacitor counts; counts given in the dict must agree with the design."""
    counts = counts or load_counts()
    designed = count_parameters(counts)
    for name, value in parameters.items():
        if name in designed and value != designed[name]:
            raise ModelError(f"{name} = {value:g} differs from the design's {designed[name]}")
    lines = [f"{name} {float(value)!r}" for name, value in parameters.items() if name not in designed]
    lines += [f"{name} {value}" for name, value in designed.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# Build and run

def compile_model(build=BUILD, sources=None):
    sources = tuple(Path(source) for source in (sources or SOURCES))
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise ModelError(f"model source(s) missing: {', '.join(missing)}")
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    target = build / f"{TOP}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(target), *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return target


def model_timing(period, reset_release_ns=RESET_RELEASE_NS):
    release = reset_release_ns * 1e-9
    edges = release / period
    if reset_release_ns <= 0 or abs(edges - round(edges)) < 1e-9:
        raise ModelError(f"reset release at {reset_release_ns} ns must be positive and off the clock edges")
    return Timing(slot=period, first_slot=period * (math.floor(edges) + 1), reset_release=release,
                  sample_lead=SAMPLE_LEAD)


@dataclass
class ModelRun:
    timing: Timing
    times: np.ndarray
    slots: np.ndarray
    cal: dict
    cpu_seconds: float
    log: str

    @property
    def samples(self):
        """Interpolator output y[n] for the input frames from frame 0; y[n] is read at the end of slot n + 2."""
        return self.slots[2:]

    @property
    def simulated_seconds(self):
        return float(self.times[-1])


def run_model(vvp, parameters, inputs, workdir, counts=None, fixed_bias=False,
              reset_release_ns=RESET_RELEASE_NS):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("the input must be a non-empty sequence of finite samples")
    timing = model_timing(parameters["period"], reset_release_ns)

    # Write the run's files
    paths = {name: workdir / f"{name}.txt" for name in ("params", "input", "output", "cal")}
    write_params(paths["params"], parameters, counts)
    paths["input"].write_text("".join(f"{float(value)!r}\n" for value in inputs))
    for name in ("output", "cal"):
        paths[name].unlink(missing_ok=True)

    # Run vvp and take its own CPU time
    command = ["vvp", "-n", str(Path(vvp).resolve())] + [f"+{name}={path}" for name, path in paths.items()]
    command.append(f"+reset_release_ns={reset_release_ns}")
    if fixed_bias:
        command.append("+fixed_bias")
    log_path = workdir / "vvp.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=workdir)
        _, status, usage = os.wait4(process.pid, 0)
    log = log_path.read_text()
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or DONE_LINE not in log:
        raise ModelError(f"vvp failed (exit {code}) in {workdir}:\n{log[-2000:]}")

    slot_count = 2 * inputs.size + 2
    times, slots = read_output(paths["output"], timing, slot_count)
    cal = read_cal(paths["cal"])
    return ModelRun(timing, times, slots, cal, usage.ru_utime + usage.ru_stime, log)


# Output and calibration files

def data_lines(path, kind):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such {kind} file")
    text = path.read_text()
    if not text:
        raise ModelError(f"{path}: empty {kind} file")
    if not text.endswith("\n"):
        raise ModelError(f"{path}: the last line is cut (no line end)")
    return text.splitlines()


def read_output(path, timing, slot_count):
    """Read `time_s slot_index vout_diff_V` lines, one per slot from slot A of frame 0."""
    lines = data_lines(path, "output")
    times, values = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}:{number}: {len(fields)} fields where 3 are expected (garbled or cut line)")
        try:
            time, index, value = float(fields[0]), int(fields[1]), float(fields[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ModelError(f"{path}:{number}: value not finite in {line.strip()!r}")
        if index != number - 1:
            raise ModelError(f"{path}:{number}: slot {index} where slot {number - 1} is expected")
        expected = float(timing.slot_end(index))
        if abs(time - expected) > 1e-12:
            raise ModelError(f"{path}:{number}: time {time:.12g} s where {expected:.12g} s is expected")
        times.append(time)
        values.append(value)
    if len(values) != slot_count:
        raise ModelError(f"{path}: {len(values)} slots where {slot_count} are expected (truncated file)")
    return np.array(times), np.array(values)


def read_cal(path):
    """Read `cycle code window strobe decision cal_done master_current_A` lines, one per clock cycle."""
    lines = data_lines(path, "calibration")
    names = ("cycle", "code", "window", "strobe", "decision", "cal_done")
    columns = {name: [] for name in names + ("master_current",)}
    strobed = False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 7:
            raise ModelError(f"{path}:{number}: {len(fields)} fields where 7 are expected (garbled or cut line)")

        # Allow an unknown decision only before the comparator's first strobe
        strobed = strobed or fields[3] == "1"
        if fields[4].lower() == "x" and not strobed:
            fields[4] = "-1"
        try:
            values = [int(field) for field in fields[:6]] + [float(fields[6])]
        except ValueError:
            raise ModelError(f"{path}:{number}: non-numeric or unknown field in {line.strip()!r}") from None
        if values[0] != number - 1:
            raise ModelError(f"{path}:{number}: cycle {values[0]} where cycle {number - 1} is expected")
        if not (0 <= values[1] < 32 and all(v in (0, 1) for v in values[2:4] + values[5:6])
                and values[4] in (-1, 0, 1) and math.isfinite(values[6]) and values[6] >= 0):
            raise ModelError(f"{path}:{number}: value out of range in {line.strip()!r}")
        for name, value in zip(columns, values):
            columns[name].append(value)
    return {name: np.array(values) for name, values in columns.items()}


def calibration_result(run):
    """Cycles from reset release to cal_done, the frozen code and the master current after it."""
    done = np.flatnonzero(run.cal["cal_done"] == 1)
    if done.size == 0:
        raise ModelError(f"cal_done never rises in {len(run.cal['cycle'])} cycles")
    first = int(done[0])
    if not np.all(run.cal["cal_done"][first:] == 1):
        raise ModelError("cal_done falls again after it rose")
    rise = run.timing.first_slot + first * run.timing.slot
    return {
        "cycles": (rise - run.timing.reset_release) / run.timing.slot,
        "code": int(run.cal["code"][-1]),
        "master_current": float(run.cal["master_current"][-1]),
    }


# Gain

def passband_gain_db(outputs, inputs, frequency=2e3, output_rate=OUTPUT_RATE):
    """Tone gain from 64 kS/s output samples and the 32 kS/s input samples of the same window.

    The output fit holds a DC term, the tone and its image at rate/2 - f, so the window need not hold
    whole periods. At the input rate that image falls on the tone itself, so the input fit has the tone only.
    """
    output_amplitude = abs(fit_amplitudes(outputs, [frequency, output_rate / 2 - frequency], output_rate)[0])
    input_amplitude = abs(fit_amplitudes(inputs, [frequency], output_rate / 2)[0])
    return 20 * np.log10(output_amplitude / input_amplitude)


def window_gain_db(run, inputs, start, length, frequency=2e3):
    """Tone gain of a model run over the samples taken in [start, start + length)."""
    timing = run.timing
    outputs = np.flatnonzero((timing.output_times(run.samples.size) >= start)
                             & (timing.output_times(run.samples.size) < start + length))
    frames = np.flatnonzero((timing.input_times(len(inputs)) >= start)
                            & (timing.input_times(len(inputs)) < start + length))
    if outputs.size == 0 or frames.size == 0:
        raise ModelError(f"no samples fall in the window {start:g} s + {length:g} s")
    return passband_gain_db(run.samples[outputs], np.asarray(inputs)[frames], frequency, timing.output_rate)
