#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from atrimscfilter import measure  # noqa: E402

WIDTH, HEIGHT, DPI = 5.0, 3.0, 110


class PlotError(Exception):
    pass


def read_csv(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def log_figures(path):
    """The `name = value` lines of a bench's log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                figures[parts[0].strip()] = float(parts[1])
            except ValueError:
                continue
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def row_values(path, row):
    """Every value of one row in a sign-off run's values.csv, keyed by where it was measured."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        values = {line["where"]: float(line["value"]) for line in csv.DictReader(handle) if line["row"] == row}
    if not values:
        raise PlotError(f"{path}: no value of row {row}")
    return values


def new_axes(plt):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    print(f"datasheet_plots: wrote {path}")


def response_plot(plt, records, model_log, out):
    response = read_csv(records / "response.csv")
    figures = log_figures(model_log)
    figure, axes = new_axes(plt)
    axes.plot(response["frequency_hz"] / 1e3, response["model_gain_db"], label="model")
    axes.plot(response["frequency_hz"] / 1e3, response["designed_gain_db"], "--", label="designed")

    # Add the transistor filter core's 2 kHz gain, which the model bench measures against the design
    designed = np.interp(2e3, response["frequency_hz"], response["designed_gain_db"])
    axes.plot([2.0], [designed + figures["gain_transistor_db"]], "o", label="transistors, 2 kHz")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(-80, 5)
    axes.legend()
    save(figure, out / "response.png")

    # Zoom on the passband
    figure, axes = new_axes(plt)
    band = response["frequency_hz"] <= 8e3
    axes.plot(response["frequency_hz"][band] / 1e3, response["model_gain_db"][band], label="model")
    axes.plot(response["frequency_hz"][band] / 1e3, response["designed_gain_db"][band], "--", label="designed")
    axes.plot([2.0], [designed + figures["gain_transistor_db"]], "o", label="transistors, 2 kHz")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend()
    save(figure, out / "passband.png")


def spectrum_plot(plt, records, out):
    spectrum = read_csv(records / "spectrum.csv")
    figure, axes = new_axes(plt)
    axes.plot(spectrum["frequency_hz"] / 1e3, np.maximum(spectrum["level_dbc"], -200), lw=0.7,
              label="model, 16,384 samples")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_ylim(-200, 5)
    axes.legend(fontsize=8)
    save(figure, out / "spectrum.png")


def thd_plot(plt, records, values, out):
    thd = read_csv(records / "thd.csv")
    figure, axes = new_axes(plt)
    axes.plot(thd["input_vpp"], np.maximum(thd["thd_db"], -160), "o-", label="model (slewing only)")
    if values is not None:
        for where, level in row_values(values, "thd").items():
            axes.plot([0.6], [level], "s", label=f"transistors, {where}")
    axes.axhline(-50, color="red", lw=0.8, label="limit")
    axes.set_xlabel("input (Vpp differential)")
    axes.set_ylabel("THD (dB)")
    axes.legend(fontsize=8)
    save(figure, out / "thd.png")


def calibration_plot(plt, cal_record, records, out):
    record = measure.read_record(cal_record, measure.CAL_COLUMNS)
    bits = np.array([record[f"v(code{k})"] for k in range(measure.CODE_BITS)])
    code = [measure.read_code(levels, measure.VDD) for levels in bits.T]
    figure, axes = new_axes(plt)
    axes.plot(record["time"] * 1e6, code, label="trim code, transistors, tt")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("trim code")
    axes.legend()
    save(figure, out / "calibration.png")

    table = read_csv(records / "calibration.csv")
    figure, axes = new_axes(plt)
    axes.plot(table["temp_c"], table["untrimmed_err_pct"], "o-", label="before trim (mid-span code)")
    axes.plot(table["temp_c"], table["bias_err_pct"], "s-", label="after trim")
    axes.axhline(6, color="red", lw=0.8)
    axes.axhline(-6, color="red", lw=0.8, label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("bias error (%)")
    axes.legend(fontsize=8)
    save(figure, out / "bias_temperature.png")


def noise_plot(plt, noise_log, out):
    figures = log_figures(noise_log)
    shares = {name[len("share_"):-len("_pct")].upper(): value for name, value in figures.items()
              if name.startswith("share_") and name.endswith("_pct")}
    if not shares:
        raise PlotError(f"{noise_log}: no share_*_pct figures")
    figure, axes = new_axes(plt)
    axes.bar(list(shares), list(shares.values()))
    axes.set_ylabel("share of output noise power (%)")
    save(figure, out / "noise_shares.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/datasheet_plots.py", description=__doc__)
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records", help="model records")
    parser.add_argument("--model-log", type=Path, required=True, help="model bench log at tt")
    parser.add_argument("--cal-record", type=Path, required=True, help="cal bench record (cal.dat) at tt")
    parser.add_argument("--noise-log", type=Path, required=True, help="noise bench log at tt and 27 C")
    parser.add_argument("--values", type=Path, help="values.csv of a sign-off run, for the transistor THD")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        response_plot(plt, args.records, args.model_log, args.out)
        spectrum_plot(plt, args.records, args.out)
        thd_plot(plt, args.records, args.values, args.out)
        calibration_plot(plt, args.cal_record, args.records, args.out)
        noise_plot(plt, args.noise_log, args.out)
    except (PlotError, measure.MeasureError, KeyError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
