"""HD3 of the first integrator's input resistor R1 on the kits' voltage-dependent resistor models.

We hold R1 to its HD3 limit in two ways: ngspice `.tran` and `fourier` on the drawn resistor
(hd3_dbc), and a closed form fast enough for the passives optimiser (hd3_estimate), which meets and
least_segments use with a stated margin. The closed form takes each segment's resistance as a cubic
in |v| from the model file's own expressions, inverts it to a conductance series and integrates the
harmonics of the current exactly over the sine, splitting the period where the offset vdd/2 - Vx
makes the voltage change sign.

Each discrete SKY130 res_high_po subcircuit (one file a width under libs.ref) is a contact resistor
in series with a body resistor, and both values follow abs(v(r0,r1)), the magnitude of the voltage
across that one subcircuit, so the law acts per segment, is even in the voltage and ignores the body
terminal. The body goes as rbody·(1 + vc1_body·|v| + vc2_body·v² + vc3_body·|v|³) with coefficients
that each width's file sets on its own and that scale neither with length nor with temperature,
while its value takes tc1 and tc2 about 27 °C (the file's tnom = 30 is commented out). The contacts
carry a cubic in |v| less a knee (1.7 V for 0p35 and 0p69, 1.4 V for 1p41, 1.6 V for 2p85, none for
5p73) whose coefficients go as 1/√l for 0p35, 1/l for 0p69 and w/(2l) for the wider three, times
1 + tc1_voltco·(T - 30 °C), which 2p85 and 5p73 apply only below 30 °C. Splitting R1 into N segments
therefore divides the body's HD3 by N, but the shorter segments give the contacts a larger share.

Note that ngspice evaluates pow() of a negative base inside a device expression as the power of its
magnitude, while its .param evaluator keeps the sign. Below the knee the contacts' cubic term thus
enters as |v - knee|³ and adds to the resistance where a simulator that keeps the sign would
subtract it. The closed form follows ngspice, which runs every bench of the project.

SG13G2's rhigh is the R3-CMC compact model (models/resistors_mod.lib, the rhigh subcircuit on lines
107 to 167). It has no voltage coefficient parameter, and its voltage dependence comes from two
effects that the rmod_rhigh card (lines 141 to 143) sets at the ends of their ranges. Depletion
(dfinf = 1e-4, the least the model allows, with dp = 1000 V) stays below -200 dBc here by a hand
estimate and is left out. Velocity saturation (ecrit = 1000 V/um, the most the model allows, with
ecorn and du at their defaults) raises the body's resistance by 1 + β·E² at a field E along the
strip, so the closed form gives HD3 = β·(Rb/R)³·(A/L)²/4, where A/L is the peak field over R1's
whole drawn length and Rb/R the body's share of each segment. That is about -133 dBc for 50 kΩ of
0.5 um rhigh at -3 dBFS (test_sg13g2_estimate_against_simulation), whatever the segments.
"""

import ast
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import brentq

from loopsizer import behavioural, render
from loopsizer.errors import KeyedError

LIMIT_DBC = -80.0
TEMPERATURES_C = (-40.0, 125.0)

# The closed form and ngspice share every model expression, so they differ only by the truncated
# series and the solver's tolerances, under 0.05 dB in the tests. The limit check adds this margin
# to the estimate, so that it can't pass a resistor that the simulation fails.
ESTIMATE_MARGIN_DB = 0.2

NOMINAL_C = 27.0
TONE_HZ = 1e3
PERIODS = 2
STEPS_PER_PERIOD = 500
SERIES_DEGREE = 6
CUBIC_TOLERANCE = 1e-9

SKY130_PARAMETERS = "sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_CORNER = ("cornerRES.lib", "res_typ")
SG13G2_MODULE = "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"
SG13G2_SOURCE = "ihp-sg13g2/libs.tech/verilog-a/r3_cmc/r3_cmc.va"

# nominal process, no mismatch draw
SKY130_NOMINAL = {"sky130_fd_pr__res_high_po__var_mult": 0.0, "mc_mm_switch": 0.0}


class LinearityError(KeyedError):
    """A distortion figure that can't be had: a missing model or tool, a failed run or an unread line."""


# SPICE expressions

