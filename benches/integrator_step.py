"""Figures of the integrator_step bench: virtual-ground excursion and charge error per clock period.

The deck writes the differential virtual ground, its common mode against the ideal
integrator's, and the differential capacitor voltage of both integrators. The charge that
each period puts on C1 is read between sampling instants and compared with the ideal
integrator's, in units of one DAC pulse (vdd/Rdac T). As the bench's post it reads the files
in $SIGNOFF_DIR, or in the folder given, and the study of the limits uses the same functions.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

WAVEFORMS = "integrator_step.dat"
PARAMETERS = "integrator_step.par"
VECTORS = ("vg", "vg_cm", "vc", "vc_ideal")
KEYS = ("period_s", "first_sample_s", "periods", "c1_f", "rdac_ohm", "vdd_v")


# sampling instants may lie past the data's ends by this fraction of its span, for rounding
SLACK = 1e-9


class MeasurementError(ValueError):
    """Input that gives no figure."""


def _inside(time, first, last):
    slack = SLACK * (time[-1] - time[0])
    return time[0] - slack <= first and last <= time[-1] + slack


def read_parameters(text):
    """The 'name value' lines of the parameter file, every key of KEYS once, each a finite positive number."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in KEYS:
            raise MeasurementError(f"parameter line {number}: {line!r} is not one of {KEYS} and a number")
        if words[0] in found:
            raise MeasurementError(f"parameter line {number}: {words[0]} given twice")
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError(f"parameter line {number}: {words[1]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"parameter line {number}: {words[0]} = {value!r} is not a finite positive number")
        found[words[0]] = value
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise MeasurementError(f"parameters: {', '.join(missing)} missing")
    if found["periods"] != round(found["periods"]):
        raise MeasurementError(f"parameters: periods = {found['periods']!r} is not a whole number")
    return found


def read_waveforms(text):
    """Time and each vector of VECTORS from wrdata's columns, a time and a value for each vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"waveform line {number}: {line.strip()[:60]!r} holds a word that is not a number") \
                from None
        if len(row) != 2 * len(VECTORS):
            raise MeasurementError(f"waveform line {number}: {len(row)} columns, expected {2 * len(VECTORS)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"waveforms: {len(rows)} rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError("waveforms: a value is not a finite number")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasurementError("waveforms: the vectors have different time columns")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveforms: time does not rise on every row")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(VECTORS)}


def _series(time, values):
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise MeasurementError(f"time {time.shape} and values {values.shape} are not two equal series of 2 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a time or value is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise at every point")
    return time, values


def excursion(time, values, start, stop):
    """Largest |value| from start to stop, the points inside and the two ends interpolated."""
    time, values = _series(time, values)
    if not (start < stop and _inside(time, start, stop)):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the data, {time[0]:.4g} to "
                               f"{time[-1]:.4g} s")
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return float(np.max(np.abs(np.concatenate([inside, ends]))))


def sampling_instants(first, period, periods):
    if not (math.isfinite(first) and math.isfinite(period) and period > 0):
        raise MeasurementError(f"first sample {first!r} and period {period!r} give no instants")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise MeasurementError(f"{periods!r} is not a whole number of periods of at least 1")
    return first + period * np.arange(int(periods) + 1)


def charge_errors(time, vc, vc_ideal, instants, c1, unit):
    """Charge put on C1 a side in each period less the ideal integrator's, in units of `unit` coulombs.

    vc is the differential capacitor voltage, (vc_a - vc_b), so a side's charge is c1 vc / 2.
    """
    time, vc = _series(time, vc)
    _, vc_ideal = _series(time, vc_ideal)
    instants = np.asarray(instants, float)
    if instants.ndim != 1 or instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise MeasurementError("the sampling instants are not 2 or more rising times")
    if not _inside(time, instants[0], instants[-1]):
        raise MeasurementError(f"sampling instants {instants[0]:.4g} to {instants[-1]:.4g} s are not inside the data, "
                               f"{time[0]:.4g} to {time[-1]:.4g} s")
    for name, value in (("c1", c1), ("unit", unit)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} = {value!r} is not a finite positive number")
    real = np.diff(np.interp(instants, time, vc))
    ideal = np.diff(np.interp(instants, time, vc_ideal))
    return c1 * (real - ideal) / 2 / unit


def worst(errors):
    """Largest |error| and the period where it lies."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("the errors are not a list of finite numbers")
    index = int(np.argmax(np.abs(errors)))
    return float(abs(errors[index])), index


def figures(waveform_text, parameter_text):
    """The bench's figures from the text of its two files."""
    parameters = read_parameters(parameter_text)
    time, vectors = read_waveforms(waveform_text)
    instants = sampling_instants(parameters["first_sample_s"], parameters["period_s"], parameters["periods"])
    start, stop = instants[0], instants[-1]
    pulse = parameters["vdd_v"] / parameters["rdac_ohm"] * parameters["period_s"]
    errors = charge_errors(time, vectors["vc"], vectors["vc_ideal"], instants, parameters["c1_f"], pulse)
    charge, _ = worst(errors)
    return {
        "vg_excursion_mv": 1e3 * excursion(time, vectors["vg"], start, stop),
        "vg_cm_excursion_mv": 1e3 * excursion(time, vectors["vg_cm"], start, stop),
        "charge_error_pct": 100 * charge,
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"integrator_step: no run folder {str(folder)!r}; give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        texts = [(folder / name).read_text(encoding="utf-8") for name in (WAVEFORMS, PARAMETERS)]
        values = figures(*texts)
    except (OSError, UnicodeDecodeError, MeasurementError) as error:
        print(f"integrator_step: {folder}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
