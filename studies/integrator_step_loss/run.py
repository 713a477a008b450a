#!/usr/bin/env python3
"""What the integrator_step bench loses to each part of the integrator op-amp.

The bench runs on the schematic op-amp and on copies in which one part at a time is made
ideal. An .ac run of the op-amp in the bench's own circuit gives its open-loop response and
operating point, from which we build one-pole and two-pole macro models, linear small-signal
models of its transistors (so that a stage can neither slew nor run out of current), and an
ideal common-mode loop. A one-pole model at the requirement closes the table and must give the
figures from which the bench's limits were derived.
"""

import argparse
import hashlib
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "src"))

from loopsizer import corners as corner_table  # noqa: E402
from loopsizer import spice  # noqa: E402

BENCH = ROOT / "benches/integrator_step.sp"
MEASURE = ROOT / "benches/integrator_step.py"
NETLIST = ROOT / "build/ctdsm_sky130/netlist/opamp.spice"
LIMITS = ROOT / "signoff/ctdsm_sky130.limits.toml"
REQUIREMENTS = ROOT / "build/ctdsm_sky130/requirements.json"
DERIVATION = ROOT / "studies/integrator_step/results.txt"
WORK = ROOT / "build/studies/integrator_step_loss"
RESULTS = HERE / "results.txt"

CELL = "opamp"
PORTS = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")
JOBS = 3

# open-loop sweep, and the band and largest error of the two-pole fit
SWEEP = "dec 40 10 10g"
FIT_SPAN = 5.0
FIT_ERROR_DB = 1.0
FIT_ERROR_DEG = 6.0
FLAT = 1e-3

# The held output common mode sinks 0.1 A per volt of error from each output, which keeps it
# within a millivolt at the bench's currents while its time constant on C1 stays near 30 ps.
HOLD_SIEMENS = 0.1

# the excursion away from the DAC edges leaves out this long after each edge
GUARD_S = 2e-9

# agreement of the bench with the limits' derivation, as tests/test_integrator_step.py asks of it
EXCURSION_AGREEMENT = 0.02
CHARGE_AGREEMENT_PCT = 0.05

DEVICE_PARAMETERS = ("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cbd", "cbs", "capbd", "capbs", "cgso", "cgdo",
                     "cgbo")

# nodes that the .ac decks add to the bench, and the files that they write
BREAK_P, BREAK_N, HOLD_P, HOLD_N = "loss_inp", "loss_inn", "loss_holdp", "loss_holdn"
DIFFERENTIAL, COMMON_MODE, OUTPUT, LOAD = "differential.dat", "common_mode.dat", "output.dat", "load.dat"


class StudyError(ValueError):
    """Input that the study can't use, or a run that gives no figure."""


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = _load("integrator_step_measure", MEASURE)


# the bench

@dataclass(frozen=True)
class Bench:
    lines: tuple
    instance: int
    nodes: tuple
    includes: tuple

    @property
    def name(self):
        return self.lines[self.instance].split()[0]

    def node(self, port, ports=PORTS):
        return self.nodes[ports.index(port)]


