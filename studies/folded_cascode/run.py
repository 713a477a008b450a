#!/usr/bin/env python3
"""Folded cascode against the two-stage Miller op-amp, both driving the first integrator's load.

We size a fully differential folded cascode from the SKY130 gm/ID tables at tt, at the supply
current of the sized first integrator's op-amp (search.current_ua of its design file), and run
both op-amps in the first op-amp's part of benches/opamp_ac.sp, with the passives include of the
bench, with and without the resistive load (the second integrator's and the summer's input
resistors). Each deck also measures the output resistance and the small-signal values of every
transistor, which we compare with closed-form numbers from the tables. Writes results.txt
beside this file.
"""

import math
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "src"))

from loopsizer import gmid, sizer, spice  # noqa: E402

CORNER = "tt"
VDD = 1.8
VCM = VDD / 2
IBIAS = 5e-6
FINGER = 5.0
SENSE = 1e9
CMFB_GAIN = 10
WORKERS = 2

BENCH = ROOT / "benches/opamp_ac.sp"
NEXT_MARKER = "* second integrator's op-amp"

# the first op-amp's resistive load in the bench, each name a side
LOAD_LINES = ("r2p", "r2n", "ra1p", "ra1n")
DESIGN = ROOT / "sizing/sky130/opamp_design.toml"
SIZES = ROOT / "sizing/sky130/opamp.toml"


class StudyError(Exception):
    """An input of the study is missing or not in the expected form."""


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None


def budget():
    search = read_toml(DESIGN).get("search", {})
    if "current_ua" not in search:
        raise StudyError(f"{DESIGN}: no search.current_ua")
    return float(search["current_ua"]) * 1e-6


def include_parameters(text, source):
    """{name: value} of the .param lines of a passives include; a doubled or unparsed value fails."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for item in line.split()[1:]:
            name, equals, value = item.partition("=")
            if not equals:
                raise StudyError(f"{source}: {item!r} is not name=value")
            if name in values:
                raise StudyError(f"{source}: {name} is set twice")
            try:
                values[name] = float(value)
            except ValueError:
                raise StudyError(f"{source}: {name}={value} is not a number") from None
    return values


def load_resistance(parameters, source):
    """The first op-amp's resistive load a side: the second integrator's and the summer's input resistors."""
    missing = [name for name in ("r2", "ra1") if name not in parameters]
    if missing:
        raise StudyError(f"{source}: no {' or '.join(missing)}")
    return parallel(parameters["r2"], parameters["ra1"])


def sense_resistance():
    entry = read_toml(SIZES).get("sense")
    if entry is None:
        raise StudyError(f"{SIZES}: no [sense] entry")
    return sizer.resistor_ohm(entry, sizer.KITS["sky130"])


# one device of the folded cascode, planned at its own VDS and VSB
class Plan:
    def __init__(self, name, polarity, length, current, vds, vsb, target=None, fingers=None):
        self.name, self.polarity, self.length = name, polarity, length
        self.current, self.vds, self.vsb = current, vds, vsb
        self.target, self.fingers = target, fingers


def curve(table, quantity, length, vds, vsb):
    vgs = table.axes["VGS"]
    return vgs, np.atleast_1d(table.look_up(quantity, L=length, VGS=vgs, VDS=vds, VSB=vsb))


def operating_point(table, length, density, vds, vsb):
    """VGS, gm/ID and gds/ID of a 5 um finger at a current density in A/um."""
    vds = min(max(vds, 0.05), VDD)
    vsb = min(max(vsb, 0.0), 0.4)
    vgs, current = curve(table, "ID", length, vds, vsb)

    # pygmid's ratio-against-ratio lookup fails where the PMOS current is flat near VGS = 0,
    # so we invert ID(VGS) ourselves on the part where it rises
    rising = (current > 1e-12) & (np.diff(current, prepend=0) > 0)
    gate = float(np.interp(np.log(density), np.log(current[rising]), vgs[rising]))
    gm = float(table.look_up("GM", L=length, VGS=gate, VDS=vds, VSB=vsb))
    gds = float(table.look_up("GDS", L=length, VGS=gate, VDS=vds, VSB=vsb))
    return gate, gm / density, gds / density


