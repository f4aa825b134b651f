"""Plots for the datasheet."""

import argparse
import re
import sys

import numpy as np


def draw_map(state, bits, output, markersize, title=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 4.2), dpi=110)
    for value, colour in ((False, "tab:blue"), (True, "tab:red")):
        chosen = bits[:-1] == value
        axes.plot(state[:-1][chosen], state[1:][chosen], ".", color=colour, markersize=markersize,
                  label=f"h[n] = {int(value)}")
    span = np.array([state.min() - 0.1, state.max() + 0.1])
    axes.plot(span, span, ":", color="grey", linewidth=0.8)
    axes.set_xlabel("VG[n] (V)")
    axes.set_ylabel("VG[n+1] (V)")
    if title:
        axes.set_title(title, fontsize=9)
    axes.legend(loc="upper left", fontsize=8, markerscale=4 / markersize)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def return_map(samples, output):
    table = np.loadtxt(samples, ndmin=2)
    if table.shape[0] < 3 or table.shape[1] != 2:
        raise SystemExit(f"error: {samples} holds no sampled map")
    draw_map(table[:, 0], table[:, 1].astype(bool), output, 4)


def model_map(parameters_path, output, iterations=1_000_000, seed=1):
    from . import model

    parameters = model.load(parameters_path)
    _, outputs, bits = model.iterate(parameters, 0.5 * parameters.vdd / 1.05, iterations, seed)
    draw_map(outputs, bits, output, 0.5, f"model, {iterations:,} iterations")


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def _axes(size=(4.8, 3.4)):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=size, dpi=110)


def _save(figure, axes, output):
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def _raw(path, names):
    from . import rawfile

    vectors = rawfile.read(path)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise SystemExit(f"error: {path} holds no {', '.join(missing)}")
    return [np.asarray(vectors[name]) for name in names]


def follower_gain(folders, output):
    """Closed-loop gain dVG/dVF against the input, from the follower_dc run folders."""
    figure, axes = _axes()
    for folder in folders:
        vf, vg = _raw(f"{folder}/follower_dc.raw", ["v(vf)", "v(vg)"])
        middle = 0.5 * (vf[1:] + vf[:-1])
        axes.plot(middle, np.diff(vg) / np.diff(vf), linewidth=1, label=_label(folder))
    axes.axhline(0.995, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("VF (V)")
    axes.set_ylabel("dVG / dVF")
    axes.set_ylim(0.98, 1.07)
    axes.legend(fontsize=7)
    _save(figure, axes, output)


def follower_step(folders, output):
    """The rising 1.2 V step at the low end (at 1 us) of the follower_step run folders."""
    figure, axes = _axes()
    for folder in folders:
        time, vg = _raw(f"{folder}/follower_step.raw", ["time", "v(vg)"])
        chosen = (time > 0.99e-6) & (time < 1.12e-6)
        axes.plot((time[chosen] - 1e-6) * 1e9, vg[chosen], linewidth=1, label=_label(folder))
    axes.set_xlabel("time after the input step (ns)")
    axes.set_ylabel("VG (V)")
    axes.legend(fontsize=7)
    _save(figure, axes, output)


def phase_margin(folders, output):
    """Phase margin at the three inputs of the follower_ac bench, one line a corner."""
    figure, axes = _axes()
    for folder in folders:
        figures = _figures(f"{folder}/run.log")
        vdd = _deck_vdd(f"{folder}/run.sp")
        try:
            margins = [figures[name] for name in ("margin_low", "margin_mid", "margin_high")]
        except KeyError as error:
            raise SystemExit(f"error: {folder}/run.log prints no {error.args[0]}") from None
        axes.plot([0.5, vdd / 2, vdd - 0.5], margins, "o-", linewidth=1, label=_label(folder))
    axes.axhline(55, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("phase margin (deg)")
    axes.legend(fontsize=7)
    _save(figure, axes, output)


def entropy(values, model_folder, output):
    """H(8) - H(7) and the min-entropy of the model at each corner."""
    import csv

    conditional = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "entropy":
                conditional[row["where"]] = float(row["value"])
    minimum = {}
    for corner in CORNERS:
        figures = _figures(f"{model_folder}/{corner}/command.log")
        if "min_entropy" not in figures or corner not in conditional:
            raise SystemExit(f"error: no entropy figures for {corner}")
        minimum[corner] = figures["min_entropy"]

    figure, axes = _axes()
    places = np.arange(len(CORNERS))
    axes.bar(places - 0.18, [conditional[c] for c in CORNERS], 0.36, label="H(8) - H(7)")
    axes.bar(places + 0.18, [minimum[c] for c in CORNERS], 0.36, label="min-entropy")
    axes.axhline(0.53, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(np.log2(1.5), color="black", linestyle="--", linewidth=0.8, label="ideal map")
    axes.set_xticks(places, CORNERS)
    axes.set_ylabel("bits per bit")
    axes.set_ylim(0, 0.7)
    axes.legend(fontsize=7, loc="lower right")
    _save(figure, axes, output)


def _label(folder):
    return str(folder).rstrip("/").split("/")[-1].replace("_temp_", " ").replace("_vdd_", " C, ") + \
        (" V" if "_vdd_" in str(folder) else "")


def _deck_vdd(path):
    """The last .param vdd of a deck, which is the one ngspice keeps."""
    values = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", open(path).read(), re.MULTILINE)
    if not values:
        raise SystemExit(f"error: {path} sets no vdd")
    return float(values[-1])


def _figures(path):
    """name = number lines of an ngspice or command log."""
    figures = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"error: {path}: {error.strerror}") from None
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and len(name.split()) == 1:
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["returnmap", "modelmap", "gain", "step", "margin", "entropy"])
    parser.add_argument("inputs", nargs="+", help="for entropy: values.csv and the model folder")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    kind, inputs = arguments.kind, arguments.inputs
    if kind == "modelmap":
        model_map(inputs[0], arguments.output)
    elif kind == "returnmap":
        return_map(inputs[0], arguments.output)
    elif kind == "gain":
        follower_gain(inputs, arguments.output)
    elif kind == "step":
        follower_step(inputs, arguments.output)
    elif kind == "margin":
        phase_margin(inputs, arguments.output)
    else:
        entropy(inputs[0], inputs[1], arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