def read_bench(text, cell=CELL):
    """The bench's lines, its one instance of `cell` with its nodes, and the files it includes."""
    lines = tuple(text.splitlines())
    if not lines or not lines[0].startswith("*"):
        raise StudyError("the bench has no title line")
    found = [index for index, line in enumerate(lines)
             if line.split() and line.split()[0][0].lower() == "x" and line.split()[-1] == cell]
    if len(found) != 1:
        raise StudyError(f"the bench has {len(found)} instances of {cell}, not one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
        raise StudyError(f"the instance of {cell} runs on to a continuation line")
    nodes = tuple(lines[index].split()[1:-1])
    if len(nodes) != len(PORTS):
        raise StudyError(f"the instance of {cell} has {len(nodes)} nodes, not {len(PORTS)}")
    for keyword in (".tran", ".control", ".endc"):
        count = sum(1 for line in lines if line.split()[:1] == [keyword])
        if count != 1:
            raise StudyError(f"the bench has {count} {keyword} lines, not one")
    if [line.strip() for line in lines if line.strip()][-1].lower() != ".end":
        raise StudyError("the bench does not finish with .end")
    includes = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"]:
            if len(words) != 2 or Path(words[1]).is_absolute():
                raise StudyError(f"include line {line!r} is not one file named from the bench's folder")
            includes.append(words[1])
    return Bench(lines, index, nodes, tuple(includes))


def read_edges(text):
    """Start of every change of the one piecewise-linear source in `text`, the DAC's decisions."""
    sources = list(re.finditer(r"pwl\s*\(([^)]*)\)", text, flags=re.IGNORECASE))
    if len(sources) != 1:
        raise StudyError(f"the pattern holds {len(sources)} piecewise-linear sources, not one")
    words = []
    for line in sources[0].group(1).splitlines():
        words += line.strip().removeprefix("+").split()
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise StudyError("the pattern's piecewise-linear source holds a word that is not a number") from None
    if len(numbers) < 4 or len(numbers) % 2:
        raise StudyError(f"the pattern's piecewise-linear source has {len(numbers)} numbers, not time-value pairs")
    times, levels = numbers[0::2], numbers[1::2]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise StudyError("the pattern's times do not rise")
    return [times[index] for index in range(len(times) - 1) if levels[index + 1] != levels[index]]


def away_from_edges(waveform_text, parameter_text, edges, guard=GUARD_S):
    """Largest |vg| over the record, the first `guard` seconds after each DAC edge left out."""
    parameters = measure.read_parameters(parameter_text)
    time, vectors = measure.read_waveforms(waveform_text)
    instants = measure.sampling_instants(parameters["first_sample_s"], parameters["period_s"],
                                         parameters["periods"])
    start, stop = instants[0], instants[-1]
    if not guard > 0:
        raise StudyError(f"guard {guard!r} is not a positive time")
    inside = [edge for edge in edges if start < edge < stop]
    windows = zip([start] + [edge + guard for edge in inside], inside + [stop])
    return max(measure.excursion(time, vectors["vg"], a, b) for a, b in windows if a < b)


# the op-amp netlist

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    index: int

    @property
    def polarity(self):
        found = re.search(r"(?:^|_)([np])fet", self.model)
        return {"n": 1, "p": -1}[found.group(1)] if found and len(self.nodes) == 4 else 0


@dataclass(frozen=True)
class Cell:
    ports: tuple
    body: tuple
    devices: tuple

    @property
    def transistors(self):
        return tuple(device for device in self.devices if device.polarity)


def read_cell(text, cell=CELL):
    """The subcircuit `cell`: its ports, body lines and X devices."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(headers) != 1:
        raise StudyError(f"the netlist has {len(headers)} subcircuits {cell}, not one")
    start = headers[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1] == [".ends"]]
    if not ends:
        raise StudyError(f"the subcircuit {cell} has no .ends")
    ports = tuple(lines[start].split()[2:])
    if ports != PORTS:
        raise StudyError(f"the subcircuit {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    body = tuple(lines[start + 1:ends[0]])
    devices = []
    for index, line in enumerate(body):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise StudyError(f"continuation line {line!r} in {cell}; the study reads single-line devices")
        if words[0][0].lower() != "x":
            raise StudyError(f"line {line!r} of {cell} is not a subcircuit device")
        head = []
        for word in words:
            if "=" in word:
                break
            head.append(word)
        if len(head) < 3:
            raise StudyError(f"device line {line!r} has no nodes and model")
        devices.append(Device(head[0], tuple(head[1:-1]), head[-1], index))
    return Cell(ports, body, tuple(devices))


@dataclass(frozen=True)
class Parts:
    pair: tuple
    drivers: tuple
    loads: tuple
    gate: str


def find_parts(cell):
    """Input pair, output drivers, first-stage loads and the loads' gate node, by their connections."""
    transistors = cell.transistors
    pair = [device for device in transistors if device.nodes[1] in ("inp", "inn")]
    if sorted(device.nodes[1] for device in pair) != ["inn", "inp"]:
        raise StudyError(f"the input pair is not one transistor on each input: {[d.name for d in pair]}")
    drains = {device.nodes[0] for device in pair}
    drivers = [device for device in transistors if device.nodes[1] in drains and device.nodes[0] in ("outp", "outn")]
    if sorted(device.nodes[0] for device in drivers) != ["outn", "outp"]:
        raise StudyError(f"the output drivers are not one transistor on each output: {[d.name for d in drivers]}")
    loads = [device for device in transistors if device.nodes[0] in drains and device not in pair]
    gates = {device.nodes[1] for device in loads}
    if len(loads) != 2 or len(gates) != 1:
        raise StudyError(f"the first-stage loads are not two transistors on one gate: {[d.name for d in loads]}")
    gate = gates.pop()
    if gate in cell.ports or gate in drains:
        raise StudyError(f"the loads' gate {gate} is not a node of the common-mode loop")
    return Parts(tuple(pair), tuple(drivers), tuple(loads), gate)


# operating point and open-loop response from the .ac deck

def node_expression(node, bench, cell):
    """The voltage of a node of the op-amp in the .ac deck, as an ngspice expression."""
    if node == "0":
        return "0"
    if node in cell.ports:
        outer = {"inp": BREAK_P, "inn": BREAK_N}.get(node, bench.nodes[cell.ports.index(node)])
        return "0" if outer == "0" else f"v({outer})"
    return f"v({bench.name.lower()}.{node})"


def operating_queries(bench, cell, parts):
    """(key, expression) of every value that the linear models and the ideal loops need."""
    queries = []
    for device in cell.transistors:
        prefix = f"@m.{bench.name}.{device.name}.m{device.model}".lower()
        queries += [(f"{device.name}.{name}", f"{prefix}[{name}]") for name in DEVICE_PARAMETERS]
    nodes = {node for device in cell.transistors for node in device.nodes} | {parts.gate, "outp", "outn", "vss"}
    queries += [(f"v.{node}", node_expression(node, bench, cell)) for node in sorted(nodes)]
    return queries


def _with_analysis(bench, block, control):
    """The bench with its op-amp instance replaced by `block` and its .tran and .control block by `control`."""
    text = "\n".join(bench.lines)
    for node in (BREAK_P, BREAK_N, HOLD_P, HOLD_N):
        if re.search(rf"\b{node}\b", text):
            raise StudyError(f"the bench already has a node {node}")
    kept = []
    inside = False
    for index, line in enumerate(bench.lines):
        words = line.split()
        if index == bench.instance:
            kept += block
        elif words[:1] == [".control"]:
            inside = True
        elif words[:1] == [".endc"]:
            inside = False
        elif not (inside or words[:1] in ([".tran"], [".end"])):
            kept.append(line)
    return "\n".join(kept + [".control", "set num_threads=1", "set numdgt=12", *control, ".endc", ".end"]) + "\n"


def _current_sources(bench, cell):
    outp, outn = bench.node("outp", cell.ports), bench.node("outn", cell.ports)
    return [f"ilossp 0 {outp} dc 0 ac 0", f"ilossn 0 {outn} dc 0 ac 0",
            f"idiffp 0 {outp} dc 0 ac 0", f"idiffn {outn} 0 dc 0 ac 0"]


def ac_deck(bench, cell, queries=(), cell_name=CELL, cell_text="", gate=None, output=False):
    """The bench with the loop broken at the op-amp's inputs and .op and .ac analyses in place of its .tran.

    The circuit is the bench's own, so the op-amp sees exactly its load. With a `gate` a second
    sweep drives both outputs with equal currents and reads the common-mode loop from the output
    common mode to that node of the op-amp. With `output` a third sweep holds both inputs at
    their common mode and drives the outputs with opposite currents, for the output impedance.
    """
    outp, outn = bench.node("outp", cell.ports), bench.node("outn", cell.ports)
    inp, inn = bench.node("inp", cell.ports), bench.node("inn", cell.ports)
    nodes = [{"inp": BREAK_P, "inn": BREAK_N}.get(port, node) for port, node in zip(cell.ports, bench.nodes)]
    block = [
        "* loop broken at the op-amp's inputs, currents into its outputs",
        f"vlossp {BREAK_P} {HOLD_P} dc 0 ac 0.5",
        f"elossp {HOLD_P} {inp} {inn} {inp} 0",
        f"vlossn {BREAK_N} {HOLD_N} dc 0 ac -0.5",
        f"elossn {HOLD_N} {inn} {inp} {inn} 0",
        *_current_sources(bench, cell),
        f"{bench.name} {' '.join(nodes)} {cell_name}",
        *cell_text.splitlines(),
    ]
    control = ["op"]
    for number, (_, expression) in enumerate(queries):
        control += [f"let loss_{number} = {expression}", f"print loss_{number}"]
    control += [
        f"ac {SWEEP}",
        f"let gain = (v({outp}) - v({outn}))/(v({BREAK_P}) - v({BREAK_N}))",
        f"wrdata {DIFFERENTIAL} gain",
        "alter vlossp acmag=0",
        "alter vlossn acmag=0",
    ]
    if gate:
        control += [
            "alter ilossp acmag=1e-6",
            "alter ilossn acmag=1e-6",
            f"ac {SWEEP}",
            f"let cm_gain = v({bench.name.lower()}.{gate})/((v({outp}) + v({outn}))/2)",
            f"wrdata {COMMON_MODE} cm_gain",
            "alter ilossp acmag=0",
            "alter ilossn acmag=0",
        ]
    if output:
        control += [
            "* the inputs held at their common mode, so that the op-amp sees no differential input",
            "alter elossp gain=0.5",
            "alter elossn gain=0.5",
            "alter idiffp acmag=1",
            "alter idiffn acmag=1",
            f"ac {SWEEP}",
            f"let total = (v({outp}) - v({outn}))/2",
            f"wrdata {OUTPUT} total",
        ]
    return _with_analysis(bench, block, control)


def load_deck(bench, cell):
    """The bench with the op-amp taken out and opposite currents into its outputs, for the load a side."""
    outp, outn = bench.node("outp", cell.ports), bench.node("outn", cell.ports)
    block = [
        "* op-amp taken out, currents into its outputs",
        *_current_sources(bench, cell),
        f"{bench.name} {' '.join(bench.nodes)} {CELL}_absent",
        f".subckt {CELL}_absent {' '.join(cell.ports)}",
        "rbias ibias vss 100k",
        f".ends {CELL}_absent",
    ]
    control = ["alter idiffp acmag=1", "alter idiffn acmag=1", f"ac {SWEEP}",
               f"let load = (v({outp}) - v({outn}))/2", f"wrdata {LOAD} load"]
    return _with_analysis(bench, block, control)


def read_printed(output, keys):
    """The values that the .ac deck printed, by key."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*loss_(\d+) = (\S+)\s*", line)
        if match:
            number = int(match.group(1))
            if number >= len(keys):
                raise StudyError(f"printed value loss_{number} is not one that was asked for")
            try:
                found[keys[number]] = float(match.group(2))
            except ValueError:
                raise StudyError(f"printed value {line.strip()!r} is not a number") from None
    missing = [key for key in keys if key not in found]
    if missing:
        raise StudyError(f"the .ac deck printed no {', '.join(missing[:4])}")
    if not all(math.isfinite(value) for value in found.values()):
        raise StudyError("an operating-point value is not a finite number")
    return found


def read_response(text):
    """Frequency and complex values of a wrdata file of one complex vector."""
    try:
        rows = [[float(word) for word in line.split()] for line in text.splitlines() if line.strip()]
    except ValueError:
        raise StudyError("an .ac file holds a word that is not a number") from None
    if len(rows) < 10 or any(len(row) != 3 for row in rows):
        raise StudyError("an .ac file is not 10 or more rows of frequency, real and imaginary part")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise StudyError("an .ac file holds a value that is not a finite number")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise StudyError("the frequencies of an .ac file do not rise from above zero")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


@dataclass(frozen=True)
class Response:
    dc_gain: float
    unity_hz: float
    phase_margin_deg: float
    pole1_hz: float = math.nan
    zero_hz: float = math.nan
    pole2_hz: float = math.nan
    fit_error_db: float = math.nan
    fit_error_deg: float = math.nan
    cm_gain: float = math.nan


def unity(frequency, gain):
    """DC gain, unity-gain frequency (the first fall through 1) and phase margin of an open-loop response."""
    magnitude = np.abs(gain)
    if abs(magnitude[0] / magnitude[1] - 1) > FLAT or gain[0].real <= 0:
        raise StudyError(f"the sweep does not start on a flat, positive gain ({gain[0]:.4g} at {frequency[0]:g} Hz)")
    if magnitude[0] <= 1:
        raise StudyError(f"the DC gain {magnitude[0]:.4g} is not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise StudyError("the gain never falls below 1 in the sweep")
    k = below[0]
    ratio = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_unity = math.log(frequency[k - 1]) + ratio * (math.log(frequency[k]) - math.log(frequency[k - 1]))
    phase = np.unwrap(np.angle(gain))
    phase_unity = float(np.interp(log_unity, np.log(frequency), phase))
    return float(magnitude[0]), math.exp(log_unity), 180 + math.degrees(phase_unity)


def fit_two_pole(frequency, gain, dc_gain, unity_hz):
    """A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)) fitted to the response up to FIT_SPAN unity-gain frequencies.

    The zero may lie in either half-plane. Returns the poles and zero in Hz (a right-half-plane
    zero negative) and the largest error of the fit in dB and degrees.
    """
    band = frequency <= FIT_SPAN * unity_hz
    if np.count_nonzero(band) < 8:
        raise StudyError("too few points below the fit's upper frequency")
    s = 2j * math.pi * frequency[band]
    scale = 2 * math.pi * unity_hz

    def model(x):
        return (math.exp(x[0]) * (1 + s * x[3] / scale)
                / ((1 + s / (math.exp(x[1]) * scale)) * (1 + s / (math.exp(x[2]) * scale))))

    def residual(x):
        error = np.log(model(x) / gain[band])
        return np.concatenate([error.real, error.imag])

    start = [math.log(dc_gain), math.log(1 / dc_gain), math.log(10.0), 0.5]
    solution = least_squares(residual, start, x_scale=[1, 1, 1, 0.1], max_nfev=2000)
    if not solution.success:
        raise StudyError(f"the two-pole fit did not converge: {solution.message}")
    error = residual(solution.x).reshape(2, -1)
    lead = solution.x[3] / scale
    return {
        "pole1_hz": math.exp(solution.x[1]) * unity_hz,
        "pole2_hz": math.exp(solution.x[2]) * unity_hz,
        "zero_hz": float(1 / (2 * math.pi * lead)) if lead != 0 else math.inf,
        "error_db": 20 / math.log(10) * float(np.max(np.abs(error[0]))),
        "error_deg": math.degrees(float(np.max(np.abs(error[1])))),
    }


def response(texts, fit=False):
    """The open-loop figures from the .ac deck's files; the fit and the CMFB gain where asked for."""
    frequency, gain = read_response(texts[DIFFERENTIAL])
    dc_gain, unity_hz, margin = unity(frequency, gain)
    values = {"dc_gain": dc_gain, "unity_hz": unity_hz, "phase_margin_deg": margin}
    if COMMON_MODE in texts:
        _, cm = read_response(texts[COMMON_MODE])
        values["cm_gain"] = float(-cm[0].real)
    if fit:
        found = fit_two_pole(frequency, gain, dc_gain, unity_hz)
        if found["error_db"] > FIT_ERROR_DB or found["error_deg"] > FIT_ERROR_DEG:
            raise StudyError(f"the two-pole fit misses the response by {found['error_db']:.2f} dB and "
                             f"{found['error_deg']:.1f} degrees")
        values.update(pole1_hz=found["pole1_hz"], zero_hz=found["zero_hz"], pole2_hz=found["pole2_hz"],
                      fit_error_db=found["error_db"], fit_error_deg=found["error_deg"])
    return Response(**values)


