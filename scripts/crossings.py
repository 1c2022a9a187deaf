#!/usr/bin/env python3
"""Short benches at the crossings of the ranges."""

import argparse
import csv
import datetime
import json
import os
import subprocess
import sys
import textwrap
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("scripts/crossings.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")

# What a run reads; a change elsewhere does not alter its figures
SOURCES = ["circuits", "benches", "signoff", "atrimscfilter", "rtl", "design", "layout", "scripts/crossings.toml"]

BENCHES = ["settle", "hd_settle_small", "stability", "clockgen", "cal_cmp", "cal_leak", "cal",
           "startup", "noise"]

# The slow corner of the locked file is already a crossing
INCLUDED_CROSSINGS = ["slow"]

# The sign-off accepts no single mismatch sample, so the two-sample run is the smallest one that
# judges the bias trim row
SAMPLES = {"cal": 2}


def load_config(path):
    """The configuration with its includes, corners and rows added up."""
    data = tomllib.loads(path.read_text())
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        inner = load_config(Path(name))
        corners = inner["corner"] + corners
        rows = inner["spec"] + rows
    return {"corner": corners, "spec": rows, "own_corners": [c["name"] for c in data.get("corner", [])]}


def crossings(config):
    names = INCLUDED_CROSSINGS + config["own_corners"]
    by_name = {corner["name"]: corner for corner in config["corner"]}
    return [by_name[name] for name in names]


def rows_of(config, bench):
    return [row for row in config["spec"] if row["figure"].split(".")[0] == bench]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def run_folder(corner, bench):
    return OUT / corner["name"] / bench


def log_path(corner, bench):
    return OUT / "logs" / f"{corner['name']}.{bench}.log"


def simulate(corner, bench):
    """One bench at one crossing, one ngspice at a time inside it."""
    folder = run_folder(corner, bench)
    log = log_path(corner, bench)
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner["name"],
               "--at", f"temp={corner['temp']}", "--samples", str(SAMPLES.get(bench, 0)),
               "-j", "1", "--out", str(folder)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - start
    (log.parent / f"{corner['name']}.{bench}.json").write_text(
        json.dumps({"command": command, "returncode": result.returncode, "seconds": round(seconds, 1)}))
    return result.returncode, seconds


