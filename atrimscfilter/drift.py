"""Bias drift at a frozen code between the ends of the temperature range."""

import os
import re
import sys
from pathlib import Path

from atrimscfilter import measure
from atrimscfilter.spice import ROOT, SpiceError, run_deck, signoff_environment

COLD = -40.0
HOT = 125.0
VREF = 0.5
SLOT = 15.625e-6
CODE_BITS = 5
CAL_DECK = ROOT / "benches" / "cal.sp"
DC_DECK = ROOT / "benches" / "drift_dc.sp"

TEMP_LINE = re.compile(r"^\s*\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\"?circuits/\S+\"?\s*$", re.IGNORECASE | re.MULTILINE)
RUN_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


def header_at(text, temp):
    """The corner header with its one .temp line set to temp."""
    lines = TEMP_LINE.findall(text)
    if len(lines) != 1:
        raise SpiceError(f"the header holds {len(lines)} .temp lines where one is expected")
    return TEMP_LINE.sub(f".temp {temp:g}", text)


def without_cells(text):
    """A deck without its own copies of the project's cells, which the netlist supplies."""
    return CELL_INCLUDE.sub("", text)


def run_temperatures(log):
    """Every analysis temperature that ngspice reports in a log."""
    values = [float(value) for value in RUN_TEMP.findall(log)]
    if not values:
        raise SpiceError("the log reports no analysis temperature")
    return values


def check_temperature(log_path, temp):
    temps = run_temperatures(Path(log_path).read_text(errors="replace"))
    wrong = [value for value in temps if abs(value - temp) > 1e-6]
    if wrong:
        raise SpiceError(f"{log_path}: ran at {wrong[0]:g} C, not {temp:g} C")


def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS or int(code) != code:
        raise ValueError(f"code {code!r} is outside 0 to {2 ** CODE_BITS - 1}")
    return {f"code{k}": (int(code) >> k) & 1 for k in range(CODE_BITS)}


def drift_pct(master_current, c_cal, vref=VREF, period=SLOT):
    """Error of the master current against C_cal vref / T, in percent."""
    if master_current <= 0 or c_cal <= 0:
        raise ValueError(f"master current {master_current:g} A and C_cal {c_cal:g} F must be positive")
    return 100 * (master_current / (c_cal * vref / period) - 1)


def calibrate(environment, temp, run_dir, vdd):
    """The code that the calibration transient finds at temp."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_at(environment.header.read_text(), temp))
    run_deck(CAL_DECK, run_dir, header, environment.netlist, text=without_cells(CAL_DECK.read_text()),
             expect=("cycles",))
    check_temperature(run_dir / f"{CAL_DECK.stem}.log", temp)
    record = measure.read_record(run_dir / "cal.dat", measure.CAL_COLUMNS)
    return measure.measure_cal(record, vdd=vdd)["code"]


def frozen_bias(environment, temp, code, run_dir):
    """Master current and C_cal at temp with the code frozen and the half unit on."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_at(environment.header.read_text(), temp))
    figures = run_deck(DC_DECK, run_dir, header, environment.netlist, params=code_bits(code),
                       expect=("i_master", "settle_ppm", "c_cal"))
    check_temperature(run_dir / f"{DC_DECK.stem}.log", temp)
    if figures["settle_ppm"] > 100:
        raise SpiceError(f"the master current still moves {figures['settle_ppm']:.0f} ppm over 50 us at {temp:g} C")
    return figures["i_master"], figures["c_cal"]


def main():
    try:
        environment = signoff_environment()
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = {}
        for name, cal_temp, run_temp in (("up", COLD, HOT), ("down", HOT, COLD)):
            print(f"drift: calibrating at {cal_temp:g} C", flush=True)
            code = calibrate(environment, cal_temp, environment.directory / f"cal_{name}", vdd)
            print(f"drift: code {code}; running it at {run_temp:g} C", flush=True)
            current, c_cal = frozen_bias(environment, run_temp, code, environment.directory / f"dc_{name}")
            figures["code_cold" if cal_temp == COLD else "code_hot"] = code
            figures[f"drift_{name}_pct"] = drift_pct(current, c_cal)
    except KeyError as error:
        print(f"drift: error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (SpiceError, measure.MeasureError, ValueError, OSError) as error:
        print(f"drift: error: {error}", file=sys.stderr)
        return 1
    for name in ("drift_up_pct", "drift_down_pct"):
        print(f"{name} = {figures[name]:.4f}")
    for name in ("code_cold", "code_hot"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