@dataclass(frozen=True)
class Output:
    resistance_ohm: float
    peak_ohm: float
    peak_hz: float
    unloaded: Response


def output_impedance(texts, load_text, unity_hz):
    """The op-amp's own output impedance a side, and its gain unloaded by that impedance at the unity-gain frequency.

    With the inputs held, the third sweep of the .ac deck reads the output impedance in parallel
    with the load, and the load deck reads the load alone. The resistance is |Zo| at `unity_hz`,
    and the unloaded gain A (1 + Ro/ZL) is fitted as the op-amp's own.
    """
    frequency, gain = read_response(texts[DIFFERENTIAL])
    grids = [read_response(texts[OUTPUT]), read_response(load_text)]
    if any(grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-9) for grid, _ in grids):
        raise StudyError("the .ac sweeps of the op-amp and of its load have different frequencies")
    (_, total), (_, load) = grids
    if np.any(np.abs(total) <= 0) or np.any(np.abs(load - total) <= 1e-9 * np.abs(load)):
        raise StudyError("the output impedance can't be told from the load")
    impedance = 1 / (1 / total - 1 / load)
    resistance = float(np.exp(np.interp(math.log(unity_hz), np.log(frequency), np.log(np.abs(impedance)))))
    above = frequency >= unity_hz
    peak = int(np.argmax(np.where(above, np.abs(impedance), -np.inf)))
    unloaded = gain * (1 + resistance / load)
    dc_gain, unloaded_unity, margin = unity(frequency, unloaded)
    found = fit_two_pole(frequency, unloaded, dc_gain, unloaded_unity)
    if found["error_db"] > FIT_ERROR_DB or found["error_deg"] > FIT_ERROR_DEG:
        raise StudyError(f"the unloaded two-pole fit misses by {found['error_db']:.2f} dB and "
                         f"{found['error_deg']:.1f} degrees")
    fit = Response(dc_gain, unloaded_unity, margin, found["pole1_hz"], found["zero_hz"], found["pole2_hz"],
                   found["error_db"], found["error_deg"])
    return Output(resistance, float(np.abs(impedance[peak])), float(frequency[peak]), fit)