def size(tables, total):
    # Tail and sinks mirror the 5 uA diode at one finger each, so the current left after the
    # diode is rounded down to whole fingers. Each sink takes a quarter of them, rounded down,
    # and the tail the rest.
    units = math.floor((total - IBIAS) / IBIAS + 1e-6)
    if units < 3:
        raise StudyError(f"{total * 1e6:g} uA leaves fewer than three {IBIAS * 1e6:g} uA mirror "
                         "fingers after the bias diode")
    sink_fingers = units // 4
    tail_fingers = units - 2 * sink_fingers
    tail_current = tail_fingers * IBIAS
    sink_current = sink_fingers * IBIAS
    source_current = tail_current / 2 + sink_current

    # headroom at the planned node voltages
    source_vds, pcascode_vds, sink_vds = 0.35, 0.55, 0.3
    fold = VDD - source_vds
    tail_node = 0.55
    plans = [
        Plan("diode", "nmos", 1.57, IBIAS, 0.75, 0.0, fingers=1),
        Plan("tail", "nmos", 1.57, tail_current, tail_node, 0.0, fingers=tail_fingers),
        Plan("sink", "nmos", 1.57, sink_current, sink_vds, 0.0, fingers=sink_fingers),
        Plan("pair", "nmos", 0.61, tail_current / 2, fold - tail_node, tail_node, target=20),
        Plan("source", "pmos", 1.57, source_current, source_vds, 0.0, target=10),
        Plan("pcascode", "pmos", 0.61, sink_current, pcascode_vds, source_vds, target=14),
        Plan("ncascode", "nmos", 0.61, sink_current, VCM - sink_vds, sink_vds, target=18),
    ]

    # fingers from the chosen gm/ID, then the operating point at the rounded count
    for plan in plans:
        table = tables[plan.polarity]
        if plan.fingers is None:
            density = table.look_up("ID_W", GM_ID=plan.target, L=plan.length, VDS=plan.vds,
                                    VSB=min(plan.vsb, 0.4))
            plan.fingers = max(1, round(plan.current / (density * FINGER)))
        plan.density = plan.current / (plan.fingers * FINGER)
        plan.vgs, plan.gm_id, plan.gds_id = operating_point(table, plan.length, plan.density,
                                                            plan.vds, plan.vsb)
        plan.gm, plan.gds = plan.gm_id * plan.current, plan.gds_id * plan.current
    devices = {plan.name: plan for plan in plans}

    # cascode gates and the CMFB's nominal output
    bias = {
        "vbn": sink_vds + devices["ncascode"].vgs,
        "vbp": VDD - source_vds - devices["pcascode"].vgs,
        "vcmfb": VDD - devices["source"].vgs,
    }
    return devices, bias


def hand_folded(devices, rload):
    pair, source, sink = devices["pair"], devices["source"], devices["sink"]
    pcascode, ncascode = devices["pcascode"], devices["ncascode"]
    upper = 1 / pcascode.gds + (1 + pcascode.gm / pcascode.gds) / (source.gds + pair.gds)
    lower = 1 / ncascode.gds + (1 + ncascode.gm / ncascode.gds) / sink.gds
    rout = parallel(upper, lower, SENSE)
    return {
        "gm1_us": pair.gm * 1e6,
        "pcascode_gain": pcascode.gm / pcascode.gds,
        "ncascode_gain": ncascode.gm / ncascode.gds,
        "rup_mohm": upper / 1e6,
        "rdown_mohm": lower / 1e6,
        "rout_kohm": rout / 1e3,
        "gain_db": db(pair.gm * rout),
        "loaded_rout_kohm": parallel(rout, rload) / 1e3,
        "loaded_gain_db": db(pair.gm * parallel(rout, rload)),
    }


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)


def db(gain):
    return 20 * np.log10(gain)


# transistor lines of a netlist, as {name: (polarity, W, L, m)}
DEVICE = re.compile(r"^(XM\w+) \S+ \S+ \S+ \S+ sky130_fd_pr__([np])fet_01v8 W=(\S+) L=(\S+) m=(\d+)", re.M)


