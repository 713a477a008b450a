"""Op-amp requirements that the behavioural loop sets.

The least DC gain and GBW of each integrator op-amp, and the least closed-loop pole of
the summer, hold the in-band noise power gain of the loop's exact DT equivalent within
0.25 dB of the ideal loop's (R16). Each is found on a log scale: a grid over the whole
range shows where the figure passes, and bisection then closes in on the one cell above
the highest failing grid point. The peak output currents and the swing of each
integrator come from ideal runs with the chosen passives and clipping at each corner's
vdd, at -3 dBFS and at the highest input amplitude that keeps the 1-bit loop stable.
"""

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from loopsizer import behavioural, spectrum
from loopsizer import corners as corner_table
from loopsizer.errors import KeyedError

LIMIT_DB = 0.25
BAND_POINTS = 1025
GRID_POINTS = 21
TOLERANCE = 1e-3
MINUS_3_DBFS = -3.0

# search ranges, each with a failing bottom and a passing top for any sensible loop
GAIN_RANGE_DB = (10.0, 120.0)
GBW_RANGE_HZ = (1e5, 1e11)
WP_T_RANGE = (0.05, 1000.0)
JOINT_RANGE = (1.0, 100.0)

# The tone states of the model are uncoupled from the feedback, and a tone at half the
# sampling rate puts their poles at z = -1, far from the band, where the NTF is never read.
NTF_CASE_BIN = spectrum.POINTS // 2

# Poles of modes that the feedback can't reach (the tone, the CM of the halves) sit on the
# unit circle at most, so a loop counts as unstable only beyond this magnitude.
STABLE_MAGNITUDE = 1 + 1e-6

# The in-band figure hardly moves with the summer pole until the loop turns unstable, so
# the summer's least pole is also held to the SNDR budget's spread below its nominal.
SUMMER_NOISE_GAIN = 2.0     # R3
SUMMER_SPREAD = 0.3

# The summer's DC gain scales every one of its inputs alike, so it can't change a 1-bit
# decision. Its only floor is the op-amp gain row of the limits, which binds every op-amp.
SUMMER_GAIN_FLOOR_DB = 50.0

# overload: the quantiser input may at most double from its -3 dBFS peak
OVERLOAD_STEP_DB = 0.5
OVERLOAD_TOP_DBFS = 3.0
STABLE_GROWTH = 2.0

STAGES = (1, 2)

# SNDR confirmations: standard errors of the per-bin difference that a mean may stray
ERROR_FACTOR = 3.0

# every key of requirements.json; {n} is the integrator, {corner} a corner of the limits
FIELDS = {
    "generator": "the module that wrote the file",
    "limit_db": "allowed rise of the in-band noise power gain over the ideal loop's, dB",
    "fs_hz": "sampling rate",
    "osr": "oversampling ratio",
    "loop.k1": "gain of the first integrator",
    "loop.k2": "gain of the second integrator",
    "loop.summer_wp_t": "nominal closed-loop pole of the summer times T, null for an ideal summer",
    "inband_noise_gain_ideal": "integral of |NTF|^2 over the band over pi, ideal op-amps, nominal summer",
    "overload_dbfs": "highest input amplitude that keeps the loop stable, up to +3 dBFS",
    "integrator{n}.dc_gain_db_min": "least DC gain with both integrators' gains finite together, the GBW ideal",
    "integrator{n}.gbw_hz_min": "least gain-bandwidth product with both integrators' GBW finite together, the DC gain"
                                " ideal",
    "integrator{n}.dc_gain_db_alone": "least DC gain with every other op-amp figure ideal",
    "integrator{n}.gbw_hz_alone": "least gain-bandwidth product with every other op-amp figure ideal",
    "integrator{n}.source_ua_peak": "largest output source current at -3 dBFS with ideal op-amps, worst corner",
    "integrator{n}.sink_ua_peak": "largest output sink current at -3 dBFS, worst corner",
    "integrator{n}.source_ua_peak_overload": "largest source current at overload_dbfs, worst corner",
    "integrator{n}.sink_ua_peak_overload": "largest sink current at overload_dbfs, worst corner",
    "integrator{n}.{corner}.source_ua_peak": "largest source current at -3 dBFS at the corner's vdd",
    "integrator{n}.{corner}.sink_ua_peak": "largest sink current at -3 dBFS at the corner's vdd",
    "integrator{n}.{corner}.source_ua_peak_overload": "largest source current at overload_dbfs",
    "integrator{n}.{corner}.sink_ua_peak_overload": "largest sink current at overload_dbfs",
    "integrator{n}.{corner}.swing_v_low": "lowest output voltage at -3 dBFS",
    "integrator{n}.{corner}.swing_v_high": "highest output voltage at -3 dBFS",
    "summer.wp_t_min_inband": "least closed-loop pole times T that holds the in-band figure, with the"
                              " coefficients of the nominal pole",
    "summer.wp_t_min": "least closed-loop pole times T, the larger of the in-band figure and the budget's spread",
    "summer.noise_gain": "noise gain of the summer that converts the pole to a GBW",
    "summer.gbw_hz_min": "least gain-bandwidth product, wp_t_min fs noise_gain / (2 pi)",
    "summer.dc_gain_db_min": "floor only, since the summer's gain can't change a 1-bit decision",
}