# variant subcircuits

def _number(value):
    if not math.isfinite(value):
        raise StudyError(f"{value!r} is not a finite number")
    return f"{value:.9e}"


def _output_lines(node, output_ohm):
    """Both outputs about vcm from the differential voltage on `node`, through `output_ohm` a side if any."""
    if output_ohm == 0:
        return [f"eoutp outp vcm {node} 0 0.5", f"eoutn outn vcm {node} 0 -0.5"]
    return [f"eoutp drivep vcm {node} 0 0.5", f"eoutn driven vcm {node} 0 -0.5",
            f"routp drivep outp {_number(output_ohm)}", f"routn driven outn {_number(output_ohm)}"]


def one_pole_cell(name, gain, gbw_hz, ports=PORTS):
    """A one-pole op-amp, A0 / (1 + s A0 / (2 pi GBW)), with an ideal output common mode."""
    if not (gain > 1 and gbw_hz > 0 and math.isfinite(gain * gbw_hz)):
        raise StudyError(f"a one-pole op-amp needs a gain above 1 and a positive GBW, not {gain!r}, {gbw_hz!r}")
    return "\n".join([
        f".subckt {name} {' '.join(ports)}",
        "gpole 0 pole inp inn 1",
        f"rpole pole 0 {_number(gain)}",
        f"cpole pole 0 {_number(1 / (2 * math.pi * gbw_hz))}",
        *_output_lines("pole", 0),
        "rbias ibias vss 100k",
        f".ends {name}",
    ])


def two_pole_cell(name, gain, pole1_hz, zero_hz, pole2_hz, output_ohm=0.0, ports=PORTS):
    """A0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)) with an ideal output common mode, behind `output_ohm` a side.

    A negative zero_hz is a right-half-plane zero.
    """
    if not (gain > 1 and pole1_hz > 0 and pole2_hz > 0 and zero_hz != 0 and output_ohm >= 0):
        raise StudyError("a two-pole op-amp needs a gain above 1, two positive poles, a zero and no negative output "
                         "resistance")
    lead = 1 / (2 * math.pi * zero_hz) if math.isfinite(zero_hz) else 0.0
    return "\n".join([
        f".subckt {name} {' '.join(ports)}",
        "gpole 0 pole inp inn 1",
        f"rpole pole 0 {_number(gain)}",
        f"cpole pole 0 {_number(1 / (2 * math.pi * pole1_hz * gain))}",
        "* the zero adds the current of a capacitor on a copy of the first pole's node",
        "ecopy copy 0 pole 0 1",
        "vlead copy lead 0",
        f"clead lead 0 {_number(abs(lead) or 1e-30)}",
        "gsecond 0 second pole 0 1",
        f"flead 0 second vlead {1 if lead >= 0 else -1}",
        "rsecond second 0 1",
        f"csecond second 0 {_number(1 / (2 * math.pi * pole2_hz))}",
        *_output_lines("second", output_ohm),
        "rbias ibias vss 100k",
        f".ends {name}",
    ])


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def linear_device(device, values):
    """A transistor as its small-signal model about the operating point: a linear current and fixed capacitors.

    `values` holds the device's own figures under `name.parameter` and the node voltages under
    `v.node`. The transcapacitances that make the charge model non-reciprocal are left out.
    """
    sign = device.polarity
    drain, gate, source, bulk = device.nodes

    def value(name):
        return values[f"{device.name}.{name}"]

    def rest(a, b):
        return sign * (values[f"v.{a}"] - values[f"v.{b}"])

    def across(a, b):
        return f"({_voltage(a)} - {_voltage(b)})" if sign > 0 else f"({_voltage(b)} - {_voltage(a)})"

    def change(name, a, b):
        at_rest = rest(a, b)
        return (f" + {_number(value(name))}*({across(a, b)} {'-' if at_rest >= 0 else '+'} "
                f"{_number(abs(at_rest))})")

    current = (_number(value("id")) + change("gm", gate, source) + change("gds", drain, source)
               + change("gmbs", bulk, source))
    into, out_of = (drain, source) if sign > 0 else (source, drain)
    capacitors = {
        "gs": (gate, source, -value("cgs") + value("cgso")),
        "gd": (gate, drain, -value("cgd") + value("cgdo")),
        "gb": (gate, bulk, -value("cgb") + value("cgbo")),
        "db": (drain, bulk, value("capbd") - value("cbd")),
        "sb": (source, bulk, value("capbs") - value("cbs")),
    }
    lines = [f"b{device.name} {into} {out_of} i = {current}"]
    for suffix, (a, b, farad) in capacitors.items():
        if a != b and farad > 0:
            lines.append(f"c{device.name}_{suffix} {a} {b} {_number(farad)}")
    return lines


