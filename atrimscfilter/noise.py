"""Output noise estimate from the cells' .noise figures."""

import argparse
import re
import sys
from pathlib import Path

from atrimscfilter.design import load_counts, noise_gains

# Cell of the filter and its class in the noise deck
CELL_CLASSES = {"R": "r", "H1": "h", "H2": "h", "H3": "h", "H4": "hs", "H5": "hs", "S0": "s0", "S1": "s1"}
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_cells(path):
    """Read the 'name = value' lines that the noise deck wrote, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} not found")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not value >= 0 or value == float("inf"):
            raise NoiseError(f"{path}:{number}: {match.group(1)} = {value} is not a noise figure")
        figures[match.group(1)] = value
    needed = [f"{name}_{part}" for name in sorted(set(CELL_CLASSES.values())) for part in ("sampled", "hold")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise NoiseError(f"{path}: missing {', '.join(missing)}")
    return figures


def cell_variances(figures):
    """Noise power that each class adds to its output sample: frozen charge plus the hold slot."""
    return {name: figures[f"{name}_sampled"] ** 2 + figures[f"{name}_hold"] ** 2
            for name in sorted(set(CELL_CLASSES.values()))}


def output_noise(figures, counts, gains=None):
    """Rms output noise per 64 kS/s sample, and each cell's share of its power."""
    gains = gains or noise_gains(counts)
    variances = cell_variances(figures)

    # A cell's noise enters once a frame, that is once every two output samples
    powers = {cell: gains[cell] * variances[kind] / 2 for cell, kind in CELL_CLASSES.items()}
    total = sum(powers.values())
    shares = {cell: 100 * power / total for cell, power in powers.items()}
    return total ** 0.5, shares


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrimscfilter.noise", description=__doc__)
    parser.add_argument("file", type=Path, help="figures written by benches/noise.sp")
    parser.add_argument("--coefficients", help="coefficient file (default: design/coefficients.json)")
    args = parser.parse_args(argv)
    try:
        figures = read_cells(args.file)
        counts = load_counts(args.coefficients)
    except (NoiseError, OSError, ValueError, KeyError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    rms, shares = output_noise(figures, counts)
    print(f"out_uvrms = {rms * 1e6:.6g}")
    for cell, share in shares.items():
        print(f"share_{cell.lower()}_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
