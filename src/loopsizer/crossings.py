"""The op-amp rows at every crossing of the specification's ranges.

The locked corners cover three points of process, supply, temperature and
passives. We write a configuration whose corners are all 81 crossings of
those ranges, let `signoff sim` run the opamp_ac bench on the extracted
op-amp at each, and tabulate the figures with the worst crossing of each row.
The same module writes the limits of the configuration that CI runs at the
worst crossings, with the rows and limits taken from the locked file.
"""

import argparse
import csv
import io
import math
import subprocess
import sys
import time
from pathlib import Path

from loopsizer import render

PROCESSES = ("ss", "tt", "ff")
SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40, 27, 125)
PASSIVES = ("low", "typical", "high")

BENCH = "opamp_ac"
LOCKED = "signoff/ctdsm_sky130.limits.toml"
PROJECT = "signoff/ctdsm_sky130.toml"
SWEEP = "build/crossings/opamp_sweep.toml"
SUPPLY_ROW = "opamp_idd"

TYPICAL = ("tt", 1.8, 27, "typical")

# the crossing that first failed the phase margin, kept in the CI set
FIRST_MISS = ("ff", 1.98, -40, "high")


class CrossingError(Exception):
    """A sweep whose figures can't be read or judged."""


def name(process, vdd, temp, passives):
    if (process, vdd, temp, passives) == TYPICAL:
        return "tt"
    volts = f"{vdd:.2f}".replace(".", "v")
    degrees = f"m{-temp}" if temp < 0 else str(temp)
    return f"{process}_{volts}_{degrees}_{passives}"


def crossings():
    return [(process, vdd, temp, passives) for process in PROCESSES for vdd in SUPPLIES
            for temp in TEMPERATURES for passives in PASSIVES]


def opamp_rows(limits_path=LOCKED):
    """The locked rows that the opamp_ac bench measures at every corner, without mismatch rows."""
    data = render.read_toml(limits_path, CrossingError)
    rows = [row for row in data.get("spec", [])
            if str(row.get("figure", "")).startswith(BENCH + ".") and "samples" not in row]
    if not rows:
        raise CrossingError(f"{limits_path}: no {BENCH} rows")
    for row in rows:
        if ("min" in row) == ("max" in row):
            raise CrossingError(f"{limits_path}: row {row.get('name')} needs exactly one of min and max")
    return rows


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return repr(value)