def rewritten_cell(cell, name, replace=None, extra=()):
    """The cell under a new name with some body lines replaced (index: lines) and lines added before .ends."""
    replace = replace or {}
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for index, line in enumerate(cell.body):
        lines += replace.get(index, [line])
    lines += list(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines)


def linear_replacements(devices, values):
    return {device.index: [f"* {device.name} linear about its operating point", *linear_device(device, values)]
            for device in devices}


def _output_common_mode(values):
    return (values["v.outp"] + values["v.outn"]) / 2 - values["v.vss"]


def ideal_gate_lines(cell, parts, values, gain):
    """The loads' gates moved to an ideal source that follows the output common mode with the CMFB's own gain."""
    if not (math.isfinite(gain) and gain > 0):
        raise StudyError(f"the CMFB gain {gain!r} is not a positive number")
    ideal = f"{parts.gate}_ideal"
    if any(ideal in device.nodes for device in cell.devices):
        raise StudyError(f"the cell already has a node {ideal}")
    replace = {}
    for device in parts.loads:
        words = cell.body[device.index].split()
        words[2] = ideal
        replace[device.index] = [" ".join(words)]
    rest = values[f"v.{parts.gate}"] - values["v.vss"]
    error = f"((v(outp) + v(outn))/2 - v(vss) - {_number(_output_common_mode(values))})"
    extra = [
        "* ideal CMFB: the loads' gates follow the output common mode at once, with the real loop's gain",
        f"bcmfb {ideal} vss v = {_number(rest)} - {_number(gain)}*{error}",
    ]
    return replace, extra


def held_lines(values):
    error = f"((v(outp) + v(outn))/2 - v(vss) - {_number(_output_common_mode(values))})"
    return [
        "* output common mode held by an ideal loop",
        f"bholdp outp vss i = {_number(HOLD_SIEMENS)}*{error}",
        f"bholdn outn vss i = {_number(HOLD_SIEMENS)}*{error}",
    ]


def driver_resistance(parts, values):
    """1/gm of the output drivers, the output resistance of a Miller stage once Cc has closed its loop."""
    gm = [values[f"{device.name}.gm"] for device in parts.drivers]
    if not all(math.isfinite(value) and value > 0 for value in gm):
        raise StudyError(f"the drivers' gm {gm} are not positive numbers")
    return 1 / (sum(gm) / len(gm))


# variants, each one change from the real op-amp

@dataclass(frozen=True)
class Variant:
    key: str
    label: str
    kit: bool
    change: str


VARIANTS = (
    Variant("real", "real op-amp", True, "the rendered schematic as it stands"),
    Variant("one_pole", "one pole, own gain and UGF", False,
            "A0/(1 + s A0/(2 pi UGF)) at the measured DC gain and UGF, ideal voltage outputs about vcm"),
    Variant("two_pole", "two poles and zero, own fit", False, "the fit of the open loop, ideal voltage outputs"),
    Variant("linear_pair", "input pair linear", True,
            "both input transistors as their small-signal models at the operating point (a linear current in gm, "
            "gds and gmbs, fixed capacitors), so the first stage's current follows gm vd past the tail current "
            "and can't slew; the tail stays real"),
    Variant("linear_drivers", "output drivers linear", True,
            "both output drivers as such models, so an output sinks past its class-A current as if an ideal sink "
            "tracked it, with gm5 and the output's capacitances kept"),
    Variant("ideal_cmfb", "CMFB ideal", True,
            "the loads' gates on an instantaneous linear source from the output common mode with the real CMFB's "
            "gain at 10 Hz; the sense resistors and error amplifier stay but drive nothing"),
    Variant("required", "one pole at the requirement", False, "as 2 at the least gain and GBW of the requirement"),
    Variant("held_cm", "output common mode held", True,
            f"the real op-amp with {HOLD_SIEMENS:g} S from each output to an ideal common-mode error"),
    Variant("linear", "every transistor linear", True, "every transistor as in 4, the op-amp's own linear circuit"),
    Variant("two_pole_output", "fit behind own output resistance", False,
            "the fit of A (1 + Ro/ZL) behind Ro a side, so that the loaded gain stays that of 3"),
)
NUMBERS = {variant.key: number for number, variant in enumerate(VARIANTS, 1)}


def variant_cells(cell, parts, values, measured, output, required):
    """(subcircuit name, text) of every variant but the real op-amp."""
    names = {variant.key: f"{CELL}_{variant.key}" for variant in VARIANTS}
    fit = (measured.dc_gain, measured.pole1_hz, measured.zero_hz, measured.pole2_hz)
    cells = {
        "one_pole": one_pole_cell(names["one_pole"], measured.dc_gain, measured.unity_hz, cell.ports),
        "two_pole": two_pole_cell(names["two_pole"], *fit, ports=cell.ports),
        "required": one_pole_cell(names["required"], required["gain"], required["gbw_hz"], cell.ports),
        "linear_pair": rewritten_cell(cell, names["linear_pair"], linear_replacements(parts.pair, values)),
        "linear_drivers": rewritten_cell(cell, names["linear_drivers"], linear_replacements(parts.drivers, values)),
        "held_cm": rewritten_cell(cell, names["held_cm"], extra=held_lines(values)),
        "linear": rewritten_cell(cell, names["linear"], linear_replacements(cell.transistors, values)),
        "two_pole_output": two_pole_cell(names["two_pole_output"], output.unloaded.dc_gain, output.unloaded.pole1_hz,
                                         output.unloaded.zero_hz, output.unloaded.pole2_hz, output.resistance_ohm,
                                         ports=cell.ports),
    }
    cells["ideal_cmfb"] = rewritten_cell(cell, names["ideal_cmfb"], *ideal_gate_lines(cell, parts, values,
                                                                                       measured.cm_gain))
    return {key: (names[key], text) for key, text in cells.items()}


def variant_deck(bench, cell_name=CELL, cell_text=""):
    """The bench with its op-amp instance on `cell_name` and that subcircuit's text placed below it."""
    lines = list(bench.lines)
    words = lines[bench.instance].split()
    if cell_name != words[-1]:
        lines[bench.instance] = " ".join(words[:-1] + [cell_name])
    lines[bench.instance + 1:bench.instance + 1] = cell_text.splitlines()
    return "\n".join(lines) + "\n"