def transistors(netlist):
    return {name.lower(): (f"{kind}mos", float(width), float(length), int(fingers))
            for name, kind, width, length, fingers in DEVICE.findall(netlist)}


def probes(devices):
    lines = []
    for name, (polarity, _, _, _) in devices.items():
        model = f"@m.xdut.{name}.msky130_fd_pr__{polarity[0]}fet_01v8"
        for quantity in ("id", "gm", "gds", "vds", "vbs"):
            lines.append(f"let {name}_{quantity} = {model}[{quantity}]")
        lines.append("print " + " ".join(f"{name}_{quantity}" for quantity in ("id", "gm", "gds", "vds", "vbs")))
    return "\n".join(lines)


CONTROL = """.control
set num_threads=1
op
let vx_v = v(inp)
let vocm_v = (v(outp) + v(outn))/2
let opamp_idd_ua = (i(vsupply) + @iib[dc])*1e6
print vx_v vocm_v opamp_idd_ua
{probes}
ac dec 50 1 1g
let gain = v(outp) - v(outn)
meas ac gain_db find vdb(gain) at=10
meas ac ugf when vdb(gain)=0
let phase = 180/pi*cph(gain)
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
let pins = gain/(v(inp) - v(inn))
meas ac ugf_pins when vdb(pins)=0
let phase_pins = 180/pi*cph(pins)
meas ac phase_ugf_pins find phase_pins at=ugf_pins
let pm_pins_deg = 180 + phase_ugf_pins
print ugf_mhz pm_deg pm_pins_deg
alter @vacp[acmag]=0
alter @vacn[acmag]=0
alter @iout[acmag]=1
ac dec 10 10 10meg
let zout = mag(v(outp) - v(outn))/2
meas ac zout_low find zout at=10
meas ac zout_high find zout at=10meg
let rout_kohm = zout_low/1e3
let cout_ff = 1e15/(2*pi*1e7*zout_high)
print rout_kohm cout_ff
.endc
.end
"""


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.M)


def first_part(bench=BENCH):
    """The bench ahead of the second integrator's section, which holds the first op-amp alone,
    with its includes named from the bench's folder as signoff reads them; and the included text."""
    bench = Path(bench)
    if not bench.is_file():
        raise StudyError(f"{bench}: no such bench")
    _, _, body = bench.read_text().partition("\n")
    marker = re.search(r"^" + re.escape(NEXT_MARKER), body, flags=re.M)
    if marker is None:
        raise StudyError(f"{bench}: no line starting {NEXT_MARKER!r}, so the first op-amp's part can't be "
                         "told from the rest")
    part = body[:marker.start()]
    if re.search(r"^\.control", part, flags=re.M):
        raise StudyError(f"{bench}: .control comes before {NEXT_MARKER!r}")
    if len(re.findall(r"^xdut .* 0 opamp$", part, flags=re.M)) != 1:
        raise StudyError(f"{bench}: no single 'xdut ... 0 opamp' line ahead of the second integrator")
    for name in LOAD_LINES:
        if len(re.findall(rf"^{name} ", part, flags=re.M)) != 1:
            raise StudyError(f"{bench}: expected one load resistor {name} ahead of the second integrator")

    included = []

    def absolute(match):
        target = Path(match.group(1))
        if not target.is_absolute():
            target = (bench.parent / target).resolve()
        if not target.is_file():
            raise StudyError(f"{bench}: included {match.group(1)} is not a file")
        included.append(target.read_text())
        return f".include {target}"

    part = INCLUDE.sub(absolute, part)
    if not included:
        raise StudyError(f"{bench}: no .include ahead of the second integrator, so no passives")
    return part, "\n".join(included)


def deck(bench, subcircuit, devices, loaded):
    body = bench
    if not loaded:
        body = re.sub(rf"^({'|'.join(LOAD_LINES)}) .*\n", "", body, flags=re.M)
    body = re.sub(r"^(xdut .* 0) opamp$", rf"\1 {subcircuit}", body, flags=re.M)

    # differential test current for the output resistance, off during the gain run
    body += "iout outn outp dc 0 ac 0\n\n"
    return f"* folded_cascode: opamp_ac bench on {subcircuit}\n{body}{CONTROL.format(probes=probes(devices))}"


