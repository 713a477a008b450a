"""Hand calculation of the two-stage Miller op-amp and the checks that hold it to ngspice.

The hand calculation takes branch currents from the mirror ratios of the sizing
file and small-signal figures from the design point (gm/ID and gds/ID of each
device at its bias). It gives the loaded DC gain, the unity-gain frequency with
the second pole and the nulling-resistor zero, and the phase margin. The same
module reads the figures a bench prints and finds the edges of the input
common-mode window from a DC sweep.
"""

import math
import re

import numpy as np
from scipy.optimize import brentq

from loopsizer import render

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(\s.*)?$")


class MeasureError(Exception):
    """A bench output or sweep that can't give the figure asked for."""


def currents(sizes, ibias):
    """Branch currents from the mirror ratios, all fed from the bias diode."""
    unit = ibias / (sizes["bias"]["w"] * sizes["bias"]["m"])

    def mirrored(group):
        return unit * sizes[group]["w"] * sizes[group]["m"]

    tail = mirrored("tail")
    sink = mirrored("sink")
    cm_tail = mirrored("cm_tail")
    return {"bias": ibias, "tail": tail, "pair": tail / 2, "sink": sink, "cm_tail": cm_tail,
            "total": ibias + tail + 2 * sink + cm_tail}


def resistor_ohm(entry, kit):
    """res_high_po from its sheet and head resistance, every segment in series."""
    body = kit["res_high_po_ohm_sq"] * (entry["l"] + kit["res_high_po_dl_um"]) / entry["w"]
    head = kit["res_high_po_head_ohm_um"] / entry["w"]
    return entry["segments"] * (body + head)


def capacitor_f(entry, kit):
    side = kit["mim_dw_um"]
    return kit["mim_f_per_um2"] * (entry["w"] + side) * (entry["l"] + side)


DESIGN_KEYS = {
    "gm_id": ("pair", "driver", "cm_pair"),
    "gds_id": ("pair", "load", "driver", "sink"),
    "load": ("rnext_ohm", "vnext_v", "vocm_v", "cint_f", "cwire_f", "c1_f", "cout_f"),
    "cmfb": ("pair_cgg_f",),
    "kit": ("mim_f_per_um2", "mim_dw_um", "res_high_po_ohm_sq", "res_high_po_dl_um",
            "res_high_po_head_ohm_um"),
}


ZERO_ALLOWED = {("load", "cwire_f"), ("load", "cint_f"), ("kit", "res_high_po_dl_um")}


def read_design(path):
    """The design point with every value the hand calculation uses, each a positive number."""
    def error(key, problem):
        return MeasureError(f"{key}: {problem}")

    design = render.read_toml(path, error)
    if "ibias_a" not in design:
        raise MeasureError(f"{path}: ibias_a: missing")
    render.number(f"{path}: ibias_a", design["ibias_a"], float, error)
    for group, keys in DESIGN_KEYS.items():
        table = design.get(group)
        if not isinstance(table, dict):
            raise MeasureError(f"{path}: {group}: missing or not a table")
        for key in keys:
            if key not in table:
                raise MeasureError(f"{path}: {group}.{key}: missing")
            # A load with no separate wiring or integrating capacitance (the summer's) is written
            # as zero, and so is the sheet's length increment where the heads carry the ends.
            if (group, key) in ZERO_ALLOWED and table[key] == 0 and not isinstance(table[key], bool):
                continue
            render.number(f"{path}: {group}.{key}", table[key], float, error)
    return design


def hand(sizing_path, design_path):
    """Loaded gain, unity-gain frequency and phase margin from the design point."""
    _, _, sizes = render.load(sizing_path)
    design = read_design(design_path)
    kit, load = design["kit"], design["load"]
    branch = currents(sizes, design["ibias_a"])

    # small-signal figures per device
    gm1 = design["gm_id"]["pair"] * branch["pair"]
    # the next integrator's input resistor feeds part of the sink current
    driver = branch["sink"] - (load["vnext_v"] - load["vocm_v"]) / load["rnext_ohm"]
    gm5 = design["gm_id"]["driver"] * driver
    gds1 = design["gds_id"]["pair"] * branch["pair"]
    gds3 = design["gds_id"]["load"] * branch["pair"]
    gds5 = design["gds_id"]["driver"] * driver
    gds7 = design["gds_id"]["sink"] * branch["sink"]

    # half circuit: each sense string goes to the common-mode node
    rsense = resistor_ohm(sizes["sense"], kit)
    rzero = resistor_ohm(sizes["zero"], kit)
    cc = capacitor_f(sizes["miller"], kit)
    csense = capacitor_f(sizes["sense_cap"], kit)
    gload = 1 / load["rnext_ohm"] + 1 / rsense
    # each sense capacitor goes to the common-mode node, the difference's ground
    cl = load["cint_f"] + load["cwire_f"] + load["cout_f"] + csense
    c1 = load["c1_f"]

    a1 = gm1 / (gds1 + gds3)
    a2 = gm5 / (gds5 + gds7 + gload)
    gain_db = 20 * math.log10(a1 * a2)

    # poles and the zero of the nulling resistor
    p2 = gm5 / (2 * math.pi * (cl + c1))
    zero = 1 / (2 * math.pi * cc * (rzero - 1 / gm5))
    p3 = 1 / (2 * math.pi * rzero * c1)

    def magnitude(f):
        poles = math.hypot(1, f / p2) * math.hypot(1, f / p3)
        return gm1 / (2 * math.pi * f * cc) * math.hypot(1, f / zero) / poles - 1

    ugf = brentq(magnitude, 1e5, 1e10)

    # common-mode loop: near the crossover the sense node follows the outputs through the two
    # sense capacitors against the CMFB pair's gate, half of gm9 reaches the CMFB diode, and the
    # loads mirror it by their width over the diode's
    divide = 2 * csense / (2 * csense + design["cmfb"]["pair_cgg_f"])
    gm9 = design["gm_id"]["cm_pair"] * branch["cm_tail"] / 2
    mirror = (sizes["load"]["w"] * sizes["load"]["m"]) / (sizes["cm_load"]["w"] * sizes["cm_load"]["m"])
    cm_crossover = divide * gm9 / 2 * mirror / (2 * math.pi * cc)
    pm = 90 - math.degrees(math.atan(ugf / p2)) + math.degrees(math.atan(ugf / zero)) \
        - math.degrees(math.atan(ugf / p3))
    return {"gain_db": gain_db, "ugf_mhz": ugf / 1e6, "pm_deg": pm, "gm1_s": gm1, "gm5_s": gm5,
            "cc_f": cc, "rzero_ohm": rzero, "rsense_ohm": rsense, "p2_mhz": p2 / 1e6,
            "zero_mhz": zero / 1e6, "p3_mhz": p3 / 1e6, "a1_db": 20 * math.log10(a1),
            "a2_db": 20 * math.log10(a2), "cm_crossover_mhz": cm_crossover / 1e6, "sense_divide": divide,
            "currents": branch}


