"""Render a cell's netlist and its Magic parameters from one sizing file.

The sizing file (TOML) holds every device size of a cell. The Jinja2 template
holds the topology. Both the SPICE netlist and the Tcl parameters that the
layout script reads are made from the same validated data, so schematic and
layout cannot drift apart. Nothing is written unless the whole file is valid.
"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import jinja2
from jinja2 import meta

from loopsizer.errors import KeyedError

KITS = {"sky130"}
TEMPLATES = Path(__file__).parent / "templates"

FET_MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

FIELDS = {
    "nfet": {"w": float, "l": float, "m": int},
    "pfet": {"w": float, "l": float, "m": int},
    "res_high_po": {"w": float, "l": float, "segments": int},
    "cap_mim_m3_1": {"w": float, "l": float},
}

# kit limits
MIN_FET_L = 0.15
MIN_FET_W = 0.42
MIN_RES_L = 0.5
MIN_CAP_SIDE = 2.0


class SizingError(KeyedError):
    """A sizing file that can't be rendered; the message names the key."""


def number(key, value, kind=float, error=SizingError):
    """A positive number of the kind asked for, or an error that names the key."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise error(key, f"{value!r} is not a number")
    if kind is int and value != int(value):
        raise error(key, f"{value!r} is not a whole number")
    if not math.isfinite(value) or value <= 0:
        raise error(key, f"{value!r} is not a positive number")
    return kind(value)


def read_toml(path, error=SizingError):
    """Parse a TOML file; any failure to read or parse it raises `error` keyed by the path."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(str(path), "no such file") from None
    except UnicodeDecodeError:
        raise error(str(path), "not UTF-8 text") from None
    except OSError as problem:
        # a folder can fail as IsADirectoryError or PermissionError, so ask the path itself
        if path.is_dir():
            raise error(str(path), "is a folder, not a file") from None
        raise error(str(path), f"can't be read ({problem.strerror or problem})") from None

    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(str(path), f"not TOML ({problem})") from None


def with_file(path, error):
    """The error's text led by the file it concerns, unless its key is that file already."""
    if error.key == str(Path(path)):
        return str(error)
    return f"{path}: {error}"


def validate(data, groups):
    """Check the device groups of a parsed sizing file and return them with typed values."""
    sizes = {}
    for group in groups:
        if group not in data:
            raise SizingError(group, "missing")
        table = data[group]
        if not isinstance(table, dict):
            raise SizingError(group, "is not a table")
        device = table.get("device")
        if device is None:
            raise SizingError(f"{group}.device", "missing")
        if device not in FIELDS:
            raise SizingError(f"{group}.device", f"unknown device {device!r}")
        entry = {"device": device}
        for field, kind in FIELDS[device].items():
            key = f"{group}.{field}"
            if field not in table:
                raise SizingError(key, "missing")
            entry[field] = number(key, table[field], kind)
        unknown = set(table) - set(FIELDS[device]) - {"device"}
        if unknown:
            raise SizingError(f"{group}.{sorted(unknown)[0]}", "unknown key")
        _check_limits(group, entry)
        sizes[group] = entry

    unknown = set(data) - set(groups) - {"kit", "cell"}
    if unknown:
        raise SizingError(sorted(unknown)[0], "unknown key")
    return sizes


def _check_limits(group, entry):
    device = entry["device"]
    if device in FET_MODELS:
        if entry["l"] < MIN_FET_L:
            raise SizingError(f"{group}.l", f"{entry['l']} um is under the kit's {MIN_FET_L} um")
        if entry["w"] < MIN_FET_W:
            raise SizingError(f"{group}.w", f"{entry['w']} um is under the kit's {MIN_FET_W} um")
    elif device == "res_high_po":
        if entry["w"] not in RESISTOR_WIDTHS:
            raise SizingError(f"{group}.w", f"{entry['w']} um is not a res_high_po width {sorted(RESISTOR_WIDTHS)}")
        if entry["l"] < MIN_RES_L:
            raise SizingError(f"{group}.l", f"{entry['l']} um is under {MIN_RES_L} um")
    else:
        for field in ("w", "l"):
            if entry[field] < MIN_CAP_SIDE:
                raise SizingError(f"{group}.{field}", f"{entry[field]} um is under {MIN_CAP_SIDE} um")