def simulate(bench, case):
    label, subcircuit, netlist, loaded = case
    devices = transistors(netlist)
    with tempfile.TemporaryDirectory(prefix="folded-cascode-") as folder:
        path = Path(folder)
        (path / "opamp.spice").write_text(netlist)
        (path / "deck.sp").write_text(deck(bench, subcircuit, devices, loaded))
        output, _ = spice.run(path / "deck.sp", CORNER, [path / "opamp.spice"])
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", output, flags=re.M)}
    for name in ("gain_db", "ugf_mhz", "pm_deg", "pm_pins_deg", "rout_kohm", "cout_ff",
                 "vx_v", "vocm_v", "opamp_idd_ua"):
        if name not in values:
            raise spice.SimulationError(f"{label}: no {name} in the ngspice output\n{output[-3000:]}")
    return values


# tables at the simulated bias, for any transistor of either op-amp
def table_values(tables, devices, values):
    rows = {}
    for name, (polarity, width, length, fingers) in devices.items():
        current = abs(values[f"{name}_id"])
        vds, vsb = abs(values[f"{name}_vds"]), abs(values[f"{name}_vbs"])
        _, gm_id, gds_id = operating_point(tables[polarity], length, current / (width * fingers), vds, vsb)
        rows[name] = (gm_id * current, gds_id * current)
    return rows


def hand_two_stage(table, loaded, sense, rload):
    gm1, gds1 = table["xm1"]
    _, gds3 = table["xm3"]
    gm5, gds5 = table["xm5"]
    _, gds7 = table["xm7"]

    first = gm1 / (gds1 + gds3)
    rout = parallel(1 / gds5, 1 / gds7, sense, *([rload] if loaded else []))
    return {"gm1_us": gm1 * 1e6, "gm5_us": gm5 * 1e6, "first_db": db(first),
            "second_db": db(gm5 * rout), "gain_db": db(first * gm5 * rout), "rout_kohm": rout / 1e3}


