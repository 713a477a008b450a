"""The op-amp rows at every crossing of the specification's ranges.

The locked corners cover three points of process, supply, temperature and
passives. We write a configuration whose corners are all 81 crossings of
those ranges, let `signoff sim` run the opamp_ac bench on the extracted
op-amps at each, and tabulate the figures with the worst crossing of each row,
over every op-amp and for each. The same module writes the limits of the
configuration that CI runs at the worst crossings, with the rows and limits
taken from the locked file.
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

# the op-amps in the order opamp_ac prints them: both integrators' op-amps, then the summer's
OPAMPS = ("opamp", "opamp2", "summer")
ROLES = {"opamp": "first integrator's op-amp", "opamp2": "second integrator's op-amp", "summer": "summer op-amp"}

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


def _listed(items):
    """Words joined as in a sentence: "a", "a and b", "a, b and c"."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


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


def supply_row(opamp):
    return f"{opamp}_idd"


def _times(count):
    return "once" if count == 1 else f"{count} times"


def read_values(text, rows, corners, opamps=OPAMPS, own=None):
    """Figures from signoff's values.csv as {op-amp: {corner: {row: value}}}.

    The bench prints each of rows once per op-amp, in the order of opamps, and
    each row of own ({row: op-amp}) once for the op-amp it belongs to.
    """
    own = dict(own or {})
    for row, opamp in own.items():
        if opamp not in opamps:
            raise CrossingError(f"row {row} belongs to {opamp!r}, which is not among {', '.join(opamps)}")
    wanted = list(rows) + [row for row in own if row not in rows]

    printed = {corner: {} for corner in corners}
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CrossingError("values.csv has no row, where and value columns")
    for line in reader:
        row, where, value = line["row"], line["where"], line["value"]
        if row not in wanted:
            continue
        if where not in printed:
            raise CrossingError(f"values.csv: unknown corner {where!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise CrossingError(f"values.csv: {row} at {where}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise CrossingError(f"values.csv: {row} at {where}: {value} is not finite")
        printed[where].setdefault(row, []).append(number)

    for corner, figures in printed.items():
        missing = [row for row in wanted if row not in figures]
        if missing:
            raise CrossingError(f"values.csv: no {', '.join(missing)} at {corner}")
        for row in wanted:
            expected = 1 if row in own else len(opamps)
            count = len(figures[row])
            if count != expected:
                raise CrossingError(f"values.csv: {row} at {corner} printed {_times(count)}, "
                                    f"expected {_times(expected)} for {len(opamps)} op-amps")

    table = {opamp: {corner: {} for corner in corners} for opamp in opamps}
    for corner, figures in printed.items():
        for row in wanted:
            if row in own:
                table[own[row]][corner][row] = figures[row][0]
            else:
                for opamp, number in zip(opamps, figures[row]):
                    table[opamp][corner][row] = number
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


def worst_over(tables, row, sense):
    """The op-amp, crossing and value of the worst figure of a row over every op-amp."""
    if not tables:
        raise CrossingError("no op-amps")
    picks = [(opamp,) + worst(table, row, sense) for opamp, table in tables.items()]
    pick = min if sense == "min" else max
    return pick(picks, key=lambda entry: entry[2])


def sense_of(row):
    return "min" if "min" in row else "max"


def met(value, row):
    if "min" in row:
        return value >= row["min"]
    return value <= row["max"]


def _limit(row):
    sense = sense_of(row)
    bound = f"at least {row['min']:g}" if sense == "min" else f"at most {row['max']:g}"
    return f"{bound} {row.get('unit', '')}".rstrip()


def report(tables, rows, command, seconds, commit):
    """The sweep as Markdown: the worst crossing of each row, over every op-amp and for each,
    then one line a crossing for each op-amp."""
    count = len(next(iter(tables.values()))) if tables else 0
    described = _listed(f"the {ROLES.get(opamp, opamp)} ({opamp})" for opamp in tables)
    lines = ["<!-- generated by loopsizer.crossings from the values signoff sim wrote -->",
             "# Op-amp rows at every crossing of the specification's ranges", "",
             f"Commit {commit}, extracted op-amps (RC): {described}, {count} crossings. "
             "Made by python3 -m loopsizer.crossings (the target of `make crossings`), which ran:", "",
             f"    {command}", "", f"Whole sweep: {seconds:.0f} s.", "",
             "## Worst crossing of each row", "",
             "| Row | Limit | Worst | Op-amp | Crossing | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        opamp, corner, value = worst_over(tables, row["name"], sense_of(row))
        status = "met" if met(value, row) else "missed"
        lines.append(f"| {row['name']} | {_limit(row)} | {value:.2f} | {opamp} | {corner} | {status} |")

    lines += ["", "## Worst crossing of each row for each op-amp", "",
              "| Op-amp | Row | Limit | Worst | Crossing | Status |", "|---|---|---|---|---|---|"]
    for opamp, table in tables.items():
        for row in rows:
            corner, value = worst(table, row["name"], sense_of(row))
            status = "met" if met(value, row) else "missed"
            lines.append(f"| {opamp} | {row['name']} | {_limit(row)} | {value:.2f} | {corner} | {status} |")

    supplies = []
    for opamp, table in tables.items():
        drawn = [figures[supply_row(opamp)] for figures in table.values()]
        supplies.append(f"the {ROLES.get(opamp, opamp)} {min(drawn):.1f} to {max(drawn):.1f} uA "
                        f"({supply_row(opamp)})")
    lines += ["", "With its bias, " + _listed(supplies) + ". These rows have no limit."]

    lines += ["", "## Every crossing"]
    for opamp, table in tables.items():
        names = [row["name"] for row in rows] + [supply_row(opamp)]
        lines += ["", f"### {opamp}", "", "| Crossing | " + " | ".join(names) + " |",
                  "|---" * (len(names) + 1) + "|"]
        for corner, figures in table.items():
            lines.append(f"| {corner} | " + " | ".join(f"{figures[row]:.2f}" for row in names) + " |")
    return "\n".join(lines) + "\n"


def worst_set(tables, rows):
    """The crossings that CI keeps: the first miss and the worst of each row for each op-amp,
    which includes the worst over all of them."""
    chosen = [name(*FIRST_MISS)]
    for row in rows:
        for table in tables.values():
            corner, _ = worst(table, row["name"], sense_of(row))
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


def write_sweep(rows):
    """The sweep's configuration and limits under build/crossings, with a stretch row for each op-amp's supply."""
    supplies = [{"name": supply_row(opamp), "figure": f"{BENCH}.{opamp}_idd_ua", "unit": "uA",
                 "stretch": True, "about": f"supply current of the {ROLES[opamp]} with its bias, for reference"}
                for opamp in OPAMPS]
    folder = Path(SWEEP).parent
    folder.mkdir(parents=True, exist_ok=True)
    limits = folder / "opamp_sweep.limits.toml"
    text = limits_text(crossings(), rows, "every crossing of the specification's ranges")
    limits.write_text(text + "".join("\n" + _table("[[spec]]", supply) for supply in supplies))
    Path(SWEEP).write_text(sweep_config(PROJECT, limits.as_posix()))
    return Path(SWEEP), limits


def run(out, ci_limits, jobs=None):
    rows = opamp_rows()
    write_sweep(rows)

    # a stale table from an earlier sweep must not pass for this one
    values = Path("build/signoff") / f"{Path(SWEEP).stem}.sim.{BENCH}" / "spec" / "values.csv"
    values.unlink(missing_ok=True)

    # signoff sim exits non-zero when a row misses; the table still records it
    command = f"signoff sim {SWEEP} {BENCH} --samples 0" + (f" -j {jobs}" if jobs else "")
    start = time.monotonic()
    result = subprocess.run(command.split(), stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if not values.is_file():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise CrossingError(f"signoff sim wrote no {values} (exit {result.returncode})")

    corners = [name(*crossing) for crossing in crossings()]
    own = {supply_row(opamp): opamp for opamp in OPAMPS}
    tables = read_values(values.read_text(), [row["name"] for row in rows], corners, OPAMPS, own)
    Path(out).write_text(report(tables, rows, command, seconds, _commit()))

    keep = worst_set(tables, rows)
    lookup = {name(*crossing): crossing for crossing in crossings()}
    title = ("generated by loopsizer.crossings from the sweep in " + Path(out).as_posix()
             + "; the worst crossing of each row for each op-amp, and the first miss")
    Path(ci_limits).write_text(limits_text([lookup[corner] for corner in keep], rows, title))
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-crossings", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="runs/opamp_crossings.md")
    parser.add_argument("--ci-limits", default="signoff/opamp_crossings.limits.toml")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (its -j)")
    args = parser.parse_args(argv)
    if args.jobs is not None and args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        run(args.out, args.ci_limits, args.jobs)
    except CrossingError as error:
        print(f"loopsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
