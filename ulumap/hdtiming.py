"""Setup and hold of HD around the rising edge of STB."""

import sys

import numpy as np

from . import rawfile, report, waveforms


def measure(path):
    vectors = rawfile.read(path)
    time = rawfile.vector(vectors, "time")
    vddd = float(np.median(rawfile.vector(vectors, "vddd")))
    level = 0.5 * vddd
    rund = rawfile.vector(vectors, "rund")
    strobes = waveforms.crossings(time, rawfile.vector(vectors, "stb"), level, rising=True)
    strobes = strobes[np.interp(strobes, time, rund) > level]
    hd = rawfile.vector(vectors, "hd")
    transitions = np.concatenate([waveforms.crossings(time, hd, level, rising=True),
                                  waveforms.crossings(time, hd, level, rising=False)])
    setup, hold = waveforms.edge_margins(strobes, transitions)
    return {"setup_ns": setup * 1e9, "hold_ns": hold * 1e9, "strobes": len(strobes)}


def main(argv=None):
    return report.command(measure, __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
