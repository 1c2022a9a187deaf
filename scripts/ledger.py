#!/usr/bin/env python3
"""Core-minute ledger of a sign-off run."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Each ngspice run is one thread, and the flow runs on two
FLOW_THREADS = 2


def run_seconds(deck):
    """Seconds from a deck being written to its log's last line."""
    log = deck.with_suffix(".log")
    if not log.is_file():
        return None
    return max(log.stat().st_mtime - deck.stat().st_mtime, 0.0)


def decks_of(out):
    """Every deck that ngspice ran: signoff's run.sp, and the decks that command benches write beside their logs."""
    for deck in sorted(out.rglob("*.sp")):
        if deck.name == "run.sp" or deck.with_suffix(".log").is_file():
            yield deck


def group_of(deck, out):
    """The bench of a run under spec/, or the fault or other folder that holds it."""
    parts = deck.relative_to(out).parts
    if parts[0] == "spec":
        return parts[1]
    return "/".join(parts[:2])


def collect(out):
    if not (out / "spec").is_dir():
        raise FileNotFoundError(f"{out / 'spec'}: no sign-off runs found")
    benches = defaultdict(list)
    missing = []
    for deck in decks_of(out):
        seconds = run_seconds(deck)
        if seconds is None:
            missing.append(deck)
            continue
        benches[group_of(deck, out)].append(seconds)
    return benches, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/ledger.py", description=__doc__)
    parser.add_argument("out", type=Path, nargs="?", default=Path("build/signoff/atrimscfilter"),
                        help="sign-off output folder (default %(default)s)")
    parser.add_argument("--flow-seconds", type=Path, default=Path("build/sar_flow/seconds"),
                        help="wall time of the flow, written by scripts/sar_flow.sh")
    parser.add_argument("--no-flow", action="store_true", help="leave the flow out (a configuration without it)")
    args = parser.parse_args(argv)

    # Read every run's time
    try:
        benches, missing = collect(args.out)
    except FileNotFoundError as error:
        print(f"ledger: error: {error}", file=sys.stderr)
        return 1
    for folder in missing:
        print(f"ledger: no time for {folder} (log missing)")

    # Print one line a bench, longest first
    total = 0.0
    longest = 0.0
    print(f"{'bench':<18} {'runs':>5} {'core-min':>9} {'longest min':>12}")
    for bench, seconds in sorted(benches.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        longest = max(longest, max(seconds))
        print(f"{bench:<18} {len(seconds):>5} {sum(seconds) / 60:>9.1f} {max(seconds) / 60:>12.1f}")

    # Add the flow, which runs outside the sign-off's run folders
    if args.no_flow:
        print("ledger: no flow in this configuration")
    elif args.flow_seconds.is_file():
        flow = float(args.flow_seconds.read_text().split()[0]) * FLOW_THREADS
        total += flow
        print(f"{'sar_flow':<18} {1:>5} {flow / 60:>9.1f} {flow / FLOW_THREADS / 60:>12.1f}")
    else:
        print(f"ledger: no flow time in {args.flow_seconds}")
    print(f"core_minutes = {total / 60:.1f}")
    print(f"longest_run_minutes = {longest / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