def read_table(folder):
    """The sign-off's own verdicts of one run, by row description."""
    table = folder / "spec" / "table.md"
    if not table.is_file():
        return {}
    verdicts = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            continue
        about, limit, worst, unit, where, _, _, status = cells
        verdicts[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return verdicts


def read_values(folder):
    values = {}
    table = folder / "spec" / "values.csv"
    if table.is_file():
        with table.open() as stream:
            for item in csv.DictReader(stream):
                values.setdefault(item["row"], []).append(item)
    return values


def judge_run(config, corner, bench):
    """Rows of one run: the sign-off's verdict where it gave one, else a miss with the reason."""
    folder = run_folder(corner, bench)
    verdicts, values = read_table(folder), read_values(folder)
    status_file = log_path(corner, bench).with_suffix(".json")
    returncode = json.loads(status_file.read_text())["returncode"] if status_file.is_file() else None
    results = []
    for row in rows_of(config, bench):
        verdict = verdicts.get(row.get("about", ""))
        items = values.get(row["name"], [])
        if verdict is None or not items:
            reason = "not run" if returncode is None else f"no figure (sign-off exit {returncode})"
            results.append({"row": row, "figure": "", "limit": limit_text(row), "met": False,
                            "status": reason, "where": ""})
            continue
        met = verdict["status"].startswith("met")
        results.append({"row": row, "figure": verdict["worst"], "limit": verdict["limit"], "met": met,
                        "status": verdict["status"], "where": verdict["where"], "count": len(items)})
    return results


def corner_text(corner):
    return (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
            f"res and cap {corner.get('res', 'typical')}")


def write_doc(config, stamp):
    runs = crossings(config)
    total_rows = total_missed = 0
    sections = []
    misses = []
    for corner in runs:
        lines = [f"### {corner['name']}", "",
                 f"MOS {corner['process']} at {corner['vdd']:g} V and {corner['temp']:g} C, "
                 f"resistors and MIM capacitors {corner.get('res', 'typical')}.", "",
                 "| Row | Figure | Limit | Worst | Unit | Result |", "|---|---|---|---|---|---|"]
        for bench in BENCHES:
            for result in judge_run(config, corner, bench):
                row = result["row"]
                total_rows += 1
                note = "met" if result["met"] else "**missed**"
                if not result["figure"]:
                    note += f" ({result['status']})"
                if not result["met"]:
                    total_missed += 1
                    figure = (f"{result['figure']} {row.get('unit', '')}".rstrip() if result["figure"]
                              else result["status"])
                    misses.append(f"- {row['name']} at {corner['name']}: {figure}, limit {result['limit']}")
                if result["met"] and row.get("samples"):
                    note = f"met on {result['count']} mismatch samples"
                elif result["figure"] and row.get("samples"):
                    note += f" on {result.get('count', 0)} mismatch samples"
                lines.append(f"| {row['name']} | `{row['figure']}` | {result['limit']} | {result['figure']} "
                             f"| {row.get('unit', '')} | {note} |")
        sections.append("\n".join(lines))

    corner_rows = "\n".join(
        f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
        f"{corner.get('res', 'typical')} | {corner.get('cap', 'typical')} |" for corner in runs)
    miss_text = "\n".join(misses) if misses else "Every row is met at every crossing."
    rerun_text = "".join(f", with {rerun}" for rerun in stamp.get("reruns", []))
    design = ("The locked corners pair the slow transistors with low supply and cold, and the fast ones "
              "with high supply and heat. The crossings below pair them the other way, and set the MIM "
              "capacitors and resistors against the MOS corner. Each block's short testbench is run once "
              "at each crossing and held to its own rows, with the same limits as in the sign-off. The "
              "whole-circuit testbenches (tone and multitone) are not run here.")
    runs_made = (f"These are runs of the schematic, with the half-delay cell (H1 to H3) from its extracted "
                 f"layout, of commit {stamp['commit']}, made on {stamp['date']} with "
                 f"{stamp['signoff']}{rerun_text}. They are outside CI, and `make crossings` repeats them "
                 f"(about {stamp['minutes']:.0f} minutes with {stamp['jobs']} testbenches at a time). Figures "
                 "and results are the sign-off's own, read from each run's table. The calibration testbench "
                 "runs two mismatch samples for the bias trim row, the fewest the sign-off takes, and nominal "
                 "devices for its other rows. The noise row is set at typical only in the specification, so "
                 "at the crossings it is shown for information.")
    text = "\n\n".join([
        "# Crossings of the supply and temperature ranges",
        textwrap.fill(design, 100),
        textwrap.fill(runs_made, 100),
        "| Crossing | MOS | Supply, V | Temperature, C | Resistors | MIM capacitors |\n"
        "|---|---|---|---|---|---|\n" + corner_rows,
        "## Misses",
        f"{total_missed} of {total_rows} rows are missed.",
        miss_text,
        "## Results",
        *sections])
    DOC.write_text(text.rstrip() + "\n")
    print(f"crossings: wrote {DOC}, {total_missed} of {total_rows} rows missed")


def stamp_of_run(jobs, minutes):
    """Commit of the simulated sources, taken before the runs start."""
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES],
                             capture_output=True, text=True, check=True).stdout.strip()
    if changed:
        commit += " with uncommitted changes"
    version = subprocess.run(["signoff", "--version"], capture_output=True, text=True).stdout.strip()
    return {"commit": commit, "date": datetime.date.today().isoformat(), "signoff": version,
            "jobs": jobs, "minutes": minutes}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/crossings.py", description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="benches at once, one ngspice each (at most 2)")
    parser.add_argument("--report", action="store_true", help="write the document from the last runs only")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only this crossing (repeatable)")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs takes 1 or 2")

    config = load_config(CONFIG)
    runs = [(corner, bench) for corner in crossings(config) for bench in BENCHES
            if (not args.bench or bench in args.bench) and (not args.corner or corner["name"] in args.corner)]
    stamp_file = OUT / "stamp.json"

    # Run every bench at every crossing
    if not args.report:
        OUT.mkdir(parents=True, exist_ok=True)
        stamp = stamp_of_run(args.jobs, 0)
        start = time.monotonic()
        total = len(runs)
        done = 0
        lock = threading.Lock()

        def one(job):
            nonlocal done
            corner, bench = job
            print(f"crossings: {bench} at {corner['name']} ({corner_text(corner)})", flush=True)
            returncode, seconds = simulate(corner, bench)
            with lock:
                done += 1
                count = done
            results = judge_run(config, corner, bench)
            missed = [result["row"]["name"] for result in results if not result["met"]]
            verdict = "missed " + ", ".join(missed) if missed else "met"
            print(f"crossings: [{count}/{total}] {bench} at {corner['name']}: exit {returncode}, "
                  f"{seconds:.0f} s, {verdict}", flush=True)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(one, runs))
        stamp["minutes"] = (time.monotonic() - start) / 60
        if args.bench or args.corner:
            # Keep the stamp of the full run; a partial rerun only adds its commit
            if stamp_file.is_file():
                previous = json.loads(stamp_file.read_text())
                if previous["commit"] != stamp["commit"]:
                    benches = " and ".join(args.bench or ["some testbenches"])
                    crossing_names = f" at {' and '.join(args.corner)}" if args.corner else ""
                    reruns = previous.setdefault("reruns", [])
                    reruns.append(f"{benches}{crossing_names} rerun at {stamp['commit']} on {stamp['date']}")
                stamp = previous
        stamp_file.write_text(json.dumps(stamp))

    # Write the document
    if not stamp_file.is_file():
        print(f"crossings: error: {stamp_file} missing, run without --report first", file=sys.stderr)
        return 1
    write_doc(config, json.loads(stamp_file.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
