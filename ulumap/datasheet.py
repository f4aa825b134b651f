"""Datasheet of the entropy source from the results of one sign-off run."""

import argparse
import csv
import json
import pathlib
import re
import string
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATE = pathlib.Path(__file__).resolve().parent / "datasheet_template.md"
CONFIGS = ("signoff/ulumap.toml", "signoff/ulumap_core.toml")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# what each row simulates, by the start of its name
SOURCES = (
    ("map_", "whole circuit, extracted core"),
    ("supply_current", "whole circuit, extracted core"),
    ("hd_", "whole circuit, extracted core"),
    ("vc_excursion", "whole circuit, extracted core"),
    ("clock_stop", "whole circuit, extracted core"),
    ("clock_gap", "whole circuit, extracted core"),
    ("core_follower", "extracted core alone"),
    ("follower_", "extracted core, schematic bias"),
    ("bias_", "schematic"),
    ("end_power_on", "schematic bias and clock generator"),
    ("vddd_copies", "schematic bias and clock generator"),
    ("model_b", "model against the whole circuit"),
    ("entropy", "model"),
    ("health_bench", "logic, Icarus"),
    ("health_reset", "logic, Icarus"),
    ("health_", "logic, OpenROAD flow"),
)


class DatasheetError(ValueError):
    pass


def rows(configs=CONFIGS, root=ROOT):
    """Every [[spec]] row of the configurations, each after the rows of the file that it includes."""
    found = []
    for config in configs:
        found.extend(_file_rows(root / config, root))
    return found


def _file_rows(path, root):
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = _file_rows(root / data["include"], root) if "include" in data else []
    return included + data.get("spec", [])


def values(path):
    """{row: {corner: [values]}} from a sign-off values.csv."""
    table = {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} is not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
            corner = record["where"].split()[0].rstrip(",")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return table


def worst(row, numbers):
    """The value nearest to failing the row: the least for a lower limit, the greatest for an upper one."""
    if "min" in row and "max" in row:
        middle = 0.5 * (row["min"] + row["max"])
        return max(numbers, key=lambda value: abs(value - middle))
    if "min" in row:
        return min(numbers)
    return max(numbers)


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def source(name):
    for prefix, text in SOURCES:
        if name.startswith(prefix):
            return text
    raise DatasheetError(f"no source is known for row {name}")


def spec_table(spec_rows, table):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in spec_rows:
        measured = table.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            if corner not in measured:
                cells.append("")
                continue
            value = worst(row, measured[corner])
            cells.append(number(value) + ("" if met(row, value) else " (missed)"))
        if not measured:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name}: {row.get('about', '')} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {source(row['name'])} |")
    return "\n".join(lines)


def cutoffs(path):
    text = pathlib.Path(path).read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text))
    needed = ("Window", "RepetitionCutoff", "ProportionCutoff")
    if not all(name in found for name in needed):
        raise DatasheetError(f"{path} does not set {', '.join(needed)}")
    return {name: int(found[name]) for name in needed}


