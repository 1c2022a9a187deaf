"""Rayleigh bound command."""

import argparse
import sys

import numpy as np
from scipy.special import erf

from atrimscfilter.design import BOUND_SIGMAS, RATIO_SIGMA, load_counts, rayleigh_bound


def rayleigh_coverage(sigmas):
    """Probability that a Rayleigh-distributed |dH| stays under the given number of its standard deviations."""
    return float(1 - np.exp(-sigmas ** 2 * (4 - np.pi) / 4))


def coverage_lines():
    gaussian = float(erf(BOUND_SIGMAS / np.sqrt(2)))
    return [
        f"Each bound is |H| plus or minus {BOUND_SIGMAS:g} standard deviations of |dH|, "
        f"for an independent {RATIO_SIGMA:.1%} error on every coefficient ratio.",
        f"Because |dH| is Rayleigh-distributed, the bound holds with probability "
        f"{rayleigh_coverage(BOUND_SIGMAS):.3f} at each frequency, not the {gaussian:.7f} of a Gaussian "
        f"{BOUND_SIGMAS:g} sigma.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m atrimscfilter.rayleigh",
                                     description="Print the 5-sigma Rayleigh bound of the quantized design.")
    parser.add_argument("--coefficients", help="coefficient file (default: design/coefficients.json)")
    args = parser.parse_args(argv)

    try:
        counts = load_counts(args.coefficients)
        figures = rayleigh_bound(counts)
    except (OSError, KeyError, ValueError) as error:
        print(f"rayleigh: error: {error}", file=sys.stderr)
        return 1

    # Refuse to print a figure that the bound could not give
    if not all(np.isfinite(value) for value in figures.values()):
        print(f"rayleigh: error: bound is not finite: {figures}", file=sys.stderr)
        return 1
    print(f"pass_bound_db = {figures['pass_bound_db']:.4f}")
    print(f"image_bound_db = {figures['image_bound_db']:.4f}")

    # State the coverage in prose, so that no line besides the figures reads as name = value
    for line in coverage_lines():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
