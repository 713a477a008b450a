"""The kits' passive devices as drawn shapes, with their values and areas.

Every figure comes from the kit under $PDK_ROOT: the sheet, head and plate figures from the
ngspice model files at the typical corner and 27 C, and the widths, spacings and side limits
from the layout rule files. A resistor is drawn as equal series strips of one width side by
side, and a capacitor as an array of equal square unit plates with a ring of dummy units. The
area of either is the bounding box of what is drawn with the kit's spacing.
"""

import ast
import functools
import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from loopsizer.errors import KeyedError

KITS = ("sky130", "sg13g2")
TEMPERATURE_C = 27.0

# kit files, relative to PDK_ROOT
SKY130_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
SKY130_MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"
SKY130_MAGIC_DEVICES = "sky130A/libs.tech/magic/sky130A.tcl"
SKY130_KLAYOUT_DRC = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_R3_CMC = "ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc.va"
SG13G2_R3_CMC_MACROS = "ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc_macros.include"
SG13G2_DRC_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
SG13G2_PCELL_RULES = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
SG13G2_MAGIC_EXTRACT = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# poly layer names of the extraction rules' default capacitances to the substrate
POLY_EXTRACT = {"sky130": (SKY130_MAGIC_TECH, "*poly"), "sg13g2": (SG13G2_MAGIC_EXTRACT, "allpoly")}

SKY130_RESISTOR = "sky130_fd_pr__res_high_po"
SKY130_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

# rhigh takes any width on the grid from the kit's least width up. The optimiser tries the
# least width and its doublings, which is our choice and not a rule of the kit.
SG13G2_WIDTH_STEPS = (1, 2, 4, 8)


class DeviceError(KeyedError):
    """A device, value or kit file that can't be used; the message names the key."""


@dataclass(frozen=True)
class ResistorRules:
    """A kit's high-resistance poly: R = segments (sheet_ohm[w] l / w + end_ohm[w]) at 27 C."""
    device: str
    widths: tuple
    min_width: float
    min_length: float
    sheet_ohm: dict
    end_ohm: dict
    spacing_um: float
    head_um: float
    grid_um: float
    any_width: bool
    sources: dict = field(default_factory=dict, compare=False, repr=False)
    strip_ohm: object = field(default=None, compare=False, repr=False)


@dataclass(frozen=True)
class CapacitorRules:
    """A kit's MIM capacitor: C = f_per_um2 w l + f_per_um 2 (w + l) + f_per_plate for one plate."""
    device: str
    f_per_um2: float
    f_per_um: float
    f_per_plate: float
    min_side: float
    max_side: float
    spacing_um: float
    top_spacing_um: float
    wide_spacing: tuple
    enclosure_um: float
    grid_um: float
    sources: dict = field(default_factory=dict, compare=False, repr=False)

    def plate_spacing(self, side):
        """Bottom plate to bottom plate of two units of this top-plate side."""
        plate = side + 2 * self.enclosure_um
        spacing = max(self.spacing_um, self.top_spacing_um - 2 * self.enclosure_um)
        for wider_than, wide in self.wide_spacing:
            if plate > wider_than:
                spacing = max(spacing, wide)
        return spacing


@dataclass(frozen=True)
class Resistor:
    device: str
    w: float
    l: float
    segments: int
    ohm: float
    area_um2: float
    width_um: float
    height_um: float


@dataclass(frozen=True)
class CapacitorArray:
    device: str
    unit_side: float
    units_each: int
    count: int
    dummies: int
    rows: int
    columns: int
    farads: float
    area_um2: float
    width_um: float
    height_um: float


# SPICE expressions

# The statistical functions give their nominal value. Every call in the typical sections is
# multiplied by a Monte Carlo switch that those sections set to zero.
FUNCTIONS = {
    "max": max, "min": min, "abs": abs, "floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt,
    "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10, "cosh": math.cosh,
    "pow": math.pow, "gauss": lambda nominal, *spread: nominal, "agauss": lambda nominal, *spread: nominal,
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
SUFFIXED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][\w]*)\s*=(?!=)")
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b,
             ast.Gt: lambda a, b: a > b, ast.Lt: lambda a, b: a < b, ast.GtE: lambda a, b: a >= b,
             ast.LtE: lambda a, b: a <= b, ast.Eq: lambda a, b: a == b, ast.NotEq: lambda a, b: a != b}


def _python(expression):
    text = expression.strip().lower().replace("{", "(").replace("}", ")").replace("^", "**")
    parts = text.split("'")
    text = "".join(part + ("(" if index % 2 == 0 else ")") for index, part in enumerate(parts[:-1])) + parts[-1]
    return SUFFIXED.sub(lambda match: repr(float(match.group(1)) * SUFFIXES[match.group(2).lower()]), text)


class Scope:
    """Named SPICE expressions, evaluated on demand, with an enclosing scope for names not here."""

    def __init__(self, expressions, parent=None, origin="", origins=None):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.parent = parent
        self.origin = origin
        self.origins = origins or {}
        self.values = {}
        self.pending = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            if self.parent is None:
                raise DeviceError(name, f"not defined in {self.origin}")
            return self.parent.value(name)
        origin = self.origins.get(name, self.origin)
        if name in self.pending:
            raise DeviceError(name, f"defined in terms of itself in {origin}")
        self.pending.add(name)
        try:
            result = self.evaluate(self.expressions[name], name, origin)
        finally:
            self.pending.discard(name)
        self.values[name] = result
        return result

    def evaluate(self, expression, key="expression", origin=None):
        origin = origin or self.origin
        try:
            tree = ast.parse(_python(str(expression)), mode="eval")
        except SyntaxError:
            raise DeviceError(key, f"can't read {expression!r} in {origin}") from None
        try:
            result = self._node(tree.body, key, expression, origin)
        except (ArithmeticError, ValueError, TypeError):
            raise DeviceError(key, f"can't evaluate {expression!r} in {origin}") from None
        if not math.isfinite(result):
            raise DeviceError(key, f"{expression!r} is not a finite number in {origin}")
        return float(result)

    def _node(self, node, key, expression, origin):
        def inner(child):
            return self._node(child, key, expression, origin)

        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -inner(node.operand) if isinstance(node.op, ast.USub) else inner(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](inner(node.left), inner(node.right))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](inner(node.left), inner(node.comparators[0])))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id](*(inner(argument) for argument in node.args))
        raise DeviceError(key, f"can't evaluate {expression!r} in {origin}")