def template_groups(kit, cell):
    """The sizing groups that a cell's template uses, in the order it uses them."""
    env = _environment(kit)
    names = set()
    pending, seen = [f"{cell}.spice.j2"], set()
    # a template may include shared blocks, whose groups count as the cell's own
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        parsed = env.parse(env.loader.get_source(env, name)[0])
        names |= meta.find_undeclared_variables(parsed)
        pending += [child for child in meta.find_referenced_templates(parsed) if child]
    return sorted(names - {"fet", "resistor", "capacitor", "source", "cell"})


def _environment(kit):
    if kit not in KITS:
        raise SizingError("kit", f"unknown kit {kit!r}, expected one of {sorted(KITS)}")
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES / kit),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _fmt(value):
    return f"{value:g}"


def fet(name, nodes, size):
    model = FET_MODELS[size["device"]]
    return f"{name} {nodes} {model} W={_fmt(size['w'])} L={_fmt(size['l'])} m={size['m']}"


def resistor(name, start, end, size):
    model = f"sky130_fd_pr__res_high_po_{RESISTOR_WIDTHS[size['w']]}"
    count = size["segments"]
    nodes = [start] + [f"{name.lower()}_{index}" for index in range(1, count)] + [end]
    lines = []
    for index in range(count):
        label = name if count == 1 else f"{name}_{index + 1}"
        lines.append(f"{label} {nodes[index]} {nodes[index + 1]} vss {model} L={_fmt(size['l'])}")
    return "\n".join(lines)


def capacitor(name, nodes, size):
    return f"{name} {nodes} {CAPACITOR} W={_fmt(size['w'])} L={_fmt(size['l'])}"


def load(path):
    """Read and validate a sizing file; return (kit, cell, sizes)."""
    data = read_toml(path)
    for key in ("kit", "cell"):
        if key not in data:
            raise SizingError(key, "missing")
    kit = data["kit"]
    if not isinstance(kit, str) or kit not in KITS:
        raise SizingError("kit", f"unknown kit {kit!r}, expected one of {sorted(KITS)}")
    cell = data["cell"]
    if not isinstance(cell, str) or not (TEMPLATES / kit / f"{cell}.spice.j2").is_file():
        raise SizingError("cell", f"no template for cell {cell!r}")
    sizes = validate(data, template_groups(kit, cell))
    return kit, cell, sizes


def netlist(path):
    kit, cell, sizes = load(path)
    template = _environment(kit).get_template(f"{cell}.spice.j2")
    return template.render(source=Path(path).as_posix(), cell=cell, fet=fet, resistor=resistor,
                           capacitor=capacitor, **sizes)


def params(path):
    kit, cell, sizes = load(path)
    lines = [f"# generated by loopsizer.render from {Path(path).as_posix()}; edit that file, not this one"]
    for group, entry in sizes.items():
        for field, value in entry.items():
            text = value if field == "device" else _fmt(value)
            lines.append(f"set size({group}.{field}) {text}")
    return "\n".join(lines) + "\n"


def write(path, netlist_out=None, params_out=None):
    """Render both views first, then write them, so a bad file writes nothing."""
    texts = {}
    if netlist_out:
        texts[Path(netlist_out)] = netlist(path)
    if params_out:
        texts[Path(params_out)] = params(path)
    for target, text in texts.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-render", description=__doc__.splitlines()[0])
    parser.add_argument("sizing")
    parser.add_argument("--netlist")
    parser.add_argument("--params")
    args = parser.parse_args(argv)
    try:
        write(args.sizing, args.netlist, args.params)
    except SizingError as error:
        print(f"loopsizer: {with_file(args.sizing, error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
