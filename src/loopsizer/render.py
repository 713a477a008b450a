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
from dataclasses import dataclass
from pathlib import Path

import jinja2
from jinja2 import meta

from loopsizer.errors import KeyedError

TEMPLATES = Path(__file__).parent / "templates"


@dataclass(frozen=True)
class Kit:
    """The device names a sizing file may use on one kit, with their fields and minimum sizes in um.

    A resistor is given in segments of one width, and a kit with `resistor_widths` allows only
    those widths, each with its own model.
    """
    fets: dict
    resistor: str
    capacitor: str
    min_fet_l: float
    min_fet_w: float
    min_res_l: float
    min_res_w: float
    min_cap_side: float
    resistor_widths: dict = None

    @property
    def fields(self):
        transistor = {"w": float, "l": float, "m": int}
        return {**{device: transistor for device in self.fets},
                self.resistor: {"w": float, "l": float, "segments": int},
                self.capacitor: {"w": float, "l": float}}


# On SG13G2 a sizing file names nfet and pfet (sg13_lv_nmos and sg13_lv_pmos), rhigh (the
# high-resistance poly) and cap_cmim (the MIM capacitor), after the kit's own subcircuits.
# The SKY130 models read sizes in um under their .option scale, and the SG13G2 ones read metres.
KITS = {
    "sky130": Kit(fets={"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"},
                  resistor="res_high_po", capacitor="cap_mim_m3_1",
                  min_fet_l=0.15, min_fet_w=0.42, min_res_l=0.5, min_res_w=0.35, min_cap_side=2.0,
                  resistor_widths={0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}),
    "sg13g2": Kit(fets={"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos"},
                  resistor="rhigh", capacitor="cap_cmim",
                  min_fet_l=0.13, min_fet_w=0.15, min_res_l=0.96, min_res_w=0.5, min_cap_side=1.14),
}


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


def validate(data, groups, kit="sky130"):
    """Check the device groups of a parsed sizing file and return them with typed values."""
    fields = KITS[kit].fields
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
        if device not in fields:
            raise SizingError(f"{group}.device", f"unknown device {device!r}")
        entry = {"device": device}
        for field, kind in fields[device].items():
            key = f"{group}.{field}"
            if field not in table:
                raise SizingError(key, "missing")
            entry[field] = number(key, table[field], kind)
        unknown = set(table) - set(fields[device]) - {"device"}
        if unknown:
            raise SizingError(f"{group}.{sorted(unknown)[0]}", "unknown key")
        _check_limits(KITS[kit], group, entry)
        sizes[group] = entry

    unknown = set(data) - set(groups) - {"kit", "cell"}
    if unknown:
        raise SizingError(sorted(unknown)[0], "unknown key")
    return sizes


def _check_limits(kit, group, entry):
    device = entry["device"]
    if device in kit.fets:
        if entry["l"] < kit.min_fet_l:
            raise SizingError(f"{group}.l", f"{entry['l']} um is under the kit's {kit.min_fet_l} um")
        if entry["w"] < kit.min_fet_w:
            raise SizingError(f"{group}.w", f"{entry['w']} um is under the kit's {kit.min_fet_w} um")
    elif device == kit.resistor:
        if kit.resistor_widths is not None and entry["w"] not in kit.resistor_widths:
            raise SizingError(f"{group}.w", f"{entry['w']} um is not a {device} width {sorted(kit.resistor_widths)}")
        if entry["w"] < kit.min_res_w:
            raise SizingError(f"{group}.w", f"{entry['w']} um is under the kit's {kit.min_res_w} um")
        if entry["l"] < kit.min_res_l:
            raise SizingError(f"{group}.l", f"{entry['l']} um is under {kit.min_res_l} um")
    else:
        for field in ("w", "l"):
            if entry[field] < kit.min_cap_side:
                raise SizingError(f"{group}.{field}", f"{entry[field]} um is under {kit.min_cap_side} um")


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
        # a kit's own templates first, then the bodies that every kit shares
        loader=jinja2.FileSystemLoader([TEMPLATES / kit, TEMPLATES / "common"]),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _fmt(value):
    return f"{value:g}"


def fet(name, nodes, size):
    model = KITS["sky130"].fets[size["device"]]
    return f"{name} {nodes} {model} W={_fmt(size['w'])} L={_fmt(size['l'])} m={size['m']}"


def _chain(name, start, end, count):
    """Nodes of `count` segments in series from start to end, and the label of each segment."""
    nodes = [start] + [f"{name.lower()}_{index}" for index in range(1, count)] + [end]
    labels = [name if count == 1 else f"{name}_{index + 1}" for index in range(count)]
    return nodes, labels


def resistor(name, start, end, size):
    model = f"sky130_fd_pr__res_high_po_{KITS['sky130'].resistor_widths[size['w']]}"
    nodes, labels = _chain(name, start, end, size["segments"])
    lines = [f"{label} {nodes[index]} {nodes[index + 1]} vss {model} L={_fmt(size['l'])}"
             for index, label in enumerate(labels)]
    return "\n".join(lines)


def capacitor(name, nodes, size):
    return f"{name} {nodes} sky130_fd_pr__cap_mim_m3_1 W={_fmt(size['w'])} L={_fmt(size['l'])}"


def sg13g2_fet(name, nodes, size):
    model = KITS["sg13g2"].fets[size["device"]]
    return f"{name} {nodes} {model} w={_fmt(size['w'])}u l={_fmt(size['l'])}u ng=1 m={size['m']}"


# b=0 is an unbent strip, so every segment is one straight rhigh
def sg13g2_resistor(name, start, end, size):
    nodes, labels = _chain(name, start, end, size["segments"])
    lines = [f"{label} {nodes[index]} {nodes[index + 1]} vss rhigh w={_fmt(size['w'])}u l={_fmt(size['l'])}u b=0"
             for index, label in enumerate(labels)]
    return "\n".join(lines)


def sg13g2_capacitor(name, nodes, size):
    return f"{name} {nodes} cap_cmim w={_fmt(size['w'])}u l={_fmt(size['l'])}u"


LINES = {"sky130": (fet, resistor, capacitor), "sg13g2": (sg13g2_fet, sg13g2_resistor, sg13g2_capacitor)}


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
    sizes = validate(data, template_groups(kit, cell), kit)
    return kit, cell, sizes


def netlist(path):
    kit, cell, sizes = load(path)
    template = _environment(kit).get_template(f"{cell}.spice.j2")
    fet_line, resistor_line, capacitor_line = LINES[kit]
    return template.render(source=Path(path).as_posix(), cell=cell, fet=fet_line, resistor=resistor_line,
                           capacitor=capacitor_line, **sizes)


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