def _assignment_starts(text):
    """Where each top-level name=expression of a SPICE line begins."""
    starts, depth, quoted = [], 0, False
    for index, character in enumerate(text):
        if character == "'":
            quoted = not quoted
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif not quoted and depth == 0 and (index == 0 or not (text[index - 1].isalnum() or text[index - 1] in "_.")):
            match = ASSIGNMENT.match(text, index)
            if match and not (match.end() < len(text) and text[match.end()] in "<>"):
                starts.append(match)
    return starts


def assignments(text):
    """The name=expression pairs of a SPICE line's tail, split at the top level only."""
    starts = _assignment_starts(text)
    pairs = {}
    for number, match in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return pairs


def positional(text):
    """The words of a SPICE line before its first assignment."""
    starts = _assignment_starts(text)
    return text[:starts[0].start()].split() if starts else text.split()


# SPICE model libraries

@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    params: dict
    elements: list      # (guards, line); a guard is (expression, wanted truth)
    models: dict
    origin: str


@dataclass
class Library:
    params: dict = field(default_factory=dict)
    origins: dict = field(default_factory=dict)
    subcircuits: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)
    files: list = field(default_factory=list)

    def scope(self):
        return Scope(self.params, origin=self.name(), origins=self.origins)

    def name(self):
        return f"{self.files[0]} and what it includes"


def _statements(text):
    """SPICE lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s|\s\$$", line)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise DeviceError("PDK_ROOT", "not set")
    return Path(os.environ["PDK_ROOT"])


def read_text(relative):
    path = pdk_root() / relative
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise DeviceError(str(relative), "no such file under PDK_ROOT") from None
    except OSError as problem:
        raise DeviceError(str(relative), f"can't be read ({problem.strerror or problem})") from None


def read_library(relative, section, within):
    """The params, subcircuits and models of one section of a library and of what it includes.

    Includes are followed only inside the folder `within`, which holds the kit's passive models
    (the transistor libraries elsewhere are large and define nothing that the passives use).
    """
    library = Library(files=[Path(relative)])
    lines = _statements(read_text(relative))
    begin = [index for index, line in enumerate(lines)
             if line.lower().split()[:2] == [".lib", section.lower()]]
    if not begin:
        raise DeviceError(str(relative), f"has no section {section}")
    end = next((index for index in range(begin[0] + 1, len(lines)) if lines[index].lower().startswith(".endl")),
               None)
    if end is None:
        raise DeviceError(str(relative), f"section {section} has no .endl")
    _read_lines(library, lines[begin[0] + 1:end], Path(relative), Path(within))
    return library


def _read_file(library, relative, within):
    if relative in library.files:
        return
    library.files.append(relative)
    _read_lines(library, _statements(read_text(relative)), relative, within)


def _read_lines(library, lines, relative, within):
    folder = relative.parent
    subcircuit, guards = None, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and subcircuit is None:
            target = Path(os.path.normpath(folder / words[1].strip("\"'")))
            if target.parts[:len(within.parts)] == within.parts:
                _read_file(library, target, within)
        elif keyword == ".lib" and len(words) == 3 and subcircuit is None:
            target = Path(os.path.normpath(folder / words[1].strip("\"'")))
            if target.parts[:len(within.parts)] == within.parts:
                library.files.append(target)
                nested = read_library(target, words[2], within)
                library.params.update(nested.params)
                library.origins.update(nested.origins)
                library.subcircuits.update(nested.subcircuits)
                library.models.update(nested.models)
        elif keyword == ".subckt":
            name = words[1].lower()
            tail = line.split(None, 2)[2] if len(words) > 2 else ""
            ports = [word for word in positional(tail) if word.lower() != "params:"]
            subcircuit = Subcircuit(name, ports, assignments(tail), {}, [], {}, str(relative))
            guards = []
        elif keyword == ".ends":
            if subcircuit is None:
                raise DeviceError(str(relative), f".ends without .subckt: {line!r}")
            library.subcircuits[subcircuit.name] = subcircuit
            subcircuit = None
        elif keyword == ".param":
            pairs = assignments(line[len(words[0]):])
            if subcircuit is None:
                library.params.update(pairs)
                library.origins.update({name: str(relative) for name in pairs})
            else:
                subcircuit.params.update(pairs)
        elif keyword == ".model":
            model = _model(line, relative)
            (library.models if subcircuit is None else subcircuit.models)[model[0]] = model[1:]
        elif keyword == ".if" and subcircuit is not None:
            guards.append((line[3:].strip(), True))
        elif keyword == ".else" and subcircuit is not None and guards:
            guards[-1] = (guards[-1][0], False)
        elif keyword == ".endif" and subcircuit is not None and guards:
            guards.pop()
        elif subcircuit is not None and not keyword.startswith("."):
            subcircuit.elements.append((tuple(guards), line))


def _model(line, relative):
    words = line.split(None, 3)
    if len(words) < 3:
        raise DeviceError(str(relative), f"can't read the model line {line!r}")
    tail = words[3].strip() if len(words) > 3 else ""
    if tail.startswith("(") and tail.endswith(")"):
        tail = tail[1:-1]
    return words[1].lower(), words[2].lower(), assignments(tail), str(relative)


def subcircuit(library, name):
    if name.lower() not in library.subcircuits:
        raise DeviceError(name, f"no such subcircuit in {library.name()}")
    return library.subcircuits[name.lower()]


def instance_scope(library, definition, values):
    """The scope inside one instance of a subcircuit, with instance values over the defaults."""
    given_values = {name: repr(value) for name, value in values.items()}
    expressions = {**definition.defaults, **definition.params, **given_values}
    return Scope(expressions, library.scope(), origin=f"subcircuit {definition.name} of {definition.origin}")


def elements(definition, scope):
    """The element lines of a subcircuit instance whose .if guards hold."""
    return [line for guards, line in definition.elements
            if all(bool(scope.evaluate(condition, "if")) == wanted for condition, wanted in guards)]


def model_scope(library, definition, name, scope):
    """A model's parameters as a scope, looked up inside the subcircuit first."""
    models = {**library.models, **definition.models}
    if name not in models:
        raise DeviceError(name, f"no such model for subcircuit {definition.name} in {definition.origin}")
    kind, parameters, origin = models[name]
    return kind, Scope(parameters, scope, origin=f"model {name} of {origin}")


