"""ngspice runs for command benches."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# A figure line is `name = value`, with the extras that meas prints after it (at=, from=, to=)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b|failed!\s*$|checkvalid|timestep too small|simulation\(s\) aborted",
                        re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Signoff:
    header: Path
    netlist: Path
    directory: Path


def signoff_environment(environ=None):
    """Header, netlist and run folder that signoff gives a command bench."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)}; run this bench through signoff")
    paths = {name: Path(environ[name]) for name in ENVIRONMENT}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise SpiceError(f"{name} names no file: {paths[name]}")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise SpiceError(f"SIGNOFF_DIR names no folder: {paths['SIGNOFF_DIR']}")
    return Signoff(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"])


def format_value(value):
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise SpiceError(f"parameter value {value!r} is not finite")
    return f"{value:.12g}"


def deck_text(text, header, netlist, params=None):
    """The deck with the header, the netlist and the parameters placed after its title line."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError("the deck has no title line")
    inserted = [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    for name, value in (params or {}).items():
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise SpiceError(f"bad parameter name {name!r}")
        inserted.append(f".param {name}={format_value(value)}")
    return "\n".join([lines[0]] + inserted + lines[1:]) + "\n"


def spiceinit_text(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"kit model library missing: {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def parse_figures(log, expect=()):
    """The `name = value` figures of an ngspice log; an error line or a bad figure raises."""
    figures = {}
    for number, line in enumerate(log.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice reported an error at log line {number}: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"non-numeric figure at log line {number}: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure not finite at log line {number}: {line.strip()}")
        figures[name] = value
    if not figures:
        raise SpiceError("the run printed no figure")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"figure(s) not printed: {', '.join(missing)}")
    return figures


def run_deck(deck, run_dir, header, netlist, params=None, expect=(), text=None):
    """Run one deck in run_dir through ngspice on one thread and return its printed figures.

    `deck` names the deck file; `text`, when given, replaces its contents (a deck edited by the caller).
    """
    deck = Path(deck)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if text is None:
        if not deck.is_file():
            raise SpiceError(f"no such deck: {deck}")
        text = deck.read_text()
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SpiceError(f"no such file: {path}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")

    # Write the run's deck and its ngspice start-up file
    run_deck_path = run_dir / deck.name
    run_deck_path.write_text(deck_text(text, header, netlist, params))
    (run_dir / ".spiceinit").write_text(spiceinit_text(pdk_root))

    # Run ngspice in the run folder, where it reads .spiceinit
    environ = dict(os.environ)
    environ.setdefault("ROOT", str(ROOT))
    environ["OMP_NUM_THREADS"] = "1"
    log_path = run_dir / f"{deck.stem}.log"
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", run_deck_path.name], cwd=run_dir, env=environ,
                                stdout=log_file, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {run_deck_path} (log {log_path})")
    try:
        return parse_figures(log, expect)
    except SpiceError as error:
        raise SpiceError(f"{run_deck_path}: {error} (log {log_path})") from None


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m atrimscfilter.spice",
                                     description="Run decks through signoff's header and netlist and print "
                                                 "their figures.")
    parser.add_argument("decks", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        environment = signoff_environment()
        for deck in args.decks:
            print(f"spice: running {deck}", flush=True)
            figures = run_deck(deck, environment.directory / deck.stem, environment.header, environment.netlist)
            for name, value in figures.items():
                print(f"{name} = {value:.7g}")
    except SpiceError as error:
        print(f"spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
