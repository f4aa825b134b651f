"""Bits after a stopped clock restarts: the longest run of equal bits, and whether RUN was cleared during the stop."""

import sys

import numpy as np

from . import rawfile, report, waveforms


def measure(path, first=30, last=200, least_stop=2e-6):
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time")
    vdd = float(np.median(rawfile.vector(vectors, "vdd")))
    ph1, run, h, clock = (rawfile.vector(vectors, name) for name in ("xchip.ph1", "xchip.run", "h", "clk"))

    # the stop is the longest time between two clock edges
    edges = np.sort(np.concatenate([waveforms.crossings(time, clock, 0.5 * vdd, rising) for rising in (True, False)]))
    if len(edges) < 3:
        raise waveforms.WaveformError("the clock has too few edges")
    longest = int(np.argmax(np.diff(edges)))
    stop, restart = edges[longest], edges[longest + 1]
    if restart - stop < least_stop:
        raise waveforms.WaveformError(f"the clock never stops for {least_stop * 1e6:g} us")
    stopped = (time > stop) & (time < restart)
    cleared = bool(np.any(run[stopped] < 0.5 * vdd))
    ends = waveforms.phase1_ends(time, ph1, run, vdd)
    ends = ends[ends > restart]
    if len(ends) < last + 1:
        raise waveforms.WaveformError(f"{len(ends)} bits after the restart, where {last + 1} are needed")
    bits = np.interp(ends - 1e-9, time, h) > 0.5 * vdd
    return {"longest_run": waveforms.longest_run(bits[first:last + 1]), "run_cleared": int(cleared),
            "stop_us": (restart - stop) * 1e6,
            "ones_share": float(bits[first:last + 1].mean())}


def main(argv=None):
    return report.command(measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