def given(pairs, key, line):
    if key not in pairs:
        raise DeviceError(key, f"missing from {line!r}")
    return pairs[key]


def optional(scope, name, default):
    return scope.value(name) if name.lower() in scope.expressions else default


# layout rule files

def magic_drc(relative):
    """Rules of a Magic tech file's drc section as (statement words, distance in um)."""
    lines, joined = read_text(relative).splitlines(), []
    for raw in lines:
        line = raw.split("#")[0].rstrip() if raw.lstrip().startswith("#") else raw.rstrip()
        if joined and joined[-1].endswith("\\"):
            joined[-1] = joined[-1][:-1] + " " + line.strip()
        else:
            joined.append(line)
    try:
        start = joined.index("drc")
        end = joined.index("end", start)
    except ValueError:
        raise DeviceError(str(relative), "has no drc section") from None
    # Distances in the drc section are in nanometres times the section's scalefactor over the
    # scalefactor of the output style, so read both.
    output = next((line.split() for line in joined if line.split()[:1] == ["scalefactor"]
                   and line.split()[2:3] == ["nanometers"]), None)
    section = next((line.split() for line in joined[start:end] if line.split()[:1] == ["scalefactor"]), None)
    if output is None or section is None:
        raise DeviceError(str(relative), "has no scalefactor for its drc section")
    nanometres = float(output[1]) / float(section[1])
    rules = []
    for line in joined[start + 1:end]:
        # a message may lack its closing quote (rect_only *mimcap in sky130A.tech)
        words = re.findall(r'"[^"]*"?|\S+', line)
        if words:
            rules.append((words, nanometres / 1000))
    return rules


def magic_rule(relative, kind, *layers):
    """One Magic drc distance in um, found by its rule kind and layer lists."""
    for words, scale in magic_drc(relative):
        if words[0] == kind and tuple(words[1:1 + len(layers)]) == layers:
            try:
                return int(words[1 + len(layers)]) * scale
            except (IndexError, ValueError):
                raise DeviceError(f"{kind} {' '.join(layers)}", f"has no distance in {relative}") from None
    raise DeviceError(f"{kind} {' '.join(layers)}", f"no such rule in {relative}")


def klayout_rule(relative, rule):
    """A distance in um from the message of a KLayout deck's output for one rule."""
    pattern = re.compile(r'\.output\(\s*"' + re.escape(rule) + r'"\s*,\s*"[^"]*:\s*([0-9.]+)\s*um"\)')
    for line in read_text(relative).splitlines():
        if line.lstrip().startswith("#"):
            continue
        match = pattern.search(line)
        if match:
            return _float(match.group(1), rule, relative)
    raise DeviceError(rule, f"no such rule in {relative}")


def klayout_grid(relative):
    grids = {_float(value, "ongrid", relative) for value in re.findall(r"\.ongrid\(([^)]*)\)", read_text(relative))}
    if len(grids) != 1:
        raise DeviceError("ongrid", f"expected one grid in {relative}, found {sorted(grids)}")
    return grids.pop()