def widths(values):
    names = [f"{value:g}" for value in values]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    start = time.monotonic()
    try:
        total = budget()
        sense = sense_resistance()
        bench, included = first_part()
        rload = load_resistance(include_parameters(included, BENCH), BENCH)
        tables = {polarity: gmid.open_table("sky130", polarity, CORNER, folder=ROOT / "build/gmid")
                  for polarity in ("nmos", "pmos")}
        devices, bias = size(tables, total)
    except (StudyError, gmid.TableError) as error:
        print(f"folded_cascode: {error}", file=sys.stderr)
        return 1
    hand = hand_folded(devices, rload)

    template = jinja2.Template((HERE / "folded_cascode.spice.j2").read_text(), keep_trailing_newline=True)
    folded = template.render(**devices, **bias, sense=f"{SENSE:g}", cmfb_gain=CMFB_GAIN)
    miller = (ROOT / "netlist/sky130/opamp.spice").read_text()

    cases = [("two-stage Miller", "opamp", miller, True), ("two-stage Miller", "opamp", miller, False),
             ("folded cascode", "opamp_fc", folded, True), ("folded cascode", "opamp_fc", folded, False)]
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(lambda case: simulate(bench, case), cases))
    except spice.SimulationError as error:
        print(f"folded_cascode: {error}", file=sys.stderr)
        return 1

    lines = report(devices, bias, hand, tables, cases, results, total, sense, rload)
    lines.append(f"Run time: {time.monotonic() - start:.0f} s of wall time, {len(cases)} ngspice runs, "
                 f"at most {WORKERS} at a time with one thread each.")
    (HERE / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def report(devices, bias, hand, tables, cases, results, total, sense, rload):
    resistive = f"{rload / 1e3:.1f} kOhm + C1 path"
    used = IBIAS + 2 * devices["source"].current
    lines = ["# generated by studies/folded_cascode/run.py",
             f"Revision: {revision()}",
             f"Corner: {CORNER}, vdd = {VDD} V, ibias = {IBIAS * 1e6:g} uA, gm/ID tables from build/gmid.",
             f"Budget: {total * 1e6:g} uA, search.current_ua of sizing/sky130/opamp_design.toml; the folded "
             f"cascode takes {used * 1e6:g} uA of it in whole {IBIAS * 1e6:g} uA fingers.",
             "Bench: benches/opamp_ac.sp up to its second integrator's section, with the first op-amp alone,",
             "and its passives from netlist/sky130/passives.spice.",
             f"Load a side: r2 || ra1 = {rload / 1e3:.1f} kOhm to Vx, C1 into the virtual ground's replica, "
             "wiring.",
             ""]

    # sizes
    lines += ["Folded cascode sizes (every finger 5 um wide)", "",
              f"{'device':10s} {'type':5s} {'L um':>5s} {'m':>3s} {'ID uA':>6s} {'VDS V':>6s} {'VSB V':>6s} "
              f"{'uA/um':>6s} {'gm/ID':>6s} {'gds/ID':>7s} {'VGS V':>6s} {'gm uS':>7s} {'gds uS':>7s}"]
    for plan in devices.values():
        lines.append(f"{plan.name:10s} {plan.polarity:5s} {plan.length:5.2f} {plan.fingers:3d} "
                     f"{plan.current * 1e6:6.1f} {plan.vds:6.2f} {min(plan.vsb, 0.4):6.2f} "
                     f"{plan.density * 1e6:6.3f} {plan.gm_id:6.2f} {plan.gds_id:7.4f} {plan.vgs:6.3f} "
                     f"{plan.gm * 1e6:7.1f} {plan.gds * 1e6:7.3f}")
    lines += ["",
              "Devices: diode XMB, tail XM0, pair XM1/XM2, sources XM3/XM4, PMOS cascodes XM5/XM6,",
              "NMOS cascodes XM7/XM8, sinks XM9/XM10. Pair, sources and cascodes take the finger count",
              "that puts them nearest the target gm/ID (20, 10, 14 and 18). Diode, tail and sinks are",
              "mirrors of the 5 uA reference at one finger per 5 uA. VSB is clamped to the table's 0.4 V.",
              f"Current: {IBIAS * 1e6:g} uA diode + {devices['tail'].current * 1e6:g} uA tail"
              f" + 2 x {devices['sink'].current * 1e6:g} uA sinks"
              f" = {IBIAS * 1e6:g} uA diode + 2 x {devices['source'].current * 1e6:.1f} uA sources"
              f" = {(IBIAS + 2 * devices['source'].current) * 1e6:.0f} uA.",
              f"Ideal bias sources: vbn = {bias['vbn']:.3f} V, vbp = {bias['vbp']:.3f} V. CMFB: 1 GOhm ideal",
              f"sense resistors and an E-source of gain {CMFB_GAIN} around vcmfb = {bias['vcmfb']:.3f} V"
              " into the source gates.",
              ""]

    # hand numbers of the folded cascode
    lines += ["Folded cascode in closed form from the tables at the planned bias", "",
              f"gm1 = {hand['gm1_us']:.1f} uS, PMOS cascode gm/gds = {hand['pcascode_gain']:.1f}, "
              f"NMOS cascode gm/gds = {hand['ncascode_gain']:.1f}",
              f"Rup = {hand['rup_mohm']:.1f} MOhm, Rdown = {hand['rdown_mohm']:.1f} MOhm, "
              f"Rout with the 1 GOhm sense = {hand['rout_kohm'] / 1e3:.1f} MOhm",
              f"unloaded: gm1 Rout = {hand['gain_db']:.1f} dB; loaded: Rout || {rload / 1e3:.1f} kOhm = "
              f"{hand['loaded_rout_kohm']:.1f} kOhm, gm1 (Rout || {rload / 1e3:.1f} kOhm) = "
              f"{hand['loaded_gain_db']:.1f} dB",
              ""]

    # table values of both op-amps at the simulated bias
    lines += ["Tables at the simulated bias against the simulator (gm uS, gds uS)", ""]
    worst, narrow = [], []
    for (label, subcircuit, netlist, loaded), values in zip(cases, results):
        devices_sim = transistors(netlist)
        table = table_values(tables, devices_sim, values)
        if subcircuit == "opamp" and loaded:
            worst = sorted(devices_sim, key=lambda name: -abs(table[name][1] / values[name + "_gds"] - 1))[:2]
            narrow = sorted({width for _, width, _, _ in devices_sim.values() if width != FINGER})
        lines.append(f"{label}, {'loaded' if loaded else 'unloaded'}: "
                     f"Vx = {values['vx_v']:.3f} V, output common mode = {values['vocm_v']:.3f} V, "
                     f"supply current = {values['opamp_idd_ua']:.1f} uA")
        for name, (gm, gds) in table.items():
            lines.append(f"  {name:5s} ID {abs(values[name + '_id']) * 1e6:6.1f} uA  VDS {abs(values[name + '_vds']):5.3f}"
                         f"  table {gm * 1e6:7.1f} {gds * 1e6:7.3f}  sim {values[name + '_gm'] * 1e6:7.1f}"
                         f" {values[name + '_gds'] * 1e6:7.3f}")
        if subcircuit == "opamp":
            two = hand_two_stage(table, loaded, sense, rload)
            lines.append(f"  closed form: A1 = {two['first_db']:.1f} dB, gm5 = {two['gm5_us']:.1f} uS into "
                         f"{two['rout_kohm']:.1f} kOhm (sense {sense / 1e3:.1f} kOhm) gives "
                         f"A2 = {two['second_db']:.1f} dB, total {two['gain_db']:.1f} dB")
        else:
            lines.append(f"  mirrors: tail {abs(values['xm0_id']) * 1e6:.1f} uA and sinks "
                         f"{abs(values['xm9_id']) * 1e6:.1f} uA against the planned "
                         f"{devices['tail'].current * 1e6:g} and {devices['sink'].current * 1e6:g} uA")
        lines.append("")

    # the comparison
    lines += [f"{'op-amp':18s} {'load':26s} {'DC gain dB':>10s} {'UGF MHz':>8s} {'Rout kOhm':>10s}"]
    for (label, _, _, loaded), values in zip(cases, results):
        load = resistive if loaded else "C1 path only"
        lines.append(f"{label:18s} {load:26s} {values['gain_db']:10.1f} {values['ugf_mhz']:8.1f} "
                     f"{values['rout_kohm']:10.1f}")
    lines += ["", f"{'op-amp':18s} {'load':26s} {'PM deg':>8s} {'PM pins':>8s} {'Cout fF':>8s} {'Idd uA':>8s}"]
    for (label, _, _, loaded), values in zip(cases, results):
        load = resistive if loaded else "C1 path only"
        capacitance = f"{values['cout_ff']:.0f}" if label == "folded cascode" else "--"
        lines.append(f"{label:18s} {load:26s} {values['pm_deg']:8.1f} {values['pm_pins_deg']:8.1f} "
                     f"{capacitance:>8s} {values['opamp_idd_ua']:8.1f}")
    lines += ["",
              "DC gain is |v(outp) - v(outn)| at 10 Hz. Rout is half the differential output impedance",
              "at 10 Hz, load included, so the unloaded rows give the op-amp's own. PM is taken on",
              "the bench's gain from the test source, PM pins on the gain from the op-amp's own input",
              "pins, which leaves out the input network and its loading by the pair's gate.",
              "Cout is the capacitance that half the differential output impedance at 10 MHz implies",
              "(the Miller op-amp's output impedance there is set by Cc, not by a capacitance).",
              "Idd is the op-amp's own supply current with ibias.", "",
              "Simplifications: the folded cascode's cascode gates come from ideal sources, and its",
              "CMFB is two 1 GOhm ideal sense resistors with an E-source amplifier. The tables hold",
              f"5 um fingers, so the table values of the two-stage op-amp's {widths(narrow)} um fingers",
              f"carry the finger-width error, most visibly in gds of {worst[0].upper()} and {worst[1].upper()}.",
              ""]
    return lines


if __name__ == "__main__":
    sys.exit(main())