def figures(text, names):
    """The last value printed as `name = number` for each name; all must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value} is not finite")
    return found


def figures_each(text, names, count):
    """Every value printed as `name = number`, in order, for a bench that prints each name `count` times."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{match.group(1)}: {value} is not finite")
            found[match.group(1)].append(value)
    for name, values in found.items():
        if len(values) != count:
            raise MeasureError(f"{name} printed {len(values)} times, expected {count}")
    return [{name: found[name][index] for name in names} for index in range(count)]


def agree(expected, measured, tolerance):
    """True when measured lies within a relative tolerance of expected."""
    if not expected or not math.isfinite(expected) or not math.isfinite(measured):
        raise MeasureError(f"can't compare {measured} with {expected}")
    return abs(measured - expected) <= tolerance * abs(expected)


def crossing(x, margin):
    """First x where a margin that starts negative turns positive, or the reverse."""
    x = np.asarray(x, dtype=float)
    margin = np.asarray(margin, dtype=float)
    if x.shape != margin.shape or x.size < 2 or not np.all(np.isfinite(margin)):
        raise MeasureError("sweep is empty, ragged or not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("sweep does not rise monotonically")
    sign = np.sign(margin)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if changes.size == 0:
        raise MeasureError("the edge lies outside the sweep")
    index = changes[0]
    x0, x1, y0, y1 = x[index], x[index + 1], margin[index], margin[index + 1]
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def vx_window(vx, tail_vds, tail_vdsat, pair_vds, pair_vdsat, margin):
    """Edges of the input common-mode window.

    The lower edge is where the tail keeps `margin` over its saturation voltage,
    the upper edge where the input pair does.
    """
    tail = np.asarray(tail_vds) - np.asarray(tail_vdsat) - margin
    pair = np.asarray(pair_vds) - np.asarray(pair_vdsat) - margin
    if tail[0] >= 0:
        raise MeasureError("the tail is already saturated at the bottom of the sweep")
    if pair[-1] >= 0:
        raise MeasureError("the input pair is still saturated at the top of the sweep")
    low = crossing(vx, tail)
    high = crossing(vx, pair)
    if high <= low:
        raise MeasureError(f"no window: the pair leaves saturation at {high:.3f} V, "
                           f"below the tail's edge at {low:.3f} V")
    return low, high


def overshoot(start, final, peak):
    """Overshoot of a rising step as a fraction of the step."""
    for value in (start, final, peak):
        if not math.isfinite(value):
            raise MeasureError(f"{value} is not finite")
    step = final - start
    if step <= 0:
        raise MeasureError(f"the output did not rise ({start} to {final})")
    if peak < start:
        raise MeasureError(f"peak {peak} lies below the start {start}")
    return max(peak - final, 0.0) / step


def break_cmfb(netlist, cell="opamp"):
    """The subcircuit `cell` with the CMFB pair's gate on a port of its own, as `opamp_broken`,
    the name that opamp_cmloop instantiates."""
    lines = netlist.splitlines()
    headers = [index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} ")]
    ends = [index for index, line in enumerate(lines) if line.strip() == f".ends {cell}"]
    if len(headers) != 1 or len(ends) != 1 or ends[0] < headers[0]:
        raise MeasureError(f"the netlist has no single {cell} subcircuit")
    gates = [index for index in range(headers[0] + 1, ends[0]) if lines[index].startswith("XM9 cmfb sense ")]
    if len(gates) != 1:
        raise MeasureError(f"the {cell} subcircuit has no single XM9 on sense")
    lines[headers[0]] = lines[headers[0]].replace(f".subckt {cell} ", ".subckt opamp_broken ") + " sense sense_loop"
    lines[gates[0]] = lines[gates[0]].replace("XM9 cmfb sense ", "XM9 cmfb sense_loop ")
    lines[ends[0]] = ".ends opamp_broken"
    return "\n".join(lines) + "\n"