def _signed_power(base, exponent):
    return math.copysign(abs(base) ** exponent, base)


def _parameter_power(base, exponent):
    if base < 0 and exponent != int(exponent):
        raise ValueError(f"pow({base}, {exponent})")
    return base ** exponent


# ngspice's .param evaluator and its device expressions disagree on pow() of a negative base
PARAMETER_FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "exp": math.exp,
                       "pow": _parameter_power, "pwr": _signed_power,
                       "agauss": lambda mean, *spread: mean, "gauss": lambda mean, *spread: mean}
DEVICE_FUNCTIONS = {**PARAMETER_FUNCTIONS, "pow": lambda base, exponent: abs(base) ** exponent}

ALLOWED_NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load, ast.Constant,
                 ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd,
                 ast.Compare, ast.Gt, ast.Lt, ast.GtE, ast.LtE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
SEGMENT_VOLTAGE = re.compile(r"v\(\s*r0\s*,\s*r1\s*\)")


@dataclass(frozen=True)
class Expression:
    text: str
    code: object
    functions: dict
    names: frozenset

    def __call__(self, names):
        try:
            return float(eval(self.code, {"__builtins__": {}, **self.functions}, names))
        except (NameError, TypeError, ValueError, ZeroDivisionError, OverflowError) as problem:
            raise LinearityError(self.text, f"can't be evaluated ({problem})") from None


def expression(text, where, functions=PARAMETER_FUNCTIONS):
    source = SEGMENT_VOLTAGE.sub("vseg", text.strip().strip("{}'").lower())
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise LinearityError(where, f"can't read the expression {text!r}") from None
    for node in ast.walk(tree):
        if not isinstance(node, ALLOWED_NODES):
            raise LinearityError(where, f"unexpected {type(node).__name__} in {text!r}")
        if isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name) and node.func.id in functions):
            raise LinearityError(where, f"unknown function in {text!r}")
    names = frozenset(node.id for node in ast.walk(tree) if isinstance(node, ast.Name)) - set(functions)
    return Expression(text, compile(tree, where, "eval"), functions, names)


def logical_lines(path):
    """The lines of a SPICE file with continuations joined and comments dropped."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LinearityError(str(path), "no such file") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise LinearityError(str(path), f"can't be read ({problem})") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LinearityError(str(path), "starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name, path):
    """The lines between `.subckt name` and its `.ends`, the header first."""
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise LinearityError(str(path), f"no subcircuit {name}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LinearityError(str(path), f"subcircuit {name} has no .ends")
    return lines[start:end]


def assignments(text):
    return [(name.lower(), value) for name, value in ASSIGNMENT.findall(text)]


def pdk_path(relative):
    if not os.environ.get("PDK_ROOT"):
        raise LinearityError("PDK_ROOT", "not set")
    path = Path(os.environ["PDK_ROOT"]) / relative
    if not path.is_file():
        raise LinearityError(str(path), "no such file")
    return path


# SKY130 discrete res_high_po

@dataclass(frozen=True)
class Discrete:
    """One width's discrete subcircuit, with its series resistors.

    The parameters that depend on neither l nor temper are evaluated once (fixed), the others
    in the file's order for each length and temperature.
    """
    path: Path
    name: str
    fixed: dict
    parameters: tuple
    resistors: tuple

    def values(self, length, temp_c):
        names = {**self.fixed, "l": length, "temper": temp_c}
        for name, value in self.parameters:
            names[name] = value(names)
        return names

    def ohms(self, length, temp_c, volts):
        """The segment's resistance with each of `volts` across it."""
        names = self.values(length, temp_c)
        delta = temp_c - NOMINAL_C
        result = []
        for volt in volts:
            names["vseg"] = volt
            result.append(sum(value(names) * (1 + tc1 * delta + tc2 * delta ** 2)
                              for value, tc1, tc2 in self.resistors))
        return np.array(result)


def discrete(width):
    """The discrete model of one res_high_po width, read once for each file."""
    widths = render.KITS["sky130"].resistor_widths
    if width not in widths:
        raise LinearityError("width", f"{width} um is not a res_high_po width {sorted(widths)}")
    name = f"sky130_fd_pr__res_high_po_{widths[width]}"
    return _discrete(pdk_path(f"sky130A/libs.ref/sky130_fd_pr/spice/{name}.model.spice"), name)