def decks(bench, cell, parts, values, measured, output, required):
    """The transient deck of every variant, by key, and the subcircuits that they hold."""
    cells = variant_cells(cell, parts, values, measured, output, required)
    found = {"real": variant_deck(bench)}
    for variant in VARIANTS[1:]:
        found[variant.key] = variant_deck(bench, *cells[variant.key])
    return found, cells


# runs

@dataclass
class Run:
    corner: object
    key: str
    deck: str
    kit: bool
    files: tuple
    includes: tuple = ()
    output: str = ""
    texts: dict = field(default_factory=dict)


def simulate(run, netlist=NETLIST, work=WORK, bench_folder=BENCH.parent):
    """Run one deck in its own folder under `work` with the corner's models; fills run.output and run.texts."""
    folder = Path(work) / run.corner.name / run.key
    folder.mkdir(parents=True, exist_ok=True)
    for name in run.files:
        (folder / name).unlink(missing_ok=True)
    title, _, body = run.deck.partition("\n")
    header = [f".temp {run.corner.temp:g}", f".param vdd={run.corner.vdd:g}"]
    if run.kit:
        header = [f".lib {spice.models()} {run.corner.process}", *header, f".include {Path(netlist).resolve()}"]

    # the bench's includes are named from its own folder, as signoff reads them
    for name in run.includes:
        body = body.replace(f".include {name}", f".include {(Path(bench_folder) / name).resolve()}")
    (folder / "deck.sp").write_text("\n".join([title, *header, body]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    run.output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(run.output)
    if result.returncode != 0 or "Fatal" in run.output or "Error" in run.output:
        raise StudyError(f"ngspice failed on {run.key} at {run.corner.name}, see {folder / 'ngspice.log'}:\n"
                         f"{run.output[-2000:]}")
    for name in run.files:
        if not (folder / name).is_file():
            raise StudyError(f"{run.key} at {run.corner.name} wrote no {name}")
        run.texts[name] = (folder / name).read_text()
    return run


def run_all(runs, jobs):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(simulate, runs))


# inputs

def read_required(path=REQUIREMENTS):
    """Least DC gain and GBW of the first integrator's op-amp, from requirements.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file; run make design") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    found = {}
    for key in ("integrator1.dc_gain_db_min", "integrator1.gbw_hz_min"):
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path}: {key} is {value!r}, not a finite positive number")
        found[key] = float(value)
    gain_db = found["integrator1.dc_gain_db_min"]
    return {"gain_db": gain_db, "gain": 10 ** (gain_db / 20), "gbw_hz": found["integrator1.gbw_hz_min"]}


def read_derivation(path, names):
    """Excursion and charge error of the limits' derivation at each corner, from its results.txt."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file") from None
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 9 and words[0] in names:
            try:
                found[words[0]] = {"vg_excursion_mv": float(words[4]), "charge_error_pct": float(words[6])}
            except ValueError:
                raise StudyError(f"{path}: row {line!r} is not numbers") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no row of {', '.join(missing)}")
    return found


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise StudyError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


# the study

CHECKED = tuple(variant.key for variant in VARIANTS)


def study(jobs=JOBS):
    corners = corner_table.read(LIMITS)
    required = read_required()
    derivation = read_derivation(DERIVATION, [corner.name for corner in corners])
    bench = read_bench(BENCH.read_text())
    try:
        netlist_text = NETLIST.read_text()
    except FileNotFoundError:
        raise StudyError(f"{NETLIST}: no such file; run make design") from None
    cell = read_cell(netlist_text)
    parts = find_parts(cell)
    edges = read_edges("\n".join((BENCH.parent / name).read_text() for name in bench.includes))

    # open loop and operating point of the real op-amp
    queries = operating_queries(bench, cell, parts)
    deck = ac_deck(bench, cell, queries, gate=parts.gate, output=True)
    first = [Run(corner, "ac_real", deck, True, (DIFFERENTIAL, COMMON_MODE, OUTPUT), bench.includes)
             for corner in corners]
    first += [Run(corner, "ac_load", load_deck(bench, cell), False, (LOAD,), bench.includes) for corner in corners]
    done = {(run.corner.name, run.key): run for run in run_all(first, jobs)}
    measured, values, outputs = {}, {}, {}
    for corner in corners:
        run = done[corner.name, "ac_real"]
        values[corner.name] = read_printed(run.output, [key for key, _ in queries])
        measured[corner.name] = response(run.texts, fit=True)
        outputs[corner.name] = output_impedance(run.texts, done[corner.name, "ac_load"].texts[LOAD],
                                                measured[corner.name].unity_hz)

    # every variant's transient, and the open loop of the changed op-amps in the same circuit
    kits = {variant.key: variant.kit for variant in VARIANTS}
    runs = []
    for corner in corners:
        transient, cells = decks(bench, cell, parts, values[corner.name], measured[corner.name],
                                 outputs[corner.name], required)
        for variant in VARIANTS:
            runs.append(Run(corner, variant.key, transient[variant.key], variant.kit,
                            (measure.WAVEFORMS, measure.PARAMETERS), bench.includes))
        for key in CHECKED[1:]:
            gate = f"{parts.gate}_ideal" if key == "ideal_cmfb" else parts.gate if kits[key] else None
            text = ac_deck(bench, cell, (), *cells[key], gate=gate)
            runs.append(Run(corner, f"ac_{key}", text, kits[key], (DIFFERENTIAL, COMMON_MODE) if gate else
                            (DIFFERENTIAL,), bench.includes))
    done = run_all(runs, jobs)

    table, small = {}, {}
    for run in done:
        if run.key.startswith("ac_"):
            small[run.corner.name, run.key[3:]] = response(run.texts)
        else:
            row = measure.figures(run.texts[measure.WAVEFORMS], run.texts[measure.PARAMETERS])
            row["away_mv"] = 1e3 * away_from_edges(run.texts[measure.WAVEFORMS], run.texts[measure.PARAMETERS],
                                                   edges)
            table[run.corner.name, run.key] = row
    for corner in corners:
        small[corner.name, "real"] = measured[corner.name]
    return {"corners": corners, "required": required, "derivation": derivation, "measured": measured,
            "outputs": outputs, "values": values, "small": small, "table": table, "parts": parts}


def agrees(found, derived):
    """Whether the bench's figures match the derivation's within the bench's own agreement with the model."""
    excursion = abs(found["vg_excursion_mv"] / derived["vg_excursion_mv"] - 1) <= EXCURSION_AGREEMENT
    charge = abs(found["charge_error_pct"] - derived["charge_error_pct"]) <= CHARGE_AGREEMENT_PCT
    return excursion and charge


# steps from the requirement's one pole to the real op-amp, each one variant to the next
CHAIN = (("gbw", "required", "one_pole", "GBW and gain"),
         ("second_pole", "one_pole", "two_pole", "second pole and zero"),
         ("linear_rest", "two_pole", "linear", "linear op-amp beyond the fit"),
         ("large_signal", "linear", "real", "large signal"))

# what freeing one part takes off the real op-amp
SINGLES = (("first_stage", "linear_pair", "input pair linear"),
           ("output_stage", "linear_drivers", "output drivers linear"),
           ("cmfb", "ideal_cmfb", "CMFB ideal"),
           ("held_cm", "held_cm", "output common mode held"))


def shares(table, corner, figure):
    row = {variant.key: table[corner, variant.key][figure] for variant in VARIANTS}
    found = {"gap": row["real"] - row["required"]}
    for key, lower, upper, _ in CHAIN:
        found[key] = row[upper] - row[lower]
    for key, variant, _ in SINGLES:
        found[key] = row["real"] - row[variant]
    found["output_resistance"] = row["two_pole_output"] - row["two_pole"]
    found["beyond_resistance"] = row["linear"] - row["two_pole_output"]
    return found


def _mhz(value):
    return f"{value / 1e6:.1f}" if math.isfinite(value) else "inf"


def report(found):
    corners = found["corners"]
    names = [corner.name for corner in corners]
    required = found["required"]
    labels = {variant.key: variant.label for variant in VARIANTS}
    lines = [
        "# generated by studies/integrator_step_loss/run.py",
        f"revision {revision()}",
        f"bench {BENCH.relative_to(ROOT)} (sha256 {digest(BENCH)}) with its own pattern file",
        f"op-amp {NETLIST.relative_to(ROOT)} (sha256 {digest(NETLIST)}), the schematic",
        f"requirement {required['gain_db']:.2f} dB and {required['gbw_hz'] / 1e6:.1f} MHz from "
        f"{REQUIREMENTS.relative_to(ROOT)}",
        "",
        f"Open loop of the op-amp in the bench's own circuit, loop broken at its inputs (.ac {SWEEP}), and the",
        f"fit A0 (1 + s/wz)/((1 + s/w1)(1 + s/w2)) up to {FIT_SPAN:g} times the unity-gain frequency. The CMFB gain",
        "is the loads' gate voltage per volt of output common mode at 10 Hz, gm5 the output drivers' own.",
        "",
        f"{'corner':8} {'gain dB':>8} {'UGF MHz':>8} {'PM deg':>7} {'p1 kHz':>8} {'zero MHz':>9} {'p2 MHz':>8} "
        f"{'fit dB':>7} {'fit deg':>8} {'CMFB gain':>10} {'1/gm5 kOhm':>11}",
    ]
    for name in names:
        item = found["measured"][name]
        resistance = driver_resistance(found["parts"], found["values"][name])
        lines.append(f"{name:8} {20 * math.log10(item.dc_gain):8.2f} {item.unity_hz / 1e6:8.2f} "
                     f"{item.phase_margin_deg:7.1f} {item.pole1_hz / 1e3:8.2f} {_mhz(item.zero_hz):>9} "
                     f"{item.pole2_hz / 1e6:8.1f} {item.fit_error_db:7.3f} {item.fit_error_deg:8.2f} "
                     f"{item.cm_gain:10.3f} {resistance / 1e3:11.3f}")
    lines += [
        "",
        "Output impedance a side with the inputs held at their common mode, |Zo| at the UGF (Ro) and its peak",
        "above the UGF, and the fit of the gain unloaded by Ro, A (1 + Ro/ZL) with ZL the bench's load a side:",
        "",
        f"{'corner':8} {'Ro kOhm':>8} {'peak kOhm':>10} {'at MHz':>8} {'gain dB':>8} {'UGF MHz':>8} {'p1 kHz':>8} "
        f"{'zero MHz':>9} {'p2 MHz':>8} {'fit dB':>7} {'fit deg':>8}",
    ]
    for name in names:
        item = found["outputs"][name]
        fit = item.unloaded
        lines.append(f"{name:8} {item.resistance_ohm / 1e3:8.3f} {item.peak_ohm / 1e3:10.3f} "
                     f"{item.peak_hz / 1e6:8.0f} {20 * math.log10(fit.dc_gain):8.2f} {fit.unity_hz / 1e6:8.2f} "
                     f"{fit.pole1_hz / 1e3:8.2f} {_mhz(fit.zero_hz):>9} {fit.pole2_hz / 1e6:8.1f} "
                     f"{fit.fit_error_db:7.3f} {fit.fit_error_deg:8.2f}")
    lines += [
        "",
        "Each variant's op-amp in the same .ac deck:",
        "",
        f"{'corner':8} {'variant':7} {'op-amp':33} {'gain dB':>8} {'UGF MHz':>8} {'PM deg':>7}",
    ]
    for name in names:
        for key in CHECKED:
            item = found["small"][name, key]
            lines.append(f"{name:8} {NUMBERS[key]:<7} {labels[key]:33} {20 * math.log10(item.dc_gain):8.2f} "
                         f"{item.unity_hz / 1e6:8.2f} {item.phase_margin_deg:7.1f}")
        lines.append("")
    lines += ["Variants, each one change from the real op-amp but 10, which is one change from 3:", ""]
    for variant in VARIANTS:
        lines += textwrap.wrap(f"{NUMBERS[variant.key]:<3}{variant.label}: {variant.change}.", 110,
                               subsequent_indent="   ", break_on_hyphens=False)
    lines += [
        "",
        "The integrator_step bench on each variant, measured with benches/integrator_step.py. The last column",
        f"is the excursion with the first {GUARD_S * 1e9:g} ns after every DAC edge left out.",
        "",
        f"{'corner':8} {'variant':7} {'op-amp':33} {'vg mV':>8} {'vg cm mV':>9} {'charge %':>9} "
        f"{'vg off edges mV':>16}",
    ]
    for name in names:
        for variant in VARIANTS:
            row = found["table"][name, variant.key]
            lines.append(f"{name:8} {NUMBERS[variant.key]:<7} {variant.label:33} {row['vg_excursion_mv']:8.2f} "
                         f"{row['vg_cm_excursion_mv']:9.2f} {row['charge_error_pct']:9.3f} {row['away_mv']:16.2f}")
        lines.append("")
    failed = []
    lines += [f"The one pole at the requirement ({NUMBERS['required']}) against the limits' derivation, "
              f"{DERIVATION.relative_to(ROOT)}:", ""]
    for name in names:
        row, derived = found["table"][name, "required"], found["derivation"][name]
        ok = agrees(row, derived)
        if not ok:
            failed.append(name)
        lines.append(f"{name:8} bench {row['vg_excursion_mv']:6.2f} mV {row['charge_error_pct']:6.3f} %, derivation "
                     f"{derived['vg_excursion_mv']:6.2f} mV {derived['charge_error_pct']:6.3f} %, "
                     f"{'agrees' if ok else 'DISAGREES'}")
    split = {(name, figure): shares(found["table"], name, figure)
             for name in names for figure in ("vg_excursion_mv", "charge_error_pct")}
    number = NUMBERS
    rows = [("gap", f"gap, {number['real']} - {number['required']}")]
    rows += [(key, f"{title}, {number[upper]} - {number[lower]}") for key, lower, upper, title in CHAIN]
    rows += [(key, f"{title}, {number['real']} - {number[variant]}") for key, variant, title in SINGLES]
    rows += [("output_resistance", f"output resistance, {number['two_pole_output']} - {number['two_pole']}")]
    lines += [
        "",
        f"The gap between the real op-amp ({number['real']}) and the requirement's one pole ({number['required']}), "
        "in mV of excursion and points",
        "of charge error. The four steps of the chain add up to the gap. Each of the next four is what one",
        "freed part takes off the real op-amp, and those need not add up to the large-signal step.",
        "",
        f"{'':38}" + "".join(f"{name:>18}" for name in names),
        f"{'':38}" + "".join(f"{'mV':>9}{'%':>9}" for _ in names),
    ]
    for key, title in rows:
        cells = "".join(f"{split[name, 'vg_excursion_mv'][key]:9.2f}{split[name, 'charge_error_pct'][key]:9.3f}"
                        for name in names)
        lines.append(f"{title:38}{cells}")
    for paragraph in account(split, names, found):
        lines += [""] + textwrap.wrap(paragraph, 110, break_on_hyphens=False)
    return lines, failed


def _range(values, digits, unit=""):
    low, high = (f"{round(value, digits) + 0.0:.{digits}f}" for value in (min(values), max(values)))
    return f"{low if low == high else f'{low} to {high}'} {unit}".rstrip()


def account(split, names, found):
    """A plain account of the shares, written from the figures."""
    def part(figure, key):
        return _range([100 * split[name, figure][key] / split[name, figure]["gap"] for name in names], 0, "%")

    def plain(figure, key, digits, unit):
        return _range([split[name, figure][key] for name in names], digits, unit)

    table = found["table"]
    edges = [table[name, "real"]["vg_excursion_mv"] - table[name, "real"]["away_mv"] for name in names]
    macros = [table[name, key]["vg_excursion_mv"] - table[name, key]["away_mv"] for name in names
              for key in ("one_pole", "two_pole", "required")]
    linear = [table[name, "linear"]["vg_excursion_mv"] - table[name, "linear"]["away_mv"] for name in names]
    outputs = [found["outputs"][name] for name in names]
    excursion, charge = "vg_excursion_mv", "charge_error_pct"
    return [
        f"Excursion. The real op-amp misses the requirement's one pole by {plain(excursion, 'gap', 1, 'mV')}. "
        f"Along the chain, the op-amp's own gain and UGF take {part(excursion, 'gbw')} of that gap, its second pole "
        f"and zero {part(excursion, 'second_pole')}, the linear op-amp beyond its fit "
        f"{part(excursion, 'linear_rest')} and large-signal behaviour {part(excursion, 'large_signal')}. "
        f"The linear step sits at the DAC edges. Leaving out the first {GUARD_S * 1e9:g} ns after each edge lowers "
        f"the real op-amp's excursion by {_range(edges, 1, 'mV')}, the linear op-amp's by {_range(linear, 1, 'mV')} "
        f"and the voltage-output macro models' by {_range(macros, 1, 'mV')}. An edge passes its current step "
        "through C1 into the op-amp's output before "
        f"the loop can answer, and the output has an impedance of its own (Ro = "
        f"{_range([item.resistance_ohm / 1e3 for item in outputs], 2, 'kOhm')} at the UGF, rising to "
        f"{_range([item.peak_ohm / 1e3 for item in outputs], 2, 'kOhm')} near "
        f"{_range([item.peak_hz / 1e9 for item in outputs], 1, 'GHz')}). The fit behind Ro, with the same loaded "
        f"gain, adds {plain(excursion, 'output_resistance', 1, 'mV')} to the fit alone, "
        f"{part(excursion, 'output_resistance')} "
        f"of the gap. The rest of the linear step, {plain(excursion, 'beyond_resistance', 1, 'mV')}, is what a plain "
        f"resistance leaves out, such as the rise of the output impedance above the UGF. "
        f"Freed one at a time, the input pair takes {plain(excursion, 'first_stage', 1, 'mV')} off the real "
        f"op-amp, the output drivers {plain(excursion, 'output_stage', 1, 'mV')}, the ideal CMFB "
        f"{plain(excursion, 'cmfb', 1, 'mV')} and the held output common mode {plain(excursion, 'held_cm', 1, 'mV')}.",
        f"Charge error. The gap is {plain(charge, 'gap', 2, 'points')}. Along the chain, the op-amp's own gain and "
        f"UGF take {part(charge, 'gbw')} of it, its second pole and zero {part(charge, 'second_pole')}, the linear "
        f"op-amp beyond its fit {part(charge, 'linear_rest')} and large-signal behaviour "
        f"{part(charge, 'large_signal')}. The output resistance on the fit moves the charge error by "
        f"{plain(charge, 'output_resistance', 2, 'points')}. Freed one "
        f"at a time, the input pair takes {plain(charge, 'first_stage', 2, 'points')} off the real op-amp, the "
        f"output drivers {plain(charge, 'output_stage', 2, 'points')}, the ideal CMFB "
        f"{plain(charge, 'cmfb', 2, 'points')} and the held output common mode "
        f"{plain(charge, 'held_cm', 2, 'points')}.",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        found = study(arguments.jobs)
        lines, failed = report(found)
    except (StudyError, spice.SimulationError, corner_table.CornerError, measure.MeasurementError) as error:
        print(f"integrator_step_loss: {error}", file=sys.stderr)
        return 1
    RESULTS.write_text("\n".join(lines).rstrip() + "\n")
    print("\n".join(lines))
    print(f"took {time.monotonic() - started:.0f} s with {arguments.jobs} runs at once", file=sys.stderr)
    if failed:
        print(f"integrator_step_loss: the requirement's one pole disagrees with the derivation at {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
