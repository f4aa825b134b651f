"""Edges and sampled bits of transient waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, signal, level, rising):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = np.asarray(signal) >= level
    found = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (signal[found] - level) / (signal[found] - signal[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def phase1_ends(time, ph1, run, vdd):
    """The ends of phase 1 that fall while RUN is high."""
    level = 0.5 * vdd
    ends = crossings(time, ph1, level, rising=False)
    return ends[np.interp(ends, time, run) > level]


def longest_run(bits):
    """Length of the longest run of equal values."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise WaveformError("no bits to count")
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    bounds = np.concatenate([[-1], changes, [len(bits) - 1]])
    return int(np.max(np.diff(bounds)))


def edge_margins(strobes, transitions):
    """Least time from a data transition to the next strobe (setup) and from a strobe to the next transition (hold)."""
    strobes, transitions = np.sort(strobes), np.sort(transitions)
    if len(strobes) < 2 or len(transitions) < 2:
        raise WaveformError("too few strobes or data transitions to time")
    setups, holds = [], []
    for strobe in strobes:
        before = transitions[transitions <= strobe]
        after = transitions[transitions > strobe]
        if len(before):
            setups.append(strobe - before[-1])
        if len(after):
            holds.append(after[0] - strobe)
    if not setups or not holds:
        raise WaveformError("no transition lies on both sides of a strobe")
    return float(min(setups)), float(min(holds))
