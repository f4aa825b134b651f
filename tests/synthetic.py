"""Synthetic maps and raw files for the measurement tests."""

import numpy as np


def orbit(count, b=1.5, a=0.5, vdd=3.3, start=1.2345, threshold=None, noise=0.0, seed=7):
    threshold = 0.5 * vdd if threshold is None else threshold
    generator = np.random.default_rng(seed)
    x, bits = [start], []
    for _ in range(count):
        bits.append(x[-1] > threshold)
        x.append(b * x[-1] - a * vdd * bits[-1] + noise * generator.standard_normal())
    bits.append(x[-1] > threshold)
    return np.array(x), np.array(bits)


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        with open(path, "wb") as handle:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f"{index}\t" + "\n\t".join(f"{value:.12e}" for value in row))
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n")


def transient(x, bits, vdd=3.3, period=200e-9, high=90e-9, current=300e-6, vddd=1.2, strobe_delay=1e-9, hd_delay=5e-9):
    """A chip-like transient: VG settles to x[n] late in phase 1 of cycle n, after a dip while it charges the capacitors.

    STB rises strobe_delay after phase 1 ends, and HD takes the bit of cycle n hd_delay after phase 1 ends.
    """
    edge = 0.1e-9
    rows = []
    for n, (state, bit) in enumerate(zip(x, bits)):
        start = n * period
        following = x[n + 1] if n + 1 < len(x) else state
        running = vdd if n > 0 else 0.0
        before = bits[n - 1] if n > 0 else bit
        for offset in np.linspace(edge, high - edge, 40):
            rows.append((start + offset, state - 0.3 * np.exp(-offset / 5e-9), vdd * bit, vdd, running, 0.0, before))
        rows.append((start + high + edge, state, vdd * bit, 0.0, running, 0.0, before))
        offsets = np.concatenate([np.linspace(high + 2 * edge, period - edge, 20),
                                  high + strobe_delay + np.array([-edge, edge]) / 2,
                                  high + hd_delay + np.array([-edge, edge]) / 2])
        for offset in np.sort(offsets):
            strobe = vddd if offset > high + strobe_delay else 0.0
            latched = bit if offset > high + hd_delay else before
            rows.append((start + offset, following, vdd * bit, 0.0, running, strobe, latched))
    time, vg, h, ph1, run, stb, hd = map(np.array, zip(*rows))
    count = len(time)
    return {"time": time, "v(vdd)": np.full(count, vdd), "v(vg)": vg, "v(h)": h,
            "v(xchip.ph1)": ph1, "v(xchip.run)": run,
            "v(xchip.xcore.xswitch.c)": vg.copy(), "i(vvdd)": np.full(count, -current),
            "v(vddd)": np.full(count, vddd), "v(stb)": stb, "v(hd)": vddd * hd.astype(float),
            "v(rund)": run * vddd / vdd}