@lru_cache(maxsize=None)
def _discrete(path, name):
    body = subcircuit(logical_lines(path), name, path)
    header = body[0].split()
    if len(header) < 5:
        raise LinearityError(str(path), f"subcircuit {name} has no three terminals")
    first, last = header[2].lower(), header[3].lower()

    parameters = []
    for line in body[1:]:
        if line.lower().startswith(".param"):
            parameters += [(key, expression(value, str(path))) for key, value in assignments(line[6:])]
    if "l" not in dict(parameters):
        raise LinearityError(str(path), f"subcircuit {name} has no length parameter l")
    fixed, varying = dict(SKY130_NOMINAL), {"l", "temper"}
    for key, value in parameters:
        if key == "l" or value.names & varying:
            varying.add(key)
        else:
            fixed[key] = value(fixed)

    # the resistors must form one chain from the first terminal to the second
    chain = {}
    for line in body[1:]:
        tokens = line.split()
        if tokens[0][0].lower() != "r":
            continue
        settings = dict(assignments(" ".join(tokens[3:])))
        if "r" not in settings:
            raise LinearityError(str(path), f"resistor {tokens[0]} has no r = expression")
        resistor = (expression(settings["r"], str(path), DEVICE_FUNCTIONS),
                    float(settings.get("tc1", 0.0)), float(settings.get("tc2", 0.0)))
        chain[tokens[1].lower()] = (tokens[2].lower(), resistor)
    resistors, node = [], first
    while node != last and node in chain and len(resistors) < len(chain):
        node, resistor = chain[node]
        resistors.append(resistor)
    if node != last or len(resistors) != len(chain):
        raise LinearityError(str(path), f"the resistors of {name} are not one chain from {first} to {last}")
    return Discrete(path, name, fixed, tuple((key, value) for key, value in parameters
                                             if key in varying and key != "l"), tuple(resistors))


def sky130_cubic(width, length, temp_c, peak_volts):
    """Coefficients c0..c3 of the segment's resistance in |v| up to peak_volts.

    The contacts' law has a knee and a clamp, so the cubic is fitted on the span the sine
    reaches and checked there. A span across the knee can't be put in one cubic and fails.
    """
    model = discrete(width)
    volts = peak_volts * (1 - np.cos(np.linspace(0, np.pi, 9))) / 2
    ohms = model.ohms(length, temp_c, volts)
    coefficients = polynomial.polyfit(volts, ohms, 3)
    if np.max(np.abs(polynomial.polyval(volts, coefficients) - ohms)) > CUBIC_TOLERANCE * ohms[0]:
        raise LinearityError("volts", f"{peak_volts:.3g} V across a {model.name} segment crosses a knee")
    return coefficients


def sky130_length(width, segment_ohms):
    model = discrete(width)
    least = render.KITS["sky130"].min_res_l

    def excess(length):
        return model.ohms(length, NOMINAL_C, [0.0])[0] - segment_ohms

    if excess(least) > 0:
        raise LinearityError("ohms", f"{segment_ohms:.4g} ohm a segment is under a {least} um {model.name}")
    high = 2 * least
    while excess(high) < 0:
        high *= 2
    return brentq(excess, least, high, xtol=1e-9)


# SG13G2 rhigh (R3-CMC)

@dataclass(frozen=True)
class Rhigh:
    """What the closed form needs of rhigh at one width: body, contacts and velocity saturation."""
    sheet: float
    width_um: float
    length_offset_um: float
    field_offset_um: float
    contact_ohm: float
    beta: float
    tc: tuple
    contact_tc: tuple
    tnom_c: float

    def parts(self, length, temp_c):
        """Body and both contacts of one segment at temp_c, in ohms."""
        delta = temp_c - self.tnom_c
        body = self.sheet * (length + self.length_offset_um) / self.width_um
        return (body * (1 + delta * (self.tc[0] + delta * self.tc[1])),
                self.contact_ohm * (1 + delta * (self.contact_tc[0] + delta * self.contact_tc[1])))