def package_run(path):
    found = re.search(r"^// from the model bench of (.+): min-entropy", pathlib.Path(path).read_text(), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{path} does not name the run that it was written from")
    return found.group(1)


def cutoff_text(limits, lowest_entropy, package_source):
    from . import healthgen

    repetition = healthgen.repetition_cutoff(lowest_entropy)
    proportion = healthgen.proportion_cutoff(lowest_entropy, limits["Window"])
    text = f"The package was written from the model runs of {package_source}. "
    if (repetition, proportion) == (limits["RepetitionCutoff"], limits["ProportionCutoff"]):
        return text + "The lowest min-entropy of the run of this datasheet gives the same cutoffs."
    return text + (f"The lowest min-entropy of the run of this datasheet gives {repetition} and {proportion}, "
                   "which differ from the package's.")


def model_entropies(folder):
    entropies = {}
    for corner in CORNERS:
        path = pathlib.Path(folder) / corner / "command.log"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        found = [line.split("=")[1] for line in lines if re.match(r"^\s*min_entropy\s*=", line)]
        if len(found) != 1:
            raise DatasheetError(f"{path} holds {len(found)} min_entropy lines, not one")
        entropies[corner] = float(found[0])
    return entropies


def start_up(folder, bits=1026, period_us=0.2):
    """Table of RDY, END and READY after EN at each corner, from the end_power_on runs.

    READY rises on the 1026th STB edge after the later of END and RUND, and END is the later one."""
    lines = ["| Corner | RDY after EN | END after EN | EN to READY at 5 MHz |", "|---|---|---|---|"]
    for corner in CORNERS:
        path = pathlib.Path(folder) / corner / "run.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise DatasheetError(f"{path}: {error.strerror}") from None
        found = {}
        for name in ("rdy_after_en_us", "end_after_en_us"):
            matches = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
            if len(matches) != 1:
                raise DatasheetError(f"{path} holds {len(matches)} {name} lines, not one")
            found[name] = float(matches[0])
        ready = found["end_after_en_us"] + bits * period_us
        lines.append(f"| {corner} | {number(found['rdy_after_en_us'])} us | {number(found['end_after_en_us'])} us "
                     f"| {ready:.1f} us |")
    return "\n".join(lines)


def fields(results, run, root=ROOT):
    results = pathlib.Path(results)
    table = values(results / "ulumap" / "spec" / "values.csv")
    table.update(values(results / "ulumap_core" / "spec" / "values.csv"))
    try:
        core = json.loads((results / "ulumap_core" / "report.json").read_text())["figures"]
        area, wiring = core["ulumap_core.area_um2"], core["ulumap_core.wiring_fF"]
    except (OSError, KeyError, ValueError) as error:
        raise DatasheetError(f"no area or wiring of the drawn core in {results}: {error}") from None

    limits = cutoffs(root / "rtl" / "ulumap_health_cutoffs.sv")
    entropies = model_entropies(results / "ulumap" / "spec" / "model")
    lowest = min(entropies, key=entropies.get)

    def first(row, corner="tt"):
        try:
            return number(worst({"max": 0}, table[row][corner]))
        except KeyError:
            raise DatasheetError(f"no figure for {row} at {corner}") from None

    def spread(*names):
        measured = [value for row in names for corner in table.get(row, {}).values() for value in corner]
        if not measured:
            raise DatasheetError(f"no figure for {' or '.join(names)}")
        return f"{number(min(measured))} to {number(max(measured))}"

    return {
        "run": run,
        "spec_table": spec_table(rows(root=root), table),
        "area": f"{area:,.0f}",
        "wiring": f"{wiring:,.1f}",
        "window": limits["Window"],
        "repetition": limits["RepetitionCutoff"],
        "proportion": limits["ProportionCutoff"],
        "entropy_table": "\n".join(
            ["| Corner | H(8) - H(7) | Min-entropy |", "|---|---|---|"]
            + [f"| {corner} | {first('entropy', corner)} | {entropies[corner]:.3f} |" for corner in CORNERS]),
        "lowest_entropy": f"{entropies[lowest]:.3f}",
        "cutoff_source": cutoff_text(limits, entropies[lowest],
                                     package_run(root / "rtl" / "ulumap_health_cutoffs.sv")),
        "lowest_corner": lowest,
        "supply_current": first("supply_current"),
        "map_b": spread("map_b"),
        "bias_startup": spread("bias_startup"),
        "end_fast": spread("end_power_on_fast_ramp"),
        "end_slow_90": spread("end_power_on_slow_ramp"),
        "end_trip": spread("end_power_on_trip"),
        "end_delay": spread("end_power_on_slow_trip"),
        "start_up_table": start_up(results / "ulumap" / "spec" / "end_power_on"),
        "gap_10": spread("clock_gap_ph1_ph2_10", "clock_gap_ph2_ph1_10"),
        "gap_50": spread("clock_gap_ph1_ph2", "clock_gap_ph2_ph1"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="the build/signoff folder of a sign-off run")
    parser.add_argument("--run", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args(argv)
    try:
        text = string.Template(TEMPLATE.read_text()).substitute(fields(arguments.results, arguments.run))
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
