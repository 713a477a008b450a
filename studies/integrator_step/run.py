"""Limits of the integrator_step bench from the behavioural model's first integrator.

The first integrator of the behavioural model is run alone, open loop, with the bench's
decisions and tone: once with an ideal op-amp and once with the one-pole op-amp at the
least DC gain and GBW of requirements.json and the output current limited to the peaks
that requirements.json gives for the corner. Its virtual-ground excursion and its charge
error per period against the ideal run are measured with the bench's own functions, at
every corner's vdd, and the largest over the corners are the bench's limits.
"""

import importlib.util
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.linalg import expm  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from loopsizer import behavioural, cli, requirements, spectrum  # noqa: E402
from loopsizer import corners as corner_table  # noqa: E402

SPEC = ROOT / "specs/ctdsm_sky130.toml"
LIMITS = ROOT / "signoff/ctdsm_sky130.limits.toml"
REQUIREMENTS = ROOT / "build/ctdsm_sky130/requirements.json"
RESULTS = Path(__file__).parent / "results.txt"
STEPS_PER_PERIOD = 256


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = _load("integrator_step_measure", ROOT / "benches/integrator_step.py")
pattern = _load("integrator_step_pattern", ROOT / "benches/integrator_step_pattern.py")


class StudyError(ValueError):
    """Input that the study can't use."""


@dataclass(frozen=True)
class Drive:
    """What the first integrator sees: decisions, tone, supply and its capacitor."""

    bits: tuple
    fs_hz: float
    vdd: float
    tone_bin: int
    amplitude: float
    phase: float
    c1: float


@dataclass
class Waveforms:
    time: np.ndarray
    vg: np.ndarray          # differential virtual ground, ga - gb
    vg_cm: np.ndarray       # common mode of the virtual grounds
    vc: np.ndarray          # differential capacitor voltage, vca - vcb
    outputs: np.ndarray     # (points, 2): oa and ob
    lost_charge: np.ndarray  # charge that the current limits kept from each capacitor


# the model's first integrator alone

STATES = ("cos", "sin", "vca", "vcb", "od", "ocm", "one", "main")


def _rows(opamp, passives, c1, vdd):
    """Rows over STATES of the virtual grounds, outputs, capacitor currents and loads of both halves."""
    index = {name: i for i, name in enumerate(STATES)}

    def unit(name):
        row = np.zeros(len(STATES))
        row[index[name]] = 1.0
        return row

    vca, vcb, one = unit("vca"), unit("vcb"), unit("one")
    if math.isfinite(opamp.gbw_hz):
        difference = vca - vcb + unit("od")
    elif math.isfinite(opamp.dc_gain):
        difference = (vca - vcb) / (opamp.dc_gain + 1)
    else:
        difference = 0 * vca
    common = (vca + vcb) / 2 + unit("ocm")
    ga, gb = common + difference / 2, common - difference / 2
    oa, ob = ga - vca, gb - vcb

    mid = one * vdd / 2
    tone = unit("sin") * vdd / 2
    dac = unit("main") * vdd / 2
    r1, pullup = passives.r1, passives.pullup1
    conductance = 2 / r1 + 1 / pullup
    current_a = (mid + tone) / r1 + (mid - dac) / r1 + one * vdd / pullup - ga * conductance
    current_b = (mid - tone) / r1 + (mid + dac) / r1 + one * vdd / pullup - gb * conductance

    # the next integrator's input resistors end on its virtual ground at rest
    vx2 = (vdd / 2 / passives.r2 + vdd / passives.pullup2) / (1 / passives.r2 + 1 / passives.pullup2)
    loads = np.stack([(oa - one * vx2) / passives.r2, (ob - one * vx2) / passives.r2])
    return {"ga": ga, "gb": gb, "difference": difference, "outputs": np.stack([oa, ob]),
            "currents": np.stack([current_a, current_b]) / c1, "loads": loads}


def _rates(rows, opamp, drive, cmfb_hz):
    size = len(STATES)
    rates = np.zeros((size, size))
    index = {name: i for i, name in enumerate(STATES)}
    omega = 2 * math.pi * drive.tone_bin / spectrum.POINTS * drive.fs_hz
    rates[index["cos"], index["sin"]] = -omega
    rates[index["sin"], index["cos"]] = omega
    rates[index["vca"]] = rows["currents"][0]
    rates[index["vcb"]] = rows["currents"][1]
    if math.isfinite(opamp.gbw_hz):
        unity = 2 * math.pi * opamp.gbw_hz
        rates[index["od"]] = -unity * rows["difference"]
        if math.isfinite(opamp.dc_gain):
            rates[index["od"], index["od"]] -= unity / opamp.dc_gain
    rates[index["ocm"], index["ocm"]] = -2 * math.pi * cmfb_hz
    rates[index["ocm"], index["one"]] = 2 * math.pi * cmfb_hz * drive.vdd / 2
    return rates


