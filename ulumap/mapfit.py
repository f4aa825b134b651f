"""Two-branch least-squares fit of the map x[n+1] = b x[n] - a VDD h[n] from a transient of the chip."""

import argparse
import dataclasses
import sys

import numpy as np

from . import rawfile, report, waveforms, window


class FitError(ValueError):
    pass


@dataclasses.dataclass
class Branch:
    slope: float
    intercept: float
    count: int


@dataclasses.dataclass
class Fit:
    low: Branch
    high: Branch
    b_fit: float
    a_fit: float
    residual_rms: float


def sample(time, vg, h, ph1, run, vdd, guard=1e-9):
    """VG and the bit at the end of each phase 1 that falls while RUN is high."""
    ends = waveforms.phase1_ends(time, ph1, run, vdd)
    if len(ends) < 2:
        raise FitError("the run has no phase 1 that ends while RUN is high")
    times = ends - guard
    return times, np.interp(times, time, vg), np.interp(times, time, h) > 0.5 * vdd


def _line(x, y):
    if len(x) < 8:
        raise FitError(f"a branch holds {len(x)} points, too few to fit")
    if np.ptp(x) <= 0:
        raise FitError("a branch has no spread in x")
    matrix = np.vstack([x, np.ones_like(x)]).T
    (slope, intercept), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return Branch(float(slope), float(intercept), len(x)), y - matrix @ (slope, intercept)


def fit(x, bits, vdd, nominal_b=1.5):
    """Fit each branch of x[n+1] against x[n], split by h[n], over a sampled sequence."""
    x, bits = np.asarray(x, float), np.asarray(bits, bool)
    if len(x) != len(bits) or len(x) < 3:
        raise FitError("the state and the bits must be equal in length, three or more")
    return fit_pairs(x[:-1], x[1:], bits[:-1], vdd, nominal_b)


def fit_pairs(now, following, branch, vdd, nominal_b=1.5):
    now, following, branch = np.asarray(now, float), np.asarray(following, float), np.asarray(branch, bool)
    low, low_residual = _line(now[~branch], following[~branch])
    high, high_residual = _line(now[branch], following[branch])

    # h = 1 must mark the states above the threshold, and its branch must lie lower
    if now[branch].mean() <= now[~branch].mean():
        raise FitError("branches swapped: the states with h = 1 lie below those with h = 0")
    middle = 0.5 * vdd
    a_fit = ((low.slope * middle + low.intercept) - (high.slope * middle + high.intercept)) / vdd
    if a_fit <= 0:
        raise FitError(f"branches swapped: the h = 1 branch lies above the h = 0 branch (a = {a_fit:.4f})")

    b_fit = max((low.slope, high.slope), key=lambda slope: abs(slope - nominal_b))
    residual = np.concatenate([low_residual, high_residual])
    return Fit(low, high, float(b_fit), float(a_fit), float(np.sqrt(np.mean(residual**2))))


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise FitError("too few time points in the averaging window")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def strobe_margins(time, vddd, stb, hd, rund):
    """Setup and hold of HD around the rising edges of STB that come while RUND is high, in seconds."""
    level = 0.5 * vddd
    strobes = waveforms.crossings(time, stb, level, rising=True)
    strobes = strobes[np.interp(strobes, time, rund) > level]
    transitions = np.concatenate([waveforms.crossings(time, hd, level, rising=True),
                                  waveforms.crossings(time, hd, level, rising=False)])
    return waveforms.edge_margins(strobes, transitions)


def measure(path, iterations=200, skip=3):
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time")
    vdd_trace = rawfile.vector(vectors, "vdd")
    vdd = float(np.median(vdd_trace))
    if vdd <= 0:
        raise FitError("VDD in the raw file is not positive")
    times, x, bits = sample(time, rawfile.vector(vectors, "vg"), rawfile.vector(vectors, "h"),
                            rawfile.vector(vectors, "xchip.ph1"), rawfile.vector(vectors, "xchip.run"), vdd)
    if len(x) < skip + iterations + 1:
        raise FitError(f"the run holds {len(x)} samples, where {skip + iterations + 1} are needed")

    # sample 0 is the clamped preset, sample 1 the first state that the network makes
    first_state = float(x[1])
    times, x, bits = times[skip:skip + iterations + 1], x[skip:skip + iterations + 1], bits[skip:skip + iterations + 1]
    result = fit(x, bits, vdd)

    v1, _, _ = window.threshold(x, bits)
    lower, upper = window.edges(result.low.slope, result.low.intercept, result.high.slope, result.high.intercept)

    vddd = float(np.median(rawfile.vector(vectors, "vddd")))
    window_time = (time >= times[0]) & (time <= times[-1])
    setup, hold = strobe_margins(time[window_time], vddd, *(rawfile.vector(vectors, name)[window_time]
                                                            for name in ("stb", "hd", "rund")))

    current = -rawfile.vector(vectors, "i(vvdd)", "vvdd#branch")
    node_c = rawfile.vector(vectors, "xchip.xcore.xswitch.c", "xchip.xcore.xswitch_c")
    window_c = time >= times[0]
    beyond = max(float(np.max(node_c[window_c] - vdd_trace[window_c])), float(np.max(-node_c[window_c])))
    figures = {
        "b_fit": result.b_fit,
        "b_low": result.low.slope,
        "b_high": result.high.slope,
        "a_fit": result.a_fit,
        "residual_rms_mv": 1e3 * result.residual_rms,
        "vg_min_v": float(x.min()),
        "vg_headroom_v": vdd - float(x.max()),
        "idd_ua": 1e6 * mean_over(time, current, times[0], times[-1]),
        "vc_excursion_mv": 1e3 * max(0.0, beyond),
        "vc_margin_mv": -1e3 * beyond,
        "ones_share": float(bits.mean()),
        "first_state_v": first_state,
        "first_state_ratio": first_state / vdd,
        "v1_ratio": v1 / vdd,
        "window_low_ratio": lower / vdd,
        "window_high_ratio": upper / vdd,
        "v1_margin_mv": 1e3 * window.margin(v1, lower, upper),
        "longest_run": waveforms.longest_run(bits[:-1]),
        "hd_setup_ns": 1e9 * setup,
        "hd_hold_ns": 1e9 * hold,
        "iterations": len(x) - 1,
    }
    return figures, x, bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file written by the map bench")
    parser.add_argument("--iterations", type=int, default=200)
    parser.add_argument("--skip", type=int, default=3, help="samples dropped after the preset")
    parser.add_argument("--samples", help="write the sampled state and bits to this file")
    arguments = parser.parse_args(argv)
    def figures(*arguments_of_measure):
        found, x, bits = measure(*arguments_of_measure)
        if arguments.samples:
            np.savetxt(arguments.samples, np.column_stack([x, bits]), fmt=["%.6f", "%d"], header="vg_v h")
        return found

    return report.figures(figures, arguments.raw, arguments.iterations, arguments.skip)


if __name__ == "__main__":
    sys.exit(main())