def source_defaults(path):
    """Default values of the R3-CMC parameters, from the kit's Verilog-A source."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as problem:
        raise LinearityError(str(path), f"can't be read ({problem})") from None
    return {name.lower(): float(value) for name, value in
            re.findall(r"`[MI]P\w\w\w\(\s*(\w+)\s*,\s*([-+0-9.eE]+)\s*,", text)}


def rhigh(width):
    """What the closed form needs of rhigh at one width, read once for each kit folder."""
    corner = pdk_path(f"{SG13G2_MODELS}/{SG13G2_CORNER[0]}")
    return _rhigh(corner, pdk_path(f"{SG13G2_MODELS}/resistors_mod.lib"), pdk_path(SG13G2_SOURCE), width)


@lru_cache(maxsize=None)
def rhigh_source(corner_path, path, source):
    """The corner's parameters, rhigh's lines and the model's defaults."""
    corner = logical_lines(corner_path)
    section = next((index for index, line in enumerate(corner) if line.lower() == f".lib {SG13G2_CORNER[1]}"), None)
    if section is None:
        raise LinearityError(str(corner_path), f"no section {SG13G2_CORNER[1]}")
    names = {}
    for line in corner[section + 1:]:
        if line.lower().startswith(".endl"):
            break
        if line.lower().startswith(".param"):
            names.update({key: float(value) for key, value in assignments(line[6:])})
    return names, tuple(subcircuit(logical_lines(path), "rhigh", path)), source_defaults(source)


@lru_cache(maxsize=None)
def _rhigh(corner_path, path, source, width):
    names, body, defaults = rhigh_source(corner_path, path, source)
    where = str(path)

    # the subcircuit's parameters at this width (in metres, as the netlist gives them)
    geometry = {**names, "w": width * 1e-6, "l": 1e-6, "b": 0.0, "postsim": 0.0}
    for line in body:
        if line.lower().startswith(".param"):
            for key, value in assignments(line[6:]):
                if key not in ("w", "l", "b", "postsim"):
                    geometry[key] = expression(value, where)(geometry)
    device = next((line for line in body if line.lower().startswith("nr")), None)
    card = next((line for line in body if line.lower().startswith(".model rmod_rhigh")), None)
    if device is None or card is None:
        raise LinearityError(where, "rhigh has no r3_cmc device or no rmod_rhigh model")
    instance = dict(assignments(device))
    model = {**defaults, **{key: value for key, value in assignments(card)}}

    def value(key, settings):
        if key not in settings:
            raise LinearityError(where, f"rhigh gives no {key}")
        entry = settings[key]
        return entry if isinstance(entry, float) else expression(entry, where)(geometry)

    drawn_width, drawn_length = value("w", instance) * 1e6, value("l", instance) * 1e6
    ends = [value(key, instance) for key in ("c1", "c2")]
    contact = value("rc", model) + value("rcw", model) / drawn_width
    length_offset = drawn_length - geometry["l"] * 1e6 + 0.5 * sum(end > 0 for end in ends) * (
        value("xl", model) + value("xlw", model) / drawn_width)

    # small-field expansion of the velocity-saturation factor: 1 + rmu = 1 + beta E^2, E in V/um
    ecrit, ecorn, du = (value(key, model) for key in ("ecrit", "ecorn", "du"))
    beta = 0.0
    if ecrit > 0:
        corner_field = math.sqrt(ecorn ** 2 + 4 * du ** 2 * ecrit ** 2) - 2 * du * ecrit
        factor = du * corner_field / ecrit
        beta = factor / (4 * ecrit ** 2 * (corner_field ** 2 / (4 * ecrit ** 2) + factor) ** 1.5)
    return Rhigh(sheet=value("rsh", model), width_um=drawn_width + value("xw", model),
                 length_offset_um=length_offset, field_offset_um=length_offset + value("dxlsat", model),
                 contact_ohm=sum(contact / end for end in ends if end > 0),
                 beta=beta, tc=(value("tc1", model), value("tc2", model)),
                 contact_tc=(value("tc1rc", model), value("tc2rc", model)), tnom_c=value("tnom", model))


def sg13g2_cubic(width, length, temp_c):
    model = rhigh(width)
    body, contacts = model.parts(length, temp_c)
    total = body + contacts
    field_length = length + model.field_offset_um
    return np.array([total, 0.0, body * model.beta * (body / total) ** 2 / field_length ** 2, 0.0])


