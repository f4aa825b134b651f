"""Threshold window of the two-branch map inside which no three equal bits can follow one another."""

import numpy as np


class WindowError(ValueError):
    pass


def edges(low_slope, low_intercept, high_slope, high_intercept):
    """Thresholds between which neither three zeros nor three ones can occur, in volts.

    With L(x) = s0 x + c0 below the threshold V1 and H(x) = s1 x + c1 above it, the lowest state
    is H(V1) and the highest L(V1). Three zeros need L(L(H(V1))) < V1 and three ones need
    H(H(L(V1))) > V1, so the window runs between the two fixed points of those compositions.
    """
    s0, c0, s1, c1 = low_slope, low_intercept, high_slope, high_intercept
    zeros = s0 * s0 * s1 - 1.0
    ones = s1 * s1 * s0 - 1.0
    if zeros <= 0 or ones <= 0:
        raise WindowError("the branches do not expand, so the map has no window")
    lower = -(s0 * s0 * c1 + (1.0 + s0) * c0) / zeros
    upper = -(s1 * s1 * c0 + (1.0 + s1) * c1) / ones
    if not lower < upper:
        raise WindowError(f"the window is empty ({lower:.4f} V to {upper:.4f} V)")
    return lower, upper


def threshold(x, bits):
    """V1 between the highest state with h = 0 and the lowest with h = 1, with that bracket."""
    x, bits = np.asarray(x, float), np.asarray(bits, bool)
    if len(x) != len(bits) or bits.all() or not bits.any():
        raise WindowError("the states need both bit values to place the threshold")
    below, above = float(x[~bits].max()), float(x[bits].min())
    return 0.5 * (below + above), below, above


def margin(v1, lower, upper):
    """Distance of V1 to the nearer window edge, negative outside the window."""
    return min(v1 - lower, upper - v1)
