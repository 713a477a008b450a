"""The loopsizer command: `loopsizer design SPEC` builds every view the specification asks for."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from loopsizer import conversion, datasheet, passives, render, requirements, sizer, spice
from loopsizer import corners as corner_table
from loopsizer.errors import KeyedError

SPEC_KEYS = {"kit": str, "fs_hz": float, "bandwidth_hz": float, "vdd": float, "opamp": dict, "passives": dict,
             "loop": dict}
# cells that a specification may name besides the first integrator's op-amp, each a table with its sizing file
OPTIONAL_CELLS = ("opamp2", "summer")
TABLES = "build/gmid"

# Supply range of each kit's core devices (nfet_01v8 and pfet_01v8, sg13_lv_nmos and sg13_lv_pmos):
# their nominal voltage within the usual +-10 %, which the locked corners also span.
CORE_VDD = {"sky130": (1.62, 1.98), "sg13g2": (1.08, 1.32)}
LAYOUT_SCRIPTS = {("sky130", "opamp"): Path("layout/sky130/opamp.tcl"),
                  ("sky130", "opamp2"): Path("layout/sky130/opamp2.tcl"),
                  ("sky130", "summer"): Path("layout/sky130/summer.tcl")}


class SpecError(KeyedError):
    """A specification that can't be used; the message names the key."""


def read_spec(path):
    data = render.read_toml(path, SpecError)

    for key, kind in SPEC_KEYS.items():
        if key not in data:
            raise SpecError(key, "missing")
        value = data[key]
        if kind is float:
            render.number(key, value, float, SpecError)
        elif not isinstance(value, kind):
            raise SpecError(key, f"{value!r} is not a {kind.__name__}")
    unknown = set(data) - set(SPEC_KEYS) - set(OPTIONAL_CELLS)
    if unknown:
        raise SpecError(sorted(unknown)[0], "unknown key")
    if data["kit"] not in render.KITS:
        raise SpecError("kit", f"unknown kit {data['kit']!r}, expected one of {sorted(render.KITS)}")
    low, high = CORE_VDD[data["kit"]]
    if not low <= data["vdd"] <= high:
        raise SpecError("vdd", f"{data['vdd']:g} V lies outside the {data['kit']} core devices' {low:g} to {high:g} V")
    if data["bandwidth_hz"] * 2 >= data["fs_hz"]:
        raise SpecError("bandwidth_hz", "must be below fs_hz/2")
    for cell in ("opamp", "passives", *OPTIONAL_CELLS):
        if cell not in data:
            continue
        table = data[cell]
        if not isinstance(table, dict):
            raise SpecError(cell, f"{table!r} is not a dict")
        if "sizing" not in table:
            raise SpecError(f"{cell}.sizing", "missing")
        if not isinstance(table["sizing"], str):
            raise SpecError(f"{cell}.sizing", f"{table['sizing']!r} is not a str")
        if set(table) - {"sizing"}:
            raise SpecError(f"{cell}.{sorted(set(table) - {'sizing'})[0]}", "unknown key")
    try:
        data["conversion"] = conversion.read_loop(data["loop"], data["fs_hz"], data["bandwidth_hz"])
    except conversion.ConversionError as error:
        raise SpecError(f"loop.{error.key}", error.problem) from None
    return data


def corners(spec_path):
    """The corners of the specification's sign-off limits."""
    path = Path("signoff") / f"{Path(spec_path).stem}.limits.toml"
    try:
        return list(corner_table.read(path))
    except corner_table.CornerError as error:
        raise SpecError(str(path), error.problem if error.key == str(path) else str(error)) from None


def cells(spec):
    """Each cell that the specification names, as (table, sizing file, cell name), every file checked."""
    found = []
    for table in ("opamp", *OPTIONAL_CELLS):
        if table not in spec:
            continue
        sizing = spec[table]["sizing"]
        try:
            kit, cell, _ = render.load(sizing)
        except render.SizingError as error:
            raise SpecError(f"{table}.sizing", render.with_file(sizing, error)) from None
        if kit != spec["kit"]:
            raise SpecError(f"{table}.sizing", f"{sizing} is for kit {kit!r}, the specification for {spec['kit']!r}")
        found.append((table, sizing, cell))
    return found


def design(spec_path, layout=True, behavioural=True):
    """Convert the loop, size the op-amps, write the datasheet, render each cell's views, then lay them out."""
    spec = read_spec(spec_path)
    listed = cells(spec)
    if layout:
        for table, _, cell in listed:
            if (spec["kit"], cell) not in LAYOUT_SCRIPTS:
                raise SpecError(table, f"no layout script for cell {cell!r} on kit {spec['kit']!r}; use --no-layout")

    # everything that can fail on the specification runs before the first file is written
    out = Path("build") / Path(spec_path).stem
    include = passives_include(spec)
    found = corners(spec_path) if behavioural else None
    made = None
    if behavioural:
        try:
            made = passives.design(spec, found, TABLES, source=(out / "requirements.json").as_posix(),
                                   report=lambda line: print(f"loopsizer: {line}", file=sys.stderr, flush=True))
        except passives.PassivesError as error:
            raise SpecError(error.key, error.problem) from None
        record = passives.file_text(made.choice, made.surroundings, made.rounds,
                                    f"{(out / 'coefficients.json').as_posix()}, {(out / 'requirements.json').as_posix()}"
                                    " and the sized op-amps")

    conversion.write(spec["conversion"], spec["fs_hz"], out / "coefficients.json")
    if behavioural:
        requirements.write(made.needs, out / "requirements.json")
        sizer.write(made.texts, out / "sizing")
        (out / "sizing" / "passives.toml").write_text(record)
        datasheet.write(spec_path, spec, out, found, made.needs, passives.behavioural_passives(made.choice.values))
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    (out / "netlist" / "passives.spice").write_text(include)
    for _, sizing, cell in listed:
        render.write(sizing, out / "netlist" / f"{cell}.spice", out / f"params_{cell}.tcl")
    if layout:
        for _, _, cell in listed:
            _magic(spec["kit"], LAYOUT_SCRIPTS[(spec["kit"], cell)])
    return out


def passives_include(spec):
    """The benches' include of the committed passives file that the specification names."""
    path = spec["passives"]["sizing"]
    try:
        kit, *_ = passives.read(path)
        text = passives.include_text(path)
    except passives.PassivesError as error:
        raise SpecError("passives.sizing", render.with_file(path, error)) from None
    if kit != spec["kit"]:
        raise SpecError("passives.sizing", f"{path} is for kit {kit!r}, the specification for {spec['kit']!r}")
    return text


def _magic(kit, script):
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    rcfile = spice.kit_root() / "libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise RuntimeError(f"no Magic set-up at {rcfile} (is PDK_ROOT right?)")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise RuntimeError(f"magic failed on {script} (exit {result.returncode})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    design_parser = commands.add_parser("design", help="build the views of a specification")
    design_parser.add_argument("spec")
    design_parser.add_argument("--no-layout", action="store_true", help="render netlists only")
    design_parser.add_argument("--no-behavioural", action="store_true",
                               help="skip the behavioural runs behind the datasheet, the requirements and the sizing")
    args = parser.parse_args(argv)

    try:
        out = design(args.spec, layout=not args.no_layout, behavioural=not args.no_behavioural)
    except SpecError as error:
        print(f"loopsizer: {render.with_file(args.spec, error)}", file=sys.stderr)
        return 1
    except (KeyedError, RuntimeError, spice.SimulationError) as error:
        print(f"loopsizer: {error}", file=sys.stderr)
        return 1
    print(f"loopsizer: {args.spec}: views in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