class RequirementError(KeyedError):
    """Input that can't give a requirement; the message names the key."""


# input checks

def _positive(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise RequirementError(key, f"{value!r} is not a finite positive number")
    return float(value)


def _model(loop_or_model):
    if isinstance(loop_or_model, behavioural.Model):
        return loop_or_model
    return behavioural.Model(loop_or_model)


def _stage(stage):
    if stage not in STAGES:
        raise RequirementError("stage", f"{stage!r} is not 1 or 2")
    return stage


# the in-band figure

def ntf_case():
    return behavioural.Case(NTF_CASE_BIN, 0.0)


def inband_gain(model, osr, points=BAND_POINTS, case=None):
    """Integral of |NTF|^2 from 0 to pi/osr over pi, from the exact DT equivalent."""
    _positive("osr", osr)
    if isinstance(points, bool) or not isinstance(points, int) or points < 3:
        raise RequirementError("points", f"{points!r} is not a whole number of at least 3")
    omega = np.linspace(0.0, math.pi / osr, points)
    response = behavioural.ntf_response(_model(model), case or ntf_case(), omega)
    return float(np.trapezoid(np.abs(response) ** 2, omega) / math.pi)


def stable(model, case=None):
    """True when every pole of the NTF that the feedback reaches lies inside the unit circle."""
    a, b, c = behavioural.loop_filter(_model(model), case or ntf_case())
    return bool(np.max(np.abs(np.linalg.eigvals(a - np.outer(b, c)))) <= STABLE_MAGNITUDE)


def penalty_db(model, reference, osr, points=BAND_POINTS):
    """Rise of the in-band noise power gain over `reference` in dB, or NaN for an unstable loop."""
    model = _model(model)
    reference = _positive("reference", reference)
    if not stable(model):
        return math.nan
    return 10 * math.log10(inband_gain(model, osr, points) / reference)


def passes(penalty, limit=LIMIT_DB):
    return math.isfinite(penalty) and abs(penalty) <= limit


# search

@dataclass(frozen=True)
class Search:
    value: float            # least parameter from which on every grid point passes
    grid: tuple             # (parameter, penalty dB or NaN where unstable) at each grid point
    changes: int            # pass and fail changes along the grid; 1 for a monotonic figure
    largest_rise_db: float  # largest rise of |penalty| between neighbouring stable grid points
    evaluations: int


def least_passing(figure, low, high, limit=LIMIT_DB, points=GRID_POINTS, tolerance=TOLERANCE):
    """Least x in [low, high] from which on figure(x), a penalty in dB, stays within the limit.

    The grid is log-spaced. Bisection runs in the cell above the highest failing grid
    point, so a figure that is not monotonic still gives a value above which every grid
    point passes, and `changes` shows it.
    """
    low = _positive("low", low)
    high = _positive("high", high)
    limit = _positive("limit", limit)
    if low >= high:
        raise RequirementError("range", f"low {low:g} is not below high {high:g}")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise RequirementError("points", f"{points!r} is not a whole number of at least 2")
    if not 0 < tolerance < 1:
        raise RequirementError("tolerance", f"{tolerance!r} is not between 0 and 1")

    grid = np.geomspace(low, high, points)
    values = [float(figure(x)) for x in grid]
    verdicts = [passes(value, limit) for value in values]
    if not verdicts[-1]:
        raise RequirementError("range", f"the figure fails at the top of the range, {high:g}")
    failing = [i for i, ok in enumerate(verdicts) if not ok]
    if not failing:
        raise RequirementError("range", f"the figure passes at the bottom of the range, {low:g}, "
                                        f"so the least value lies below it")

    lower, upper = grid[failing[-1]], grid[failing[-1] + 1]
    evaluations = points
    while upper / lower > 1 + tolerance:
        middle = math.sqrt(lower * upper)
        evaluations += 1
        if passes(float(figure(middle)), limit):
            upper = middle
        else:
            lower = middle

    changes = sum(a != b for a, b in zip(verdicts, verdicts[1:]))
    rises = [abs(b) - abs(a) for a, b in zip(values, values[1:]) if math.isfinite(a) and math.isfinite(b)]
    return Search(float(upper), tuple(zip(grid.tolist(), values)), changes, max([0.0] + rises), evaluations)


# one op-amp at a time

def with_opamp(model, stage, **settings):
    """The model with integrator `stage` (1 or 2) given an op-amp of these settings, the other unchanged."""
    _stage(stage)
    opamps = list(model.opamps)
    opamps[stage - 1] = behavioural.OpAmp(**settings)
    return replace(model, opamps=tuple(opamps))


def with_summer(model, wp_t):
    """The model with the summer's actual pole at wp_t, its coefficients still those of the nominal pole."""
    return replace(model, loop=replace(model.loop, summer_wt=_positive("wp_t", wp_t)))


def summer_gbw_hz(wp_t, fs_hz, noise_gain=SUMMER_NOISE_GAIN):
    """GBW that puts the summer's closed-loop pole at wp_t for a noise gain: wp noise_gain / (2 pi)."""
    wp = _positive("wp_t", wp_t) * _positive("fs_hz", fs_hz)
    return wp * _positive("noise_gain", noise_gain) / (2 * math.pi)


def searches(model, osr, points=BAND_POINTS, grid_points=GRID_POINTS):
    """Least DC gain (dB) and GBW (Hz) of each integrator op-amp and least summer pole, each alone."""
    model = _model(model)
    if not stable(model):
        raise RequirementError("loop", "the reference loop is unstable")
    reference = inband_gain(model, osr, points)

    def figure(build):
        return lambda x: penalty_db(build(x), reference, osr, points)

    found = {}
    for stage in STAGES:
        found[f"integrator{stage}.dc_gain_db"] = least_passing(
            figure(lambda db, s=stage: with_opamp(model, s, dc_gain=10 ** (db / 20))),
            *GAIN_RANGE_DB, points=grid_points)
        found[f"integrator{stage}.gbw_hz"] = least_passing(
            figure(lambda hz, s=stage: with_opamp(model, s, gbw_hz=hz)), *GBW_RANGE_HZ, points=grid_points)
    found["summer.wp_t"] = least_passing(figure(lambda wp_t: with_summer(model, wp_t)), *WP_T_RANGE,
                                         points=grid_points)
    return reference, found


def joint(model, reference, found, osr, points=BAND_POINTS, grid_points=GRID_POINTS):
    """Common step over both integrators' least gains, and common factor over their least GBWs.

    Each figure of searches() holds one op-amp alone. With both integrators at their least
    gain the penalties add up, so every least gain is raised by one step in dB, and every least
    GBW multiplied by one factor, until the two together hold the limit again.
    """
    model = _model(model)

    def gains(factor):
        built = model
        for stage in STAGES:
            db = found[f"integrator{stage}.dc_gain_db"].value + 20 * math.log10(factor)
            built = with_opamp(built, stage, dc_gain=10 ** (db / 20))
        return penalty_db(built, reference, osr, points)

    def bandwidths(factor):
        built = model
        for stage in STAGES:
            built = with_opamp(built, stage, gbw_hz=found[f"integrator{stage}.gbw_hz"].value * factor)
        return penalty_db(built, reference, osr, points)

    factors = {}
    for name, figure in (("dc_gain", gains), ("gbw", bandwidths)):
        if passes(figure(1.0)):
            factors[name] = 1.0
        else:
            factors[name] = least_passing(figure, *JOINT_RANGE, points=grid_points).value
    return factors


def summer_wp_t_min(inband, nominal):
    """The larger of the in-band figure's least pole and the budget's spread below the nominal pole."""
    if math.isfinite(nominal):
        return max(inband, (1 - SUMMER_SPREAD) * nominal)
    return inband


# simulated figures

def peaks(current, stage):
    """Largest source and sink current of one integrator op-amp over every case and both halves, amperes."""
    current = np.asarray(current, float)
    if current.ndim != 3 or current.shape[1:] != (4, 2) or current.shape[0] == 0:
        raise RequirementError("current", f"shape {current.shape} is not (cases, 4, 2)")
    if not np.all(np.isfinite(current)) or np.any(current < 0):
        raise RequirementError("current", "holds a value that is not a finite number of at least 0")
    stage = _stage(stage)
    columns = current[:, 2 * stage - 2:2 * stage, :]
    return float(columns[..., 0].max()), float(columns[..., 1].max())


def swing(extremes, stage):
    """Lowest and highest output voltage of one integrator over every case and both halves."""
    extremes = np.asarray(extremes, float)
    if extremes.ndim != 3 or extremes.shape[1:] != (4, 2) or extremes.shape[0] == 0:
        raise RequirementError("swing", f"shape {extremes.shape} is not (cases, 4, 2)")
    if not np.all(np.isfinite(extremes)):
        raise RequirementError("swing", "holds a value that is not a finite number")
    stage = _stage(stage)
    columns = extremes[:, 2 * stage - 2:2 * stage, :]
    return float(columns[..., 0].min()), float(columns[..., 1].max())


def quantiser_peak(model, dbfs, bins=spectrum.TONE_BINS, vdd=1.8):
    """Largest |quantiser input| of the unclipped loop over the bins at one amplitude, in DAC levels."""
    cases = behavioural.batch(tone_bin=list(bins), amplitude=10 ** (dbfs / 20), vdd=vdd)
    result = behavioural.simulate(replace(_model(model), clip=False), cases)
    return float(np.max(np.abs(result.quantiser)))


def overload_dbfs(model, bins=spectrum.TONE_BINS, vdd=1.8):
    """Highest amplitude on a 0.5 dB grid above -3 dBFS that keeps the loop stable, and the peaks seen.

    A 1-bit loop past its stable range lets the quantiser input grow without bound, so an
    amplitude counts as stable while the quantiser's peak stays within STABLE_GROWTH
    times its peak at -3 dBFS. The search stops at the first unstable amplitude.
    """
    reference = quantiser_peak(model, MINUS_3_DBFS, bins, vdd)
    seen = [(MINUS_3_DBFS, reference)]
    steps = round((OVERLOAD_TOP_DBFS - MINUS_3_DBFS) / OVERLOAD_STEP_DB)
    highest = MINUS_3_DBFS
    for step in range(1, steps + 1):
        dbfs = MINUS_3_DBFS + step * OVERLOAD_STEP_DB
        peak = quantiser_peak(model, dbfs, bins, vdd)
        seen.append((dbfs, peak))
        if peak > STABLE_GROWTH * reference:
            break
        highest = dbfs
    return highest, seen


def corner_runs(model, corners, dbfs, bins=spectrum.TONE_BINS, samples=spectrum.SETTLE + spectrum.POINTS,
                settle=spectrum.SETTLE):
    """Runs of the model with clipping at every corner's vdd: {corner: current, swing and fine intervals}."""
    corners = corner_pairs(corners)
    names = [name for name, _ in corners]
    cases = behavioural.batch(tone_bin=[k for _ in corners for k in bins], amplitude=10 ** (dbfs / 20),
                              vdd=[vdd for _, vdd in corners for _ in bins])
    result = behavioural.simulate(replace(_model(model), clip=True), cases, samples=samples, settle=settle)
    count = len(bins)
    return {name: {"current": result.current[i * count:(i + 1) * count],
                   "swing": result.swing[i * count:(i + 1) * count],
                   "fine_intervals": result.fine_intervals[i * count:(i + 1) * count]}
            for i, name in enumerate(names)}


# SNDR confirmations

@dataclass(frozen=True)
class Difference:
    mean_db: float
    spread_db: float    # sample standard deviation of the per-bin differences
    error_db: float     # standard error of their mean
    bins: int


def difference(point, reference):
    """Per-bin SNDR of `point` less that of `reference` on the same tone bins."""
    point = np.asarray(point, float)
    reference = np.asarray(reference, float)
    if point.ndim != 1 or point.shape != reference.shape or point.size < 2:
        raise RequirementError("sndr", f"shapes {point.shape} and {reference.shape} are not two equal lists "
                                       f"of bins")
    if not (np.all(np.isfinite(point)) and np.all(np.isfinite(reference))):
        raise RequirementError("sndr", "holds a value that is not a finite number")
    change = point - reference
    spread = float(np.std(change, ddof=1))
    return Difference(float(change.mean()), spread, spread / math.sqrt(change.size), int(change.size))


def confirms(point, reference, limit=LIMIT_DB, factor=ERROR_FACTOR):
    """Whether the mean SNDR loss stays within the limit plus `factor` standard errors, and the difference."""
    change = difference(point, reference)
    return change.mean_db >= -(limit + factor * change.error_db), change


def costs_more(below, point, factor=ERROR_FACTOR):
    """Whether `below` loses more SNDR than `point` by over `factor` standard errors of their paired difference."""
    change = difference(below, point)
    return change.mean_db < -factor * change.error_db, change


# the requirements file

def corner_pairs(corners):
    """(name, vdd) pairs from pairs or from objects with a name and a vdd, such as cli.corners gives."""
    corners = tuple((item.name, item.vdd) if hasattr(item, "name") else tuple(item) for item in corners)
    if not corners:
        raise RequirementError("corners", "none given")
    names = [name for name, _ in corners]
    if len(set(names)) != len(names):
        raise RequirementError("corners", f"repeated names in {names}")
    for name, vdd in corners:
        if not isinstance(name, str) or not name or "." in name:
            raise RequirementError("corners", f"{name!r} is not a plain name")
        _positive(f"corners.{name}.vdd", vdd)
    return corners


def loop_part(spec, bins=spectrum.TONE_BINS, points=BAND_POINTS, grid_points=GRID_POINTS, passives=None):
    """The op-amps' least gains and GBWs, the summer pole and the overload amplitude.

    The passives enter through the conductance on each virtual ground, which sets how much of
    an op-amp's finite gain and GBW reaches the loop: a T-network's arm on the first virtual
    ground asks more of the first op-amp than a plain resonator resistor does.
    """
    for key in ("conversion", "fs_hz", "bandwidth_hz", "vdd"):
        if key not in spec:
            raise RequirementError(key, "missing")
    fs_hz = _positive("fs_hz", spec["fs_hz"])
    bandwidth_hz = _positive("bandwidth_hz", spec["bandwidth_hz"])
    vdd = _positive("vdd", spec["vdd"])
    osr = fs_hz / (2 * bandwidth_hz)
    loop = spec["conversion"].loop
    model = behavioural.Model(loop, fs_hz=fs_hz, passives=passives or behavioural.Passives())

    reference, found = searches(model, osr, points, grid_points)
    nominal = loop.summer_wt
    wp_t_min = summer_wp_t_min(found["summer.wp_t"].value, nominal)
    overload, _ = overload_dbfs(model, bins, vdd)
    factors = joint(model, reference, found, osr, points, grid_points)
    figures = {
        "generator": "loopsizer.requirements",
        "limit_db": LIMIT_DB,
        "fs_hz": fs_hz,
        "osr": osr,
        "loop.k1": float(loop.k1),
        "loop.k2": float(loop.k2),
        "loop.summer_wp_t": float(nominal) if math.isfinite(nominal) else None,
        "inband_noise_gain_ideal": reference,
        "overload_dbfs": overload,
    }
    for stage in STAGES:
        name = f"integrator{stage}"
        figures[f"{name}.dc_gain_db_alone"] = found[f"{name}.dc_gain_db"].value
        figures[f"{name}.gbw_hz_alone"] = found[f"{name}.gbw_hz"].value
        figures[f"{name}.dc_gain_db_min"] = found[f"{name}.dc_gain_db"].value + 20 * math.log10(factors["dc_gain"])
        figures[f"{name}.gbw_hz_min"] = found[f"{name}.gbw_hz"].value * factors["gbw"]
    figures["summer.wp_t_min_inband"] = found["summer.wp_t"].value
    figures["summer.wp_t_min"] = wp_t_min
    figures["summer.noise_gain"] = SUMMER_NOISE_GAIN
    figures["summer.gbw_hz_min"] = summer_gbw_hz(wp_t_min, fs_hz)
    figures["summer.dc_gain_db_min"] = SUMMER_GAIN_FLOOR_DB
    return figures


def compute(spec, corners=None, bins=spectrum.TONE_BINS, points=BAND_POINTS, grid_points=GRID_POINTS,
            passives=None):
    """Every figure of requirements.json for a specification that cli.read_spec has read.

    corners defaults to the [[corner]] tables of signoff/ctdsm_<kit>.limits.toml, and passives
    (a behavioural.Passives) to the model's own.
    """
    figures = loop_part(spec, bins, points, grid_points, passives)
    if corners is None:
        if "kit" not in spec:
            raise RequirementError("kit", "missing, and no corners given")
        corners = corner_table.read(corner_table.limits_path(spec["kit"]))
    corners = corner_pairs(corners)
    loop = spec["conversion"].loop
    model = behavioural.Model(loop, fs_hz=figures["fs_hz"], passives=passives or behavioural.Passives())
    runs = {"": corner_runs(model, corners, MINUS_3_DBFS, bins),
            "_overload": corner_runs(model, corners, figures["overload_dbfs"], bins)}

    for stage in STAGES:
        name = f"integrator{stage}"
        for suffix, by_corner in runs.items():
            every = np.concatenate([run["current"] for run in by_corner.values()])
            source, sink = peaks(every, stage)
            figures[f"{name}.source_ua_peak{suffix}"] = source * 1e6
            figures[f"{name}.sink_ua_peak{suffix}"] = sink * 1e6
        for corner, _ in corners:
            for suffix, by_corner in runs.items():
                source, sink = peaks(by_corner[corner]["current"], stage)
                figures[f"{name}.{corner}.source_ua_peak{suffix}"] = source * 1e6
                figures[f"{name}.{corner}.sink_ua_peak{suffix}"] = sink * 1e6
            low, high = swing(runs[""][corner]["swing"], stage)
            figures[f"{name}.{corner}.swing_v_low"] = low
            figures[f"{name}.{corner}.swing_v_high"] = high
    return figures


def keys(corners):
    """Every key of requirements.json for these corner names: the loop, each integrator, then the summer."""
    expanded = []
    for pattern in FIELDS:
        if "{n}" not in pattern:
            expanded.append(pattern)
        elif pattern == next(name for name in FIELDS if "{n}" in name):
            for stage in STAGES:
                for own in FIELDS:
                    if "{n}" in own and "{corner}" not in own:
                        expanded.append(own.replace("{n}", str(stage)))
                for corner in corners:
                    for own in FIELDS:
                        if "{corner}" in own:
                            expanded.append(own.replace("{n}", str(stage)).replace("{corner}", corner))
    return expanded


def write(requirements, path):
    """requirements.json: one flat object, every key of FIELDS once, numbers finite."""
    if not isinstance(requirements, dict):
        raise RequirementError("requirements", "is not a dict")
    corners = list(dict.fromkeys(key.split(".")[1] for key in requirements
                                 if key.startswith("integrator1.") and key.count(".") == 2))
    if not corners:
        raise RequirementError("corners", "no figure of any corner")
    expected = keys(corners)
    missing = [key for key in expected if key not in requirements]
    if missing:
        raise RequirementError(missing[0], "missing")
    unknown = [key for key in requirements if key not in expected]
    if unknown:
        raise RequirementError(unknown[0], "unknown key")
    for key in expected:
        value = requirements[key]
        if key == "generator" and isinstance(value, str):
            continue
        if key == "loop.summer_wp_t" and value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RequirementError(key, f"{value!r} is not a finite number")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ordered = {key: requirements[key] for key in expected}
    path.write_text(json.dumps(ordered, indent=2, allow_nan=False) + "\n")
    return path
