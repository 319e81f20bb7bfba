"""Margin table of the datasheet from the figures of two sign-off runs.

    python3 -m model.margins RUN_1X RUN_2X [--also-2x RUN ...] [--out doc/margins.rst]

RUN_1X and RUN_2X are output folders of ``signoff run`` (build/signoff/sislok and
build/signoff/wires-2x) and the --also-2x folders those of ``signoff sim`` reruns;
each holds spec/values.csv.
"""

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

LIMITS = Path("signoff/sislok.limits.toml")
CONFIG = Path("signoff/sislok.toml")

# fallback-mode rows, shown beside their calibrated row
FALLBACK = {"calibrated_lock": "fallback_lock", "phase_margin": "fallback_margin"}

# benches whose figures do not depend on the pump code, so both modes share them
MODE_FREE = ("ring", "ref", "startup", "phases", "logic", "flow")


class MarginError(ValueError):
    pass


def rows(limits=LIMITS, config=CONFIG):
    """Every row of the locked limits and of the project's own configuration, in file order."""
    found = []
    for path in (limits, config):
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    if not found:
        raise MarginError("no rows in the limits")
    return found


def place(where):
    """Corner and temperature as one text, whichever way the run wrote the temperature (25 or 25.0)."""
    return re.sub(r"temp=(-?[0-9.]+)", lambda match: f"temp={float(match.group(1)):g}", where.strip())


def values(run):
    """Figures of one sign-off run by row, as (where, value) pairs."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MarginError(f"{path} does not exist")
    table = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MarginError(f"{path}: cannot read {line['value']!r} of row {line['row']}") from None
            table.setdefault(line["row"], []).append((place(line["where"]), value))
    return table


def folder_place(name):
    """A run folder's name (tt_temp_-40, ss) as the place text of the values (tt temp=-40, ss)."""
    corner, _, temp = name.partition("_temp_")
    return place(f"{corner} temp={temp}" if temp else corner)


def logged(run, figure):
    """Figures of one bench figure as the bench printed them in each run folder, and every place
    that the bench ran, or None where the run holds no folder of that bench."""
    if run is None:
        return None
    bench, name = figure.split(".", 1)
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        return None
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    found, places = [], []
    for where in sorted(path for path in folder.iterdir() if path.is_dir()):
        places.append(folder_place(where.name))
        value = None
        for log in ("command.log", "run.log"):
            path = where / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = pattern.match(line.strip())
                if match:
                    try:
                        value = float(match.group(1))
                    except ValueError:
                        raise MarginError(f"{path}: cannot read {match.group(1)!r} of {name}") from None
        if value is not None:
            found.append((places[-1], value))
    return found, places


def figures_of(row, run, table):
    """The row's figures and the places that gave none; the bench logs where the run has them."""
    found = logged(run, row["figure"])
    if found is None:
        return table.get(row["name"], []), []
    figures, places = found
    corners = row.get("corners")
    if corners:
        figures = [(where, value) for where, value in figures if where.split()[0] in corners]
        places = [where for where in places if where.split()[0] in corners]
    return figures, [where for where in places if where not in dict(figures)]


def margin(row, value):
    """Distance to the nearer limit, positive inside it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise MarginError(f"row {row['name']} has no limit")
    return min(distances)


def worst(row, figures):
    """The figure with the least margin, with where it was taken and that margin."""
    if not figures:
        return None
    where, value = min(figures, key=lambda item: margin(row, item[1]))
    return where, value, margin(row, value)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def source(row):
    about = row.get("about", "")
    if about.endswith("(model)"):
        return "model"
    if about.endswith("(schematic)"):
        return "schematic"
    bench = row["figure"].split(".")[0]
    return {"logic": "RTL around the model", "flow": "routed logic", "loop": "model against schematic"}.get(bench, bench)


def cell(row, entry, missing=()):
    gaps = f"; no figure at {', '.join(missing)}" if missing else ""
    if entry is None:
        return "no figure" + (f" at {', '.join(missing)}" if missing else "")
    where, value, room = entry
    bench = row["figure"].split(".")[0]
    return f"{value:.4g} ({bench}, {where}){gaps}"


def room_text(entry):
    return "" if entry is None else f"{entry[2]:+.4g}"


def move_text(first, second):
    if first is None or second is None:
        return ""
    change = second[2] - first[2]
    return "0" if math.isclose(change, 0.0, abs_tol=1e-9) else f"{change:+.4g}"


def fallback_cells(row, by_name, runs):
    partner = FALLBACK.get(row["name"])
    if partner is not None:
        other = by_name[partner]
        (first, gaps_1x), (second, gaps_2x) = [
            (worst(other, figures), gaps) for figures, gaps in (figures_of(other, run, table) for run, table in runs)
        ]
        return [f"{limit_text(other)}: {cell(other, first, gaps_1x)}", cell(other, second, gaps_2x), move_text(first, second)]
    if row["figure"].split(".")[0] in MODE_FREE:
        return ["as calibrated", "as calibrated", ""]
    return ["not run", "not run", ""]


def merged(runs):
    """Figures of several runs of one wire load; a later run's figure replaces an earlier one at the same place."""
    table = {}
    for run in runs:
        for name, figures in values(run).items():
            places = dict(table.get(name, []))
            places.update(figures)
            table[name] = list(places.items())
    return table


def table(run_1x, run_2x, limits=LIMITS, config=CONFIG, also_2x=()):
    every = rows(limits, config)
    by_name = {row["name"]: row for row in every}
    table_1x, table_2x = values(run_1x), merged([run_2x, *also_2x])
    runs = [(run_1x, table_1x), (run_2x if not also_2x else None, table_2x)]
    lines = []
    for row in every:
        if row["name"] in FALLBACK.values():
            continue
        (first, gaps_1x), (second, gaps_2x) = [
            (worst(row, figures), gaps) for figures, gaps in (figures_of(row, run, table) for run, table in runs)
        ]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append([
            name, f"{limit_text(row)} {row.get('unit', '')}".strip(),
            cell(row, first, gaps_1x), room_text(first), cell(row, second, gaps_2x), room_text(second),
            move_text(first, second), *fallback_cells(row, by_name, runs), source(row),
        ])
    return lines


HEADER = (
    "row", "limit", "figure, 1x wires", "margin, 1x", "figure, 2x wires", "margin, 2x", "margin moves",
    "fallback mode, 1x", "fallback mode, 2x", "fallback margin moves", "source",
)


def rst(lines, run_1x, run_2x, also_2x=()):
    more = "".join(f", with the figures of ``{run}`` in place of its own where both have them" for run in also_2x)
    out = [
        ".. generated by python3 -m model.margins from the values of the sign-off runs named below; do not edit",
        "",
        f"Figures at 1x wire loads come from ``{run_1x}``, at 2x from ``{run_2x}``{more}.",
        "Each figure is the worst over the row's runs, named by bench, corner and temperature. A margin",
        "is the distance to the nearer limit in the row's unit, positive inside the limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for entries in [HEADER] + lines:
        out.append(f"   * - {entries[0]}")
        out += [f"     - {entry}" for entry in entries[1:]]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_1x")
    parser.add_argument("run_2x")
    parser.add_argument("--also-2x", nargs="*", default=[], help="reruns at 2x whose figures replace the run's own")
    parser.add_argument("--out", default="doc/margins.rst")
    arguments = parser.parse_args()
    lines = table(arguments.run_1x, arguments.run_2x, also_2x=arguments.also_2x)
    text = rst(lines, arguments.run_1x, arguments.run_2x, arguments.also_2x)
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