def sg13g2_length(width, segment_ohms):
    model = rhigh(width)
    least = render.KITS["sg13g2"].min_res_l
    shortest = sum(model.parts(least, NOMINAL_C))
    if segment_ohms < shortest:
        raise LinearityError("ohms", f"{segment_ohms:.4g} ohm a segment is under a {least} um rhigh")
    per_um = sum(model.parts(least + 1, NOMINAL_C)) - shortest
    return least + (segment_ohms - shortest) / per_um


# kits

def check_kit(kit, width):
    if kit not in ("sky130", "sg13g2"):
        raise LinearityError("kit", f"unknown kit {kit!r}, expected sky130 or sg13g2")
    least = render.KITS[kit].min_res_w
    if kit == "sky130":
        discrete(width)
    elif not width >= least:
        raise LinearityError("width", f"{width} um is under the kit's {least} um")
    else:
        rhigh(width)


def segment_length(kit, width, segments, ohms):
    """Length in um of each of `segments` equal segments that draw `ohms` at 0 V and 27 °C."""
    check_kit(kit, width)
    if segments < 1 or segments != int(segments):
        raise LinearityError("segments", f"{segments!r} is not a whole number of segments")
    if not ohms > 0:
        raise LinearityError("ohms", f"{ohms!r} is not a positive resistance")
    return _length(os.environ["PDK_ROOT"], kit, width, round(ohms / segments, 9))


@lru_cache(maxsize=4096)
def _length(root, kit, width, segment_ohms):
    return sky130_length(width, segment_ohms) if kit == "sky130" else sg13g2_length(width, segment_ohms)


def swing(vdd, dbfs, vx_fraction):
    """Offset and peak of the voltage across each half's R1: vdd/2 - Vx and the input's peak."""
    if not vdd > 0:
        raise LinearityError("vdd", f"{vdd!r} is not a positive supply")
    return vdd / 2 - vx_fraction * vdd, 0.5 * 10 ** (dbfs / 20) * vdd


# closed form

@lru_cache(maxsize=None)
def _sine_table(degree, harmonic):
    """Exponential-series coefficients of sin^m θ · sin nθ for m = 0..degree, one row each.

    Column k stands for e^(ijθ) with j = k - degree - harmonic.
    """
    span = degree + harmonic
    table = np.zeros((degree + 1, 2 * span + 1), complex)
    power = np.array([1.0 + 0j])
    sine = np.array([0.5j, 0, -0.5j])
    factor = np.zeros(2 * harmonic + 1, complex)
    factor[0], factor[-1] = 0.5j, -0.5j
    for order in range(degree + 1):
        row = np.convolve(power, factor)
        pad = span - (len(row) - 1) // 2
        table[order, pad:pad + len(row)] = row
        power = np.convolve(power, sine)
    return table, np.arange(-span, span + 1)


def _harmonic_integral(coefficients, harmonic, start, stop):
    """∫ P(sin θ)·sin(nθ) dθ from start to stop, exactly, for P with the given coefficients."""
    table, orders = _sine_table(SERIES_DEGREE + 1, harmonic)
    weights = np.empty(len(orders), complex)
    nonzero = orders != 0
    weights[nonzero] = (np.exp(1j * orders[nonzero] * stop) - np.exp(1j * orders[nonzero] * start)) \
        / (1j * orders[nonzero])
    weights[~nonzero] = stop - start
    padded = np.zeros(table.shape[0])
    padded[:len(coefficients)] = coefficients
    return float((padded @ table @ weights).real)