def _table(header, entries):
    lines = [header]
    lines += [f"{key} = {_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def corner_entry(crossing):
    process, vdd, temp, passives = crossing
    entry = {"name": name(*crossing), "process": process, "vdd": vdd, "temp": temp}
    if passives != "typical":
        entry["res"] = passives
        entry["cap"] = passives
    return entry


def limits_text(corners, rows, title):
    """A limits file with the given crossings as corners; tt comes first, as signoff wants it."""
    parts = [f"# {title}\n", 'kind = "analog"\nkit = "sky130"\n']
    parts.append(_table("[[corner]]", {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}))
    parts += [_table("[[corner]]", corner_entry(crossing)) for crossing in corners
              if crossing != TYPICAL]
    keep = ("name", "figure", "min", "max", "unit", "about")
    parts += [_table("[[spec]]", {key: row[key] for key in keep if key in row}) for row in rows]
    return "\n".join(parts)


def sweep_config(project_path, limits_path):
    """The project's cells and the opamp_ac bench, with the sweep's limits in place of the locked ones."""
    project = render.read_toml(project_path, CrossingError)
    parts = [f'include = "{limits_path}"\n']
    parts.append(_table("[library]", project["library"]))
    parts += [_table("[[cell]]", cell) for cell in project.get("cell", [])]
    benches = [bench for bench in project.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise CrossingError(f"{project_path}: expected one [[bench]] named {BENCH}")
    parts.append(_table("[[bench]]", benches[0]))
    return "\n".join(parts)


def read_values(text, rows, corners):
    """Figures from signoff's values.csv as {corner: {row: value}}; every row at every corner."""
    table = {corner: {} for corner in corners}
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CrossingError("values.csv has no row, where and value columns")
    for line in reader:
        row, where, value = line["row"], line["where"], line["value"]
        if row not in rows:
            continue
        if where not in table:
            raise CrossingError(f"values.csv: unknown corner {where!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise CrossingError(f"values.csv: {row} at {where}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise CrossingError(f"values.csv: {row} at {where}: {value} is not finite")
        if row in table[where]:
            raise CrossingError(f"values.csv: {row} at {where} appears twice")
        table[where][row] = number
    for corner, figures in table.items():
        missing = [row for row in rows if row not in figures]
        if missing:
            raise CrossingError(f"values.csv: no {', '.join(missing)} at {corner}")
    return table


def worst(table, row, sense):
    """The crossing with the least value for a min row, the greatest for a max row."""
    if sense not in ("min", "max"):
        raise CrossingError(f"unknown sense {sense!r}")
    if not table:
        raise CrossingError("no crossings")
    pick = min if sense == "min" else max
    corner = pick(table, key=lambda where: table[where][row])
    return corner, table[corner][row]


def met(value, row):
    if "min" in row:
        return value >= row["min"]
    return value <= row["max"]


def report(table, rows, command, seconds, commit):
    """The sweep as Markdown: the worst crossing of each row, then one line a crossing."""
    names = [row["name"] for row in rows] + [SUPPLY_ROW]
    supply = [figures[SUPPLY_ROW] for figures in table.values()]
    lines = ["<!-- generated by loopsizer.crossings from the values signoff sim wrote -->",
             "# Op-amp rows at every crossing of the specification's ranges", "",
             f"Commit {commit}, extracted op-amp (RC), {len(table)} crossings. "
             "Made by `make crossings` (python3 -m loopsizer.crossings), which runs:", "",
             f"    {command}", "", f"Whole sweep: {seconds:.0f} s.", "",
             "## Worst crossing of each row", "",
             "| Row | Limit | Worst | Crossing | Status |", "|---|---|---|---|---|"]
    for row in rows:
        sense = "min" if "min" in row else "max"
        corner, value = worst(table, row["name"], sense)
        limit = f"at least {row['min']:g}" if sense == "min" else f"at most {row['max']:g}"
        status = "met" if met(value, row) else "missed"
        lines.append(f"| {row['name']} | {limit} {row.get('unit', '')} | {value:.2f} | {corner} | {status} |")
    lines += ["", f"The op-amp draws {min(supply):.1f} to {max(supply):.1f} uA with its bias "
              f"({SUPPLY_ROW}, no limit).", "", "## Every crossing", "",
              "| Crossing | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner, figures in table.items():
        lines.append(f"| {corner} | " + " | ".join(f"{figures[row]:.2f}" for row in names) + " |")
    return "\n".join(lines) + "\n"


def worst_set(table, rows):
    """The crossings that CI keeps: the worst of each row and the first miss."""
    chosen = [name(*FIRST_MISS)]
    for row in rows:
        sense = "min" if "min" in row else "max"
        corner, _ = worst(table, row["name"], sense)
        if corner not in chosen:
            chosen.append(corner)
    return chosen


def _commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def run(out, ci_limits):
    rows = opamp_rows()
    supply = {"name": SUPPLY_ROW, "figure": f"{BENCH}.opamp_idd_ua", "unit": "uA", "stretch": True,
              "about": "supply current of the op-amp with its bias, for reference"}
    folder = Path(SWEEP).parent
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "opamp_sweep.limits.toml"
    text = limits_text(crossings(), rows, "every crossing of the specification's ranges")
    limits.write_text(text + "\n" + _table("[[spec]]", supply))
    Path(SWEEP).write_text(sweep_config(PROJECT, limits.as_posix()))

    # a stale table from an earlier sweep must not pass for this one
    values = Path("build/signoff") / f"{Path(SWEEP).stem}.sim.{BENCH}" / "spec" / "values.csv"
    values.unlink(missing_ok=True)

    # signoff sim exits non-zero when a row misses; the table still records it
    command = f"signoff sim {SWEEP} {BENCH} --samples 0"
    start = time.monotonic()
    result = subprocess.run(command.split(), stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if not values.is_file():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise CrossingError(f"signoff sim wrote no {values} (exit {result.returncode})")

    names = [row["name"] for row in rows] + [SUPPLY_ROW]
    corners = [name(*crossing) for crossing in crossings()]
    table = read_values(values.read_text(), names, corners)
    Path(out).write_text(report(table, rows, command, seconds, _commit()))

    keep = worst_set(table, rows)
    lookup = {name(*crossing): crossing for crossing in crossings()}
    title = ("generated by loopsizer.crossings from the sweep in " + Path(out).as_posix()
             + "; the worst crossing of each op-amp row and the first miss")
    Path(ci_limits).write_text(limits_text([lookup[corner] for corner in keep], rows, title))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-crossings", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="runs/opamp_crossings.md")
    parser.add_argument("--ci-limits", default="signoff/opamp_crossings.limits.toml")
    args = parser.parse_args(argv)
    try:
        run(args.out, args.ci_limits)
    except CrossingError as error:
        print(f"loopsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
