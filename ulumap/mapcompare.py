"""Difference between two map runs at the same states, for comparing simulator settings.

Two runs of a chaotic map follow different orbits, so their fitted slopes differ by the spread of
the sampled states alone. Each branch of the reference run is fitted with a cubic, and the other
run's samples are compared with that curve at their own states: the slope of the deviation is the
change of b that the settings make, and its rms the added scatter.
"""

import argparse
import sys

import numpy as np


class CompareError(ValueError):
    pass


def load(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CompareError(f"{path}: {error}") from None
    if table.shape[1] != 2 or len(table) < 20:
        raise CompareError(f"{path}: expected two columns (state, bit) and at least 20 rows")
    return table[:, 0], table[:, 1] > 0.5


def branch_difference(reference, other, degree=3):
    """Per branch (h = 0, then h = 1): slope of the deviation, its rms and the reference's own rms about the curve."""
    (x_ref, h_ref), (x_other, h_other) = reference, other
    result = []
    for bit in (False, True):
        now, following = x_ref[:-1][h_ref[:-1] == bit], x_ref[1:][h_ref[:-1] == bit]
        if len(now) < degree + 5:
            raise CompareError("a branch of the reference has too few points")
        curve = np.polyfit(now, following, degree)
        own = following - np.polyval(curve, now)
        mine = h_other[:-1] == bit
        if mine.sum() < 5:
            raise CompareError("a branch of the other run has too few points")
        deviation = x_other[1:][mine] - np.polyval(curve, x_other[:-1][mine])
        slope = np.polyfit(x_other[:-1][mine], deviation, 1)[0]
        result.append((float(slope), float(np.sqrt(np.mean(deviation**2))), float(np.sqrt(np.mean(own**2)))))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", help="samples.txt of the reference run")
    parser.add_argument("other", help="samples.txt of the run to compare")
    arguments = parser.parse_args(argv)
    try:
        rows = branch_difference(load(arguments.reference), load(arguments.other))
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, (slope, rms, own) in zip(("low", "high"), rows):
        print(f"{name}_slope_change = {slope:.6g}")
        print(f"{name}_rms_mv = {1e3 * rms:.6g}")
        print(f"{name}_reference_rms_mv = {1e3 * own:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