def harmonics(cubic, segments, offset, peak, orders=(1, 3)):
    """Sine amplitudes of one half's current at the given orders, from the segment's cubic in |v|."""
    # 1/R(u) as a power series in u, from R = c0 (1 + r(u))
    ratio = np.concatenate([[0.0], np.asarray(cubic[1:]) / cubic[0]])
    conductance = np.zeros(SERIES_DEGREE + 1)
    term = np.array([1.0])
    for _ in range(SERIES_DEGREE + 1):
        conductance[:len(term)] += term
        term = -np.convolve(term, ratio)[:SERIES_DEGREE + 1]
    conductance /= cubic[0]

    # i = v G(|v|): the even powers of |v| give a polynomial in sin θ, the odd ones that times sign(v)
    across = np.array([offset, peak]) / segments
    smooth, signed = np.zeros(SERIES_DEGREE + 2), np.zeros(SERIES_DEGREE + 2)
    power = across
    for order, value in enumerate(conductance):
        target = signed if order % 2 else smooth
        target[:len(power)] += value * power
        power = np.convolve(power, across)

    result = []
    for order in orders:
        whole = _harmonic_integral(smooth, order, 0.0, 2 * np.pi)
        if abs(offset) >= peak:
            whole += math.copysign(1.0, offset) * _harmonic_integral(signed, order, 0.0, 2 * np.pi)
        else:
            crossing = math.asin(-offset / peak)
            whole += 2 * _harmonic_integral(signed, order, crossing, np.pi - crossing) \
                - _harmonic_integral(signed, order, 0.0, 2 * np.pi)
        result.append(whole / np.pi)
    return result


def hd3_estimate(kit, width, segments, temp_c, vdd, dbfs=-3.0, vx_fraction=0.6, ohms=None):
    """HD3 of the differential current through R1 in dBc, from the closed form.

    R1 is `ohms` a half at 0 V and 27 °C (the behavioural model's R1 when None), drawn as
    `segments` equal segments of `width` um.
    """
    ohms = behavioural.Passives().r1 if ohms is None else ohms
    length = segment_length(kit, width, segments, ohms)
    offset, peak = swing(vdd, dbfs, vx_fraction)
    if kit == "sky130":
        cubic = sky130_cubic(width, length, temp_c, (abs(offset) + peak) / segments)
    else:
        cubic = sg13g2_cubic(width, length, temp_c)
    first, third = harmonics(cubic, segments, offset, peak)
    return 20 * math.log10(abs(third) / abs(first)) if third else -math.inf


def worst(kit, width, segments, vdd, temperatures=TEMPERATURES_C, **options):
    """(temperature, HD3) at the temperature where the estimate is highest."""
    if not temperatures:
        raise LinearityError("temperatures", "none given")
    figures = [(temp_c, hd3_estimate(kit, width, segments, temp_c, vdd, **options)) for temp_c in temperatures]
    return max(figures, key=lambda figure: figure[1])


def meets(kit, width, segments, vdd, temperatures=TEMPERATURES_C, **options):
    """True when the estimate with its margin is at most LIMIT_DBC at every temperature."""
    return worst(kit, width, segments, vdd, temperatures, **options)[1] + ESTIMATE_MARGIN_DB <= LIMIT_DBC


def most_segments(kit, width, ohms):
    """The most equal segments that still draw `ohms` at the kit's least length."""
    check_kit(kit, width)
    least = render.KITS[kit].min_res_l
    if kit == "sky130":
        shortest = discrete(width).ohms(least, NOMINAL_C, [0.0])[0]
    else:
        shortest = sum(rhigh(width).parts(least, NOMINAL_C))
    return int(ohms // shortest)


def least_segments(kit, width, vdd, temperatures=TEMPERATURES_C, **options):
    """The fewest segments that meet the limit at every temperature, or None if no count does.

    More segments don't always help: the contacts' share grows as the segments shorten, so
    every count up to the most the kit can draw is tried in turn.
    """
    ohms = options.get("ohms")
    ohms = behavioural.Passives().r1 if ohms is None else ohms
    for segments in range(1, most_segments(kit, width, ohms) + 1):
        if meets(kit, width, segments, vdd, temperatures, **options):
            return segments
    return None


# simulation

FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def fourier_magnitudes(output, vector="idiff"):
    """{harmonic: magnitude} from ngspice's Fourier table for one vector."""
    lines = output.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if line.strip().lower() == f"fourier analysis for {vector}:"), None)
    if start is None:
        raise LinearityError("fourier", f"no Fourier table for {vector}")
    magnitudes = {}
    for line in lines[start + 1:]:
        if line.strip().lower().startswith("fourier analysis for"):
            break
        match = FOURIER_ROW.match(line)
        if not match:
            continue
        try:
            magnitudes[int(match.group(1))] = float(match.group(3))
        except ValueError:
            raise LinearityError("fourier", f"can't read the row {line.strip()!r}") from None
    for harmonic in (1, 3):
        if harmonic not in magnitudes:
            raise LinearityError("fourier", f"no harmonic {harmonic} for {vector}")
    if not (math.isfinite(magnitudes[1]) and magnitudes[1] > 0 and math.isfinite(magnitudes[3])):
        raise LinearityError("fourier", f"harmonics 1 and 3 of {vector} are {magnitudes[1]} and {magnitudes[3]}")
    return magnitudes