def tcl_defaults(relative, device):
    """The parameter defaults that the Magic device generator gives a device."""
    text = read_text(relative)
    start = text.find(f"proc sky130::{device}_defaults")
    body = text.find("return {", start)
    if start < 0 or body < 0:
        raise DeviceError(f"{device}_defaults", f"no such procedure in {relative}")
    depth, index = 0, body + len("return ")
    for index in range(body + len("return "), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
    words = re.findall(r"\{[^{}]*\}|[^\s{}\\]+", text[body + len("return {"):index])
    return dict(zip(words[::2], words[1::2]))


def json_rules(relative, *path):
    try:
        data = json.loads(read_text(relative))
        for key in path:
            data = data[key]
    except json.JSONDecodeError as problem:
        raise DeviceError(str(relative), f"not JSON ({problem})") from None
    except (KeyError, TypeError):
        raise DeviceError(str(relative), f"has no {'.'.join(path)}") from None
    return data


def json_number(rules, key, relative):
    """A rule in um; the PCell files give lengths as SPICE strings in metres ("0.96u")."""
    if key not in rules:
        raise DeviceError(key, f"missing from {relative}")
    value = rules[key]
    if isinstance(value, str):
        return round(Scope({}, origin=str(relative)).evaluate(value, key) * 1e6, 9)
    return _float(value, key, relative)


def _float(text, key, relative):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DeviceError(key, f"{text!r} is not a number in {relative}") from None
    if not math.isfinite(value):
        raise DeviceError(key, f"{text!r} is not a finite number in {relative}")
    return value


def on_grid(value, grid):
    return round(round(value / grid) * grid, 9)


def up_to_grid(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 9)


def _temperature_factor(scope, tc1, tc2, nominal):
    delta = TEMPERATURE_C - optional(scope, "tnom", nominal)
    return 1 + optional(scope, tc1, 0.0) * delta + optional(scope, tc2, 0.0) * delta ** 2


def _affine_in_length(strip, width, device):
    """Sheet per square of drawn width and the fixed end part of one strip, checked affine in l.

    The figures come from strips of 1 and 2 um because the mismatch terms of the SKY130 model
    divide by the length, and are checked on a strip of 50 um.
    """
    one, two = strip(width, 1.0), strip(width, 2.0)
    per_um, end = two - one, 2 * one - two
    expected = end + 50 * per_um
    if not (per_um > 0 and end >= 0) or abs(strip(width, 50.0) - expected) > 1e-9 * expected:
        raise DeviceError(device, f"the model at width {width} um is not a sheet and a fixed end")
    return _significant(per_um * width), _significant(end)


def _plate_figures(plate, device):
    """Area, perimeter and fixed parts of one plate, from three plates and checked on a fourth."""
    square, wide, double = plate(1.0, 1.0), plate(2.0, 1.0), plate(2.0, 2.0)
    area = (double - wide) - (wide - square)
    perimeter = ((wide - square) - area) / 2
    fixed = square - area - 4 * perimeter
    expected = area * 15 + perimeter * 16 + fixed
    if not area > 0 or abs(plate(3.0, 5.0) - expected) > 1e-9 * expected:
        raise DeviceError(device, "the model is not an area, a perimeter and a fixed part")
    return _significant(area), _significant(perimeter), _significant(fixed, area)


# Differences of model values leave rounding noise in the last digits (and a zero term as
# 1e-31 F), so the figures keep 10 significant digits, and a term under 1e-9 of its scale is zero.
def _significant(value, scale=None):
    if abs(value) < 1e-9 * abs(scale if scale is not None else value) or value == 0:
        return 0.0
    return float(f"{value:.10g}")


# SKY130

def _sky130():
    library = read_library(SKY130_LIBRARY, "tt", Path(SKY130_LIBRARY).parent)
    resistor = subcircuit(library, SKY130_RESISTOR)

    # The fixed-width subcircuits (sky130_fd_pr__res_high_po_0p69 and its siblings, in
    # rescap/sky130_fd_pr__model__res.model.spice) only set w on the scalable model, so the
    # widths are read from them and every figure from the scalable model.
    widths = {}
    for name, definition in library.subcircuits.items():
        if not name.startswith(SKY130_RESISTOR + "_"):
            continue
        calls = [line for _, line in definition.elements if positional(line)[-1].lower() == SKY130_RESISTOR]
        if len(calls) != 1 or "w" not in assignments(calls[0]):
            raise DeviceError(name, f"is not one {SKY130_RESISTOR} of a fixed width in {definition.origin}")
        width = Scope({}, library.scope(), origin=definition.origin).evaluate(assignments(calls[0])["w"], name)
        widths[round(width, 6)] = name
    if not widths:
        raise DeviceError(SKY130_RESISTOR, "no fixed-width subcircuits in the model library")

    # One strip is the chain of R elements from r0 to r1 of continuous/models_resistors.spice:
    # rhead (head sheet rhead_ps times sw_poly_head_res, parameters_res_nom.spice) and rbody
    # (sw_sky130_fd_pr__res_high_po_rs of parameters_res_nom.spice over weff, with the body's
    # tc1/tc2 about tnom). weff takes sw_polycd from parameters_fet_tt.spice.
    def strip(width, length):
        scope = instance_scope(library, resistor, {"w": width, "l": length, "mult": 1})
        node, total = resistor.ports[0].lower(), 0.0
        chain = [positional(line) + [line] for line in elements(resistor, scope) if line[0].lower() == "r"]
        for _ in chain:
            step = next((words for words in chain if words[1].lower() == node), None)
            if step is None:
                break
            if len(step) != 5:
                raise DeviceError(step[0], f"is not a resistor with a model in {resistor.origin}")
            values = assignments(step[-1])
            kind, model = model_scope(library, resistor, step[3].lower(), scope)
            if kind != "r":
                raise DeviceError(step[3], f"is a {kind} model, not a resistor")
            w, l = (scope.evaluate(given(values, key, step[-1]), key) for key in ("w", "l"))
            sheet = model.value("rsh")
            total += (sheet * (l - optional(model, "short", 0.0)) / (w - optional(model, "narrow", 0.0))
                      * _temperature_factor(model, "tc1", "tc2", TEMPERATURE_C))
            node = step[2].lower()
        if node != resistor.ports[1].lower():
            raise DeviceError(SKY130_RESISTOR, f"has no chain of resistors from {resistor.ports[0]} "
                                               f"to {resistor.ports[1]} in {resistor.origin}")
        return total

    figures = {width: _affine_in_length(strip, width, SKY130_RESISTOR) for width in sorted(widths)}

    # Spacing and heads from the Magic tech file's drc section (xhrpoly is the drawn body of
    # res_high_po and xpc its contact head), the least length from the Magic device generator.
    min_width = magic_rule(SKY130_MAGIC_TECH, "width", "xhrpoly")
    spacing = magic_rule(SKY130_MAGIC_TECH, "spacing", "xhrpoly,uhrpoly,xpc", "xhrpoly,uhrpoly,xpc")
    head = magic_rule(SKY130_MAGIC_TECH, "extend", "xpc/a", "xhrpoly,uhrpoly")
    lengths = [_float(tcl_defaults(SKY130_MAGIC_DEVICES, name).get("lmin"), f"{name} lmin", SKY130_MAGIC_DEVICES)
               for name in widths.values()]
    grid = klayout_grid(SKY130_KLAYOUT_DRC)
    if min(widths) < min_width - 1e-9:
        raise DeviceError(widths[min(widths)], f"narrower than the tech file's {min_width} um")
    resistor_rules = ResistorRules(
        device="res_high_po", widths=tuple(sorted(widths)), min_width=min(widths), min_length=max(lengths),
        sheet_ohm={width: sheet for width, (sheet, _) in figures.items()},
        end_ohm={width: end for width, (_, end) in figures.items()},
        spacing_um=spacing, head_um=head, grid_um=grid, any_width=False, strip_ohm=strip,
        sources={
            "sheet, end": f"{SKY130_LIBRARY} (tt): {SKY130_RESISTOR} rhead/rbody, "
                          "sw_sky130_fd_pr__res_high_po_rs, sw_poly_head_res, sw_polycd",
            "widths": f"{Path(SKY130_LIBRARY).parent}/rescap/sky130_fd_pr__model__res.model.spice",
            "min_length": f"{SKY130_MAGIC_DEVICES} lmin",
            "spacing_um": f"{SKY130_MAGIC_TECH} spacing xhrpoly (poly.2)",
            "head_um": f"{SKY130_MAGIC_TECH} extend xpc/a xhrpoly (licon.1c + li.5)",
            "grid_um": f"{SKY130_KLAYOUT_DRC} ongrid",
        })

    # One plate is the c element of sky130_fd_pr__cap_mim_m3_1 (continuous/models_capacitors.spice):
    # sw_cap_mim_ca over (w + sw_cap_mim_dw)(l + sw_cap_mim_dw), both from parameters_cap_nom.spice.
    capacitor = subcircuit(library, SKY130_CAPACITOR)
    plate = _plate(library, capacitor, lambda w, l: {"w": w, "l": l, "mult": 1})
    area, perimeter, fixed = _plate_figures(plate, SKY130_CAPACITOR)

    # The least side is the larger of capm.1 and the generator's wmin, the largest side the
    # generator's wmax. capm.2b (bottom plate to bottom plate) exceeds every met3 spacing.
    generator = tcl_defaults(SKY130_MAGIC_DEVICES, SKY130_CAPACITOR)
    sides = {key: _float(generator.get(key), f"{SKY130_CAPACITOR} {key}", SKY130_MAGIC_DEVICES)
             for key in ("wmin", "lmin", "wmax", "lmax")}
    capacitor_rules = CapacitorRules(
        device="cap_mim_m3_1", f_per_um2=area, f_per_um=perimeter, f_per_plate=fixed,
        min_side=max(klayout_rule(SKY130_KLAYOUT_DRC, "capm.1"), sides["wmin"], sides["lmin"]),
        max_side=min(sides["wmax"], sides["lmax"]),
        spacing_um=klayout_rule(SKY130_KLAYOUT_DRC, "capm.2b"),
        top_spacing_um=klayout_rule(SKY130_KLAYOUT_DRC, "capm.2a"), wide_spacing=(),
        enclosure_um=klayout_rule(SKY130_KLAYOUT_DRC, "capm.3"), grid_um=grid,
        sources={
            "plate": f"{SKY130_LIBRARY} (tt): {SKY130_CAPACITOR} carea, sw_cap_mim_ca, sw_cap_mim_dw",
            "min_side": f"{SKY130_KLAYOUT_DRC} capm.1 and {SKY130_MAGIC_DEVICES} wmin/lmin",
            "max_side": f"{SKY130_MAGIC_DEVICES} wmax/lmax",
            "spacing_um": f"{SKY130_KLAYOUT_DRC} capm.2b (capm.2a for top plates)",
            "enclosure_um": f"{SKY130_KLAYOUT_DRC} capm.3",
        })
    return resistor_rules, capacitor_rules


def _plate(library, definition, values):
    """Capacitance of one plate of a subcircuit, from a c= value or a C model's CJ and CJSW."""
    def plate(width, length):
        scope = instance_scope(library, definition, values(width, length))
        total = 0.0
        for line in elements(definition, scope):
            if line[0].lower() != "c":
                continue
            words, pairs = positional(line), assignments(line)
            if "c" in pairs:
                total += scope.evaluate(pairs["c"], "c")
                continue
            kind, model = model_scope(library, definition, words[-1].lower(), scope)
            if kind != "c":
                raise DeviceError(words[-1], f"is a {kind} model, not a capacitor")
            w = scope.evaluate(given(pairs, "w", line), "w") - optional(model, "narrow", 0.0)
            l = scope.evaluate(given(pairs, "l", line), "l") - optional(model, "short", 0.0)
            scale = scope.evaluate(pairs.get("scale", "1"), "scale") * scope.evaluate(pairs.get("m", "1"), "m")
            total += ((model.value("cj") * w * l + 2 * optional(model, "cjsw", 0.0) * (w + l)) * scale
                      * _temperature_factor(model, "tc1", "tc2", TEMPERATURE_C))
        if total == 0.0:
            raise DeviceError(definition.name, f"has no capacitor element in {definition.origin}")
        return total
    return plate


# SG13G2

def r3_cmc_defaults():
    """The R3-CMC parameter defaults from the kit's Verilog-A source, for those a card leaves out.

    scale and shrink default to the simulator's options of those names, which the SG13G2
    libraries leave unset, so they take the fallback that the macro gives.
    """
    simulator = re.compile(r'`define\s+(\w+)\s+\$simparam\("\w+",\s*([-+0-9.eE]+)\)')
    macros = dict(simulator.findall(read_text(SG13G2_R3_CMC_MACROS)))
    defaults = {}
    for name, value in re.findall(r"`[MI]P[RI]\w\w\(\s*(\w+)\s*,\s*([^,\s]+)\s*,", read_text(SG13G2_R3_CMC)):
        if value.startswith("`"):
            if value[1:] not in macros:
                continue
            value = macros[value[1:]]
        defaults[name.lower()] = _float(value, name, SG13G2_R3_CMC)
    for name in ("tnom", "scale", "shrink", "c1", "c2", "mult"):
        if name not in defaults:
            raise DeviceError(name, f"no default in {SG13G2_R3_CMC}")
    return defaults


def _sg13g2():
    models = Path(SG13G2_MODELS)
    resistors = read_library(models / "cornerRES.lib", "res_typ", models)
    capacitors = read_library(models / "cornerCAP.lib", "cap_typ", models)
    rhigh = subcircuit(resistors, "rhigh")
    defaults = r3_cmc_defaults()

    # One strip is the NR1 element of rhigh (resistors_mod.lib), an R3-CMC body with a contact
    # resistance at each end. Its card gives rsh (rsh_rhigh of cornerRES.lib, res_typ), xw and
    # rc (rzspec/w). R3-CMC scales its body by (1 - df sqrt(dp)) and its depletion term
    # restores that at zero bias, so the value that .op gives is rsh leff/weff.
    def strip(width, length):
        scope = instance_scope(resistors, rhigh, {"w": width * 1e-6, "l": length * 1e-6, "b": 0.0})
        bodies = [line for line in elements(rhigh, scope) if line[0].lower() == "n"]
        if len(bodies) != 1:
            raise DeviceError("rhigh", f"expected one R3-CMC element in {rhigh.origin}")
        words, pairs = positional(bodies[0]), assignments(bodies[0])
        kind, card = model_scope(resistors, rhigh, words[-1].lower(), scope)
        if kind != "r3_cmc":
            raise DeviceError(words[-1], f"is a {kind} model, not r3_cmc")

        def parameter(name, default=None):
            if name in pairs:
                return scope.evaluate(pairs[name], name)
            return optional(card, name, defaults.get(name, 0.0) if default is None else default)

        # geometry and variation terms that the rhigh card leaves at zero
        for name in ("nwxw", "wexw", "fdxwinf", "xl", "xlw", "rcw", "sw_mman", "nsig_rsh", "nsig_w", "nsig_l",
                     "shrink", "trise"):
            if parameter(name) != 0.0:
                raise DeviceError(name, f"rhigh uses an R3-CMC term that is not modelled here ({rhigh.origin})")
        scale = (1 - 0.01 * parameter("shrink")) * parameter("scale") * 1e6
        w_um = scope.evaluate(given(pairs, "w", bodies[0]), "w") * scale
        l_um = scope.evaluate(given(pairs, "l", bodies[0]), "l") * scale
        delta = TEMPERATURE_C + parameter("trise") - parameter("tnom")
        body = (parameter("rsh") * l_um / (w_um + parameter("xw"))
                * (1 + delta * (parameter("tc1") + delta * parameter("tc2"))))
        # each end with contacts (c1, c2 > 0) adds rc over their number
        contacts = [parameter(name) for name in ("c1", "c2")]
        ends = (parameter("rc") * sum(1 / count for count in contacts if count > 0)
                * (1 + delta * (parameter("tc1rc") + delta * parameter("tc2rc"))))
        # m is ngspice's own multiplier of every instance, mult the model's
        return (body + ends) / (parameter("m", 1.0) * parameter("mult"))

    # layout rules
    drc = json_rules(SG13G2_DRC_RULES, "drc_rules")
    pcell = json_rules(SG13G2_PCELL_RULES, "techParams")

    def rule(key):
        return json_number(drc, key, SG13G2_DRC_RULES)

    grid = rule("grid")
    min_width = rule("Rhi_a")
    widths = tuple(on_grid(min_width * step, grid) for step in SG13G2_WIDTH_STEPS)
    figures = {width: _affine_in_length(strip, width, "rhigh") for width in widths}

    # The head is the contact (Cnt_a), its GatPoly enclosure (Cnt_d) and the SalBlock to contact
    # space (Rhi_d), as the kit's rhigh PCell draws it. Strips keep the GatPoly space (Gat_b).
    resistor_rules = ResistorRules(
        device="rhigh", widths=widths, min_width=min_width,
        min_length=max(json_number(pcell, "rhigh_minL", SG13G2_PCELL_RULES), rule("Rhi_f")),
        sheet_ohm={width: sheet for width, (sheet, _) in figures.items()},
        end_ohm={width: end for width, (_, end) in figures.items()},
        spacing_um=rule("Gat_b"), head_um=round(rule("Cnt_a") + rule("Cnt_d") + rule("Rhi_d"), 9),
        grid_um=grid, any_width=True, strip_ohm=strip,
        sources={
            "sheet, end": f"{SG13G2_MODELS}/cornerRES.lib (res_typ) rsh_rhigh and resistors_mod.lib rhigh "
                          "(weff, xw, rzspec)",
            "widths": f"{SG13G2_DRC_RULES} Rhi_a and its doublings",
            "min_length": f"{SG13G2_PCELL_RULES} rhigh_minL (above Rhi_f)",
            "spacing_um": f"{SG13G2_DRC_RULES} Gat_b",
            "head_um": f"{SG13G2_DRC_RULES} Cnt_a + Cnt_d + Rhi_d",
            "grid_um": f"{SG13G2_DRC_RULES} grid",
        })

    # One plate is cap_cmim of capacitors_mod.lib: the cmim_core C model with CJ = cap_carea
    # (cornerCAP.lib, cap_typ) and CJSW, on the sides in um. Its 55 mOhm series R is left out.
    cmim = subcircuit(capacitors, "cap_cmim")
    plate = _plate(capacitors, cmim, lambda w, l: {"w": w * 1e-6, "l": l * 1e-6})
    area, perimeter, fixed = _plate_figures(plate, "cap_cmim")

    # The largest unit is the square of MIM.g's largest area. Bottom plates are Metal5, so the
    # wide-metal spaces M5.e and M5.f apply between units as well as MIM.b between top plates.
    capacitor_rules = CapacitorRules(
        device="cap_cmim", f_per_um2=area, f_per_um=perimeter, f_per_plate=fixed,
        min_side=up_to_grid(max(rule("Mim_a"), math.sqrt(rule("Mim_f"))), grid),
        max_side=round(math.floor(math.sqrt(rule("Mim_g")) / grid + 1e-9) * grid, 9),
        spacing_um=rule("Mn_b"), top_spacing_um=rule("Mim_b"),
        wide_spacing=((rule("Mn_e_w"), rule("Mn_e")), (rule("Mn_f_w"), rule("Mn_f"))),
        enclosure_um=rule("Mim_c"), grid_um=grid,
        sources={
            "plate": f"{SG13G2_MODELS}/cornerCAP.lib (cap_typ) cap_carea and capacitors_mod.lib cmim_core CJSW",
            "min_side": f"{SG13G2_DRC_RULES} Mim_a, Mim_f",
            "max_side": f"{SG13G2_DRC_RULES} Mim_g (square unit)",
            "spacing_um": f"{SG13G2_DRC_RULES} Mn_b, Mn_e, Mn_f (Mim_b for top plates)",
            "enclosure_um": f"{SG13G2_DRC_RULES} Mim_c",
        })
    return resistor_rules, capacitor_rules


# public API

def rules(kit):
    """(ResistorRules, CapacitorRules) of a kit, read once for each PDK_ROOT."""
    if kit not in KITS:
        raise DeviceError("kit", f"unknown kit {kit!r}, expected one of {list(KITS)}")
    return _rules(kit, str(pdk_root()))


@functools.lru_cache(maxsize=None)
def _rules(kit, root):
    return _sky130() if kit == "sky130" else _sg13g2()


def _positive(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DeviceError(key, f"{value!r} is not a positive number")
    return float(value)


def _segments(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DeviceError("segments", f"{value!r} is not a whole number of at least 1")
    return value


def _width(resistor, width):
    width = _positive("width", width)
    if not resistor.any_width:
        match = next((allowed for allowed in resistor.widths if abs(allowed - width) < 1e-6), None)
        if match is None:
            raise DeviceError("width", f"{width:g} um is not a {resistor.device} width {list(resistor.widths)}")
        return match
    if width < resistor.min_width - 1e-9:
        raise DeviceError("width", f"{width:g} um is under the kit's {resistor.min_width:g} um")
    if abs(on_grid(width, resistor.grid_um) - width) > 1e-9:
        raise DeviceError("width", f"{width:g} um is off the {resistor.grid_um:g} um grid")
    return on_grid(width, resistor.grid_um)


def _strip_figures(resistor, width):
    if width in resistor.sheet_ohm:
        return resistor.sheet_ohm[width], resistor.end_ohm[width]
    return _affine_in_length(resistor.strip_ohm, width, resistor.device)


def resistor_ohm(kit, width, length, segments=1):
    """Resistance of `segments` equal strips in series at 27 C, as ngspice .op gives it."""
    resistor = rules(kit)[0]
    width = _width(resistor, width)
    length = _positive("length", length)
    if length < resistor.min_length - 1e-9:
        raise DeviceError("length", f"{length:g} um is under the kit's {resistor.min_length:g} um")
    sheet, end = _strip_figures(resistor, width)
    return _segments(segments) * (sheet * length / width + end)


def draw_resistor(kit, ohms, width, segments):
    """Strips of one width for a resistance, each of a length on the grid and at least the least length."""
    resistor = rules(kit)[0]
    ohms, width, segments = _positive("ohms", ohms), _width(resistor, width), _segments(segments)
    sheet, end = _strip_figures(resistor, width)
    length = on_grid((ohms / segments - end) * width / sheet, resistor.grid_um)
    length = max(length, up_to_grid(resistor.min_length, resistor.grid_um))

    # The box holds the strips and their heads. The implant and any guard ring around a group
    # of resistors are left to the layout, because neighbouring resistors share them.
    width_um = segments * width + (segments - 1) * resistor.spacing_um
    height_um = length + 2 * resistor.head_um
    return Resistor(device=resistor.device, w=width, l=length, segments=segments,
                    ohm=segments * (sheet * length / width + end),
                    area_um2=width_um * height_um, width_um=width_um, height_um=height_um)


def capacitor_f(kit, width, length):
    """Capacitance of one plate of w by l um at 27 C, as ngspice gives it."""
    capacitor = rules(kit)[1]
    width, length = _positive("width", width), _positive("length", length)
    return (capacitor.f_per_um2 * width * length + capacitor.f_per_um * 2 * (width + length)
            + capacitor.f_per_plate)


def _side_for(capacitor, farads):
    """The square plate's side for a capacitance, from f_per_um2 s^2 + 4 f_per_um s + f_per_plate."""
    a, b, c = capacitor.f_per_um2, 4 * capacitor.f_per_um, capacitor.f_per_plate - farads
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def square_side(kit, farads):
    """Side on the layout grid of the square plate nearest `farads`, refused outside the kit's side limits."""
    capacitor = rules(kit)[1]
    side = on_grid(_side_for(capacitor, _positive("farads", farads)), capacitor.grid_um)
    if side < capacitor.min_side - 1e-9 or side > capacitor.max_side + 1e-9:
        raise DeviceError("farads", f"{farads:.4g} F needs a side of {side:g} um, outside the kit's "
                                    f"{capacitor.min_side:g} to {capacitor.max_side:g} um")
    return side


def plate_width(kit, farads, length):
    """Width on the layout grid of the plate of length `length` nearest `farads`, refused outside the side limits."""
    capacitor = rules(kit)[1]
    farads, length = _positive("farads", farads), _positive("length", length)
    width = on_grid((farads - capacitor.f_per_plate - 2 * capacitor.f_per_um * length)
                    / (capacitor.f_per_um2 * length + 2 * capacitor.f_per_um), capacitor.grid_um)
    for name, side in (("length", length), ("width", width)):
        if side < capacitor.min_side - 1e-9 or side > capacitor.max_side + 1e-9:
            raise DeviceError("farads", f"{farads:.4g} F on a plate {length:g} um long needs a {name} of "
                                        f"{side:g} um, outside the kit's {capacitor.min_side:g} to "
                                        f"{capacitor.max_side:g} um")
    return width


def _array(capacitor, side, units_each, count):
    """The least-area core of rows by columns that holds every unit, inside a ring of dummies."""
    units = units_each * count
    pitch = side + 2 * capacitor.enclosure_um + capacitor.plate_spacing(side)

    # every core shape, least area first and then the squarest
    spacing = capacitor.plate_spacing(side)
    best = None
    for columns in range(1, units + 1):
        rows = math.ceil(units / columns) + 2
        width_um, height_um = (columns + 2) * pitch - spacing, rows * pitch - spacing
        candidate = (round(width_um * height_um, 6), abs(rows - columns - 2), rows, columns + 2, width_um, height_um)
        if best is None or candidate[:2] < best[:2]:
            best = candidate
    _, _, rows, columns, width_um, height_um = best
    return CapacitorArray(device=capacitor.device, unit_side=side, units_each=units_each, count=count,
                          dummies=rows * columns - units, rows=rows, columns=columns,
                          farads=units_each * capacitor_plate(capacitor, side),
                          area_um2=width_um * height_um, width_um=width_um, height_um=height_um)


def capacitor_plate(capacitor, side):
    return capacitor.f_per_um2 * side * side + capacitor.f_per_um * 4 * side + capacitor.f_per_plate


def draw_capacitor(kit, farads, unit_side=None, count=1):
    """`count` capacitors of `farads` each from equal square unit plates in one array with a dummy ring.

    Without `unit_side` each capacitor is the fewest plates of at most the kit's largest side,
    with the side on the grid that meets the value. With `unit_side` the unit is that plate and
    each capacitor the nearest whole number of them, so the drawn value moves by up to half a unit.
    Smaller units need fewer dummy area in the ring, so a caller after the least area tries sides.
    """
    capacitor = rules(kit)[1]
    farads = _positive("farads", farads)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise DeviceError("count", f"{count!r} is not a whole number of at least 1")

    # given unit
    if unit_side is not None:
        side = _positive("unit_side", unit_side)
        if side > capacitor.max_side + 1e-9:
            raise DeviceError("unit_side", f"{side:g} um is over the kit's {capacitor.max_side:g} um")
        if side < capacitor.min_side - 1e-9:
            raise DeviceError("unit_side", f"{side:g} um is under the kit's {capacitor.min_side:g} um")
        if abs(on_grid(side, capacitor.grid_um) - side) > 1e-9:
            raise DeviceError("unit_side", f"{side:g} um is off the {capacitor.grid_um:g} um grid")
        return _array(capacitor, side, max(1, round(farads / capacitor_plate(capacitor, side))), count)

    # fewest units
    least = capacitor_plate(capacitor, capacitor.min_side)
    if farads < least * (1 - 1e-6):
        raise DeviceError("farads", f"{farads:.4g} F is under one plate of the least side ({least:.4g} F)")
    units_each = math.ceil(farads / capacitor_plate(capacitor, capacitor.max_side) - 1e-9)
    side = min(on_grid(_side_for(capacitor, farads / units_each), capacitor.grid_um), capacitor.max_side)
    return _array(capacitor, max(side, capacitor.min_side), units_each, count)


@dataclass(frozen=True)
class PolyCapacitance:
    """Capacitance of a poly strip to the substrate, per area and per edge length."""
    f_per_um2: float
    f_per_um: float
    source: str

    def strip(self, resistor):
        """The whole capacitance of a drawn resistor's strips."""
        body = resistor.l * resistor.w
        edge = 2 * (resistor.l + resistor.w)
        return resistor.segments * (body * self.f_per_um2 + edge * self.f_per_um)


@functools.lru_cache(maxsize=None)
def _poly_capacitance(kit, root):
    relative, layer = POLY_EXTRACT[kit]
    lines = read_text(relative).splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() == "extract"), None)
    if start is None:
        raise DeviceError(relative, "has no extract section")

    # The first extraction style's nominal variant "()" counts (the others are its high and
    # low corners), in aF/um2 and aF/um. Magic leaves the resistor bodies out of its
    # extraction, so these serve as the strips' estimate.
    found, styles, nominal = {}, 0, True
    for line in lines[start + 1:]:
        words = line.split("#")[0].split()
        if words[:1] == ["style"]:
            styles += 1
            if styles > 1:
                break
        if line.strip() == "end":
            break
        if words[:1] == ["variants"]:
            listed = "".join(words[1:]).split(",")
            nominal = "()" in listed or "*" in listed
        if nominal and len(words) == 4 and words[0] in ("defaultareacap", "defaultperimeter") and words[1] == layer:
            found.setdefault(words[0], _float(words[3], f"{words[0]} {layer}", relative))
    for key in ("defaultareacap", "defaultperimeter"):
        if key not in found:
            raise DeviceError(relative, f"has no {key} for {layer} in its extract section")
    return PolyCapacitance(found["defaultareacap"] * 1e-18, found["defaultperimeter"] * 1e-18,
                           f"{relative} defaultareacap and defaultperimeter {layer}")


def poly_capacitance(kit):
    """The strips' capacitance to the substrate, from the kit's Magic extraction rules."""
    if kit not in KITS:
        raise DeviceError("kit", f"unknown kit {kit!r}, expected one of {list(KITS)}")
    return _poly_capacitance(kit, str(pdk_root()))