def _check(drive, opamp, cmfb_hz, steps):
    if not drive.bits or any(bit not in (-1, 1) for bit in drive.bits):
        raise StudyError("the decisions are not a list of +1 and -1")
    for name, value in [(name, getattr(drive, name)) for name in ("fs_hz", "vdd", "c1")] + [("cmfb_hz", cmfb_hz)]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{name} = {value!r} is not a finite positive number")
    for name in ("amplitude", "phase"):
        value = getattr(drive, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} = {value!r} is not a finite number")
    for name in ("dc_gain", "gbw_hz", "source_a", "sink_a"):
        value = getattr(opamp, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
            raise StudyError(f"opamp.{name} = {value!r} is not a positive number")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2 or steps % 2:
        raise StudyError(f"{steps!r} is not an even whole number of steps of at least 2")


def first_integrator(drive, opamp, passives=behavioural.Passives(), cmfb_hz=20e6, steps=STEPS_PER_PERIOD):
    """The behavioural model's first integrator, open loop, from rest.

    Both DACs sit at mid-rail until the first DAC edge, half a period after the first
    sample, as in the model. A fine step whose capacitor current exceeds what the output
    stage can source or sink gives only the allowed current, as in the model.
    """
    _check(drive, opamp, cmfb_hz, steps)
    period = 1 / drive.fs_hz
    step = period / steps
    rows = _rows(opamp, passives, drive.c1, drive.vdd)
    transition = expm(_rates(rows, opamp, drive, cmfb_hz) * step)
    index = {name: i for i, name in enumerate(STATES)}
    charges = [index["vca"], index["vcb"]]

    # rest: outputs and CM loop at vdd/2, virtual grounds at Vx
    conductance = 2 / passives.r1 + 1 / passives.pullup1
    vx = (drive.vdd / passives.r1 + drive.vdd / passives.pullup1) / conductance
    state = np.zeros(len(STATES))
    state[index["cos"]] = drive.amplitude * math.cos(drive.phase)
    state[index["sin"]] = drive.amplitude * math.sin(drive.phase)
    state[index["vca"]] = state[index["vcb"]] = vx - drive.vdd / 2
    state[index["ocm"]] = drive.vdd / 2
    state[index["one"]] = 1.0

    limits = np.array([opamp.source_a, opamp.sink_a])
    points = len(drive.bits) * steps + 1
    trace = np.empty((points, len(STATES)))
    trace[0] = state
    lost = np.zeros(2)
    for n, bit in enumerate(drive.bits):
        for j in range(steps):
            # the DAC edge half a period after the sample
            if j == steps // 2:
                state[index["main"]] = bit
            new = transition @ state
            load = rows["loads"] @ state
            wanted = (new[charges] - state[charges]) * drive.c1 / step
            allowed = np.clip(wanted, load - limits[0], load + limits[1])
            new[charges] = state[charges] + allowed * step / drive.c1
            lost += (wanted - allowed) * step
            state = new
            trace[n * steps + j + 1] = state

    time = np.arange(points) * step
    ga, gb = trace @ rows["ga"], trace @ rows["gb"]
    return Waveforms(time, ga - gb, (ga + gb) / 2, trace[:, index["vca"]] - trace[:, index["vcb"]],
                     (trace @ rows["outputs"].T), lost)


def figures(drive, opamp, ideal, settle, periods):
    """Excursions and charge error of one run against the ideal run, by the bench's functions."""
    period = 1 / drive.fs_hz
    instants = measure.sampling_instants(settle * period, period, periods)
    start, stop = instants[0], instants[-1]
    run = first_integrator(drive, opamp)
    pulse = drive.vdd / behavioural.Passives().r1 * period
    errors = measure.charge_errors(run.time, run.vc, ideal.vc, instants, drive.c1, pulse)
    charge, worst_period = measure.worst(errors)
    return {
        "vg_excursion_mv": 1e3 * measure.excursion(run.time, run.vg, start, stop),
        "vg_cm_excursion_mv": 1e3 * measure.excursion(run.time, run.vg_cm - ideal.vg_cm, start, stop),
        "charge_error_pct": 100 * charge,
        "worst_period": settle + worst_period,
        "lost_charge_pct": 100 * float(np.max(run.lost_charge)) / pulse,
    }


# inputs

def read_requirements(path, corners):
    """Least gain and GBW of the first integrator and its peak currents at each corner, from requirements.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file; run make design") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    keys = ["integrator1.dc_gain_db_min", "integrator1.gbw_hz_min"]
    keys += [f"integrator1.{corner}.{kind}_ua_peak" for corner, _ in corners for kind in ("source", "sink")]
    found = {}
    for key in keys:
        value = data.get(key) if isinstance(data, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{path}: {key} is {value!r}, not a finite positive number")
        found[key] = float(value)
    return found


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def main():
    spec = cli.read_spec(SPEC)
    loop = spec["conversion"].loop
    fs_hz = spec["fs_hz"]
    corners = requirements.corner_pairs(corner_table.read(LIMITS))
    needs = read_requirements(REQUIREMENTS, corners)
    c1 = pattern.first_capacitor(pattern.COEFFICIENTS, behavioural.Passives().r1)
    bits = tuple(pattern.decisions(loop, fs_hz, pattern.SETTLE_PERIODS + pattern.RECORD_PERIODS))
    gain = 10 ** (needs["integrator1.dc_gain_db_min"] / 20)
    gbw = needs["integrator1.gbw_hz_min"]

    rows = []
    for corner, vdd in corners:
        drive = Drive(bits, fs_hz, vdd, spectrum.BENCH_BIN, 10 ** (pattern.DBFS / 20), pattern.tone_phase(), c1)
        ideal = first_integrator(drive, behavioural.OpAmp())
        opamp = behavioural.OpAmp(gain, gbw, needs[f"integrator1.{corner}.source_ua_peak"] * 1e-6,
                                  needs[f"integrator1.{corner}.sink_ua_peak"] * 1e-6)
        rows.append((corner, vdd, opamp, figures(drive, opamp, ideal, pattern.SETTLE_PERIODS, pattern.RECORD_PERIODS)))

    limits = {name: max(values[name] for *_, values in rows) for name in ("vg_excursion_mv", "charge_error_pct")}
    lines = [
        "# generated by studies/integrator_step/run.py",
        f"revision {revision()}",
        "",
        f"First integrator of the behavioural model alone, open loop, with the bench's {len(bits)} decisions",
        f"({pattern.SETTLE_PERIODS} periods of settling, a record of {pattern.RECORD_PERIODS}), {pattern.DBFS:g} dBFS "
        f"on bin {spectrum.BENCH_BIN}, C1 = {c1 * 1e12:.4f} pF, r1 = {behavioural.Passives().r1 / 1e3:g} kOhm, "
        f"{STEPS_PER_PERIOD} steps a period.",
        f"Op-amp of {REQUIREMENTS.relative_to(ROOT)}: least DC gain {needs['integrator1.dc_gain_db_min']:.2f} dB, "
        f"least GBW {gbw / 1e6:.1f} MHz (the 0.25 dB allotments), one pole;",
        "output current limited to the corner's peak source and sink current at -3 dBFS.",
        "",
        "The lost charge is what the current limits kept from a capacitor, in DAC pulses.",
        "",
        f"{'corner':8} {'vdd':>5} {'source uA':>9} {'sink uA':>8} {'vg mV':>7} {'vg cm mV':>9} "
        f"{'charge %':>9} {'worst period':>12} {'lost %':>7}",
    ]
    for corner, vdd, opamp, values in rows:
        lines.append(f"{corner:8} {vdd:5.2f} {opamp.source_a * 1e6:9.2f} {opamp.sink_a * 1e6:8.2f} "
                     f"{values['vg_excursion_mv']:7.2f} "
                     f"{values['vg_cm_excursion_mv']:9.3f} {values['charge_error_pct']:9.3f} "
                     f"{values['worst_period']:12d} {values['lost_charge_pct']:7.3f}")
    lines += [
        "",
        "Limits, the largest over the corners:",
        f"vg_excursion_mv  max {limits['vg_excursion_mv']:.2f}",
        f"charge_error_pct max {limits['charge_error_pct']:.3f}",
    ]
    RESULTS.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