def deck(kit, width, length, segments, temp_c, vdd, dbfs, vx_fraction):
    """The testbench text: both halves of R1 from the input to an ideal virtual ground."""
    offset, peak = swing(vdd, dbfs, vx_fraction)
    size = {"w": width, "l": length, "segments": segments}
    if kit == "sky130":
        model = discrete(width)
        capacitances = [f"{key}={value}" for key, value in
                        assignments(" ".join(line[6:] for line in logical_lines(pdk_path(SKY130_PARAMETERS))
                                             if line.lower().startswith(".param")))
                        if key.startswith("crpf")]
        header = [f".param {' '.join(f'{key}={value:g}' for key, value in SKY130_NOMINAL.items())}",
                  f".param {' '.join(capacitances)}", f".include {model.path}"]
        draw, preload = render.resistor, ""
    else:
        header = [f".lib {pdk_path(f'{SG13G2_MODELS}/{SG13G2_CORNER[0]}')} {SG13G2_CORNER[1]}"]
        draw, preload = render.sg13g2_resistor, f"pre_osdi {pdk_path(SG13G2_MODULE)}\n"

    period = 1 / TONE_HZ
    step = period / STEPS_PER_PERIOD
    vx = vx_fraction * vdd
    return "\n".join([
        "* R1 linearity testbench",
        *header,
        f".temp {temp_c:g}",
        "vss vss 0 0",
        f"vinp inp 0 dc {vdd / 2:.9g} sin({vdd / 2:.9g} {peak:.9g} {TONE_HZ:g})",
        f"vinn inn 0 dc {vdd / 2:.9g} sin({vdd / 2:.9g} {-peak:.9g} {TONE_HZ:g})",
        draw("XR1P", "inp", "xp", size),
        draw("XR1N", "inn", "xn", size),
        f"vxp xp 0 dc {vx:.9g}",
        f"vxn xn 0 dc {vx:.9g}",
        # tight tolerances, so the Newton error stays well under a -100 dBc harmonic
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        f".tran {step:.6g} {PERIODS * period:.6g} 0 {step:.6g}",
        ".control",
        preload + "set num_threads=1",
        "run",
        "let idiff = i(vxp) - i(vxn)",
        f"set fourgridsize={STEPS_PER_PERIOD}",
        f"fourier {TONE_HZ:g} idiff",
        ".endc",
        ".end",
        "",
    ])


def hd3_dbc(kit, width, length, segments, temp_c, vdd, dbfs=-3.0, vx_fraction=0.6):
    """HD3 of the differential current through the drawn R1 in dBc, from ngspice .tran and fourier.

    `length` is each segment's in um, as the netlist writes it.
    """
    check_kit(kit, width)
    if segments < 1 or segments != int(segments):
        raise LinearityError("segments", f"{segments!r} is not a whole number of segments")
    if not length >= render.KITS[kit].min_res_l:
        raise LinearityError("length", f"{length!r} um is under the kit's {render.KITS[kit].min_res_l} um")
    text = deck(kit, width, length, int(segments), temp_c, vdd, dbfs, vx_fraction)
    if shutil.which("ngspice") is None:
        raise LinearityError("ngspice", "not on PATH")

    with tempfile.TemporaryDirectory(prefix="linearity-") as folder:
        path = Path(folder) / "r1.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in output or "Fatal" in output:
        raise LinearityError("ngspice", f"failed on R1 ({kit}, {width} um):\n{output[-3000:]}")
    magnitudes = fourier_magnitudes(output)
    return 20 * math.log10(magnitudes[3] / magnitudes[1]) if magnitudes[3] else -math.inf
