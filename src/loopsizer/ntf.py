"""Choice of the loop's prototype NTF.

Every candidate is a prototype from pydsm's synthesizeNTF, converted for the half-delay loop
with the summer pole at its nominal wp T. An ideal run without clipping sets its integrator
gains, so that the largest excursion of each integrator fits the swing window at every corner
with a margin, and the scaled loop is then judged with clipping by its worst tone bin at every
RC scale, corner and summer pole. Every run uses the design's passives, with the resonator's
shunt derived again for each prototype's own resonator. The pick is a pure function of the
table of those points.
"""

import math
import time
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np

from loopsizer import behavioural, conversion, passives, spectrum
from loopsizer import corners as corner_table
from loopsizer.errors import KeyedError

OSR = 64
FS_HZ = 32e6
PERIOD = 1 / FS_HZ
LEVEL_DBFS = -3.0
OUT_OF_BAND_GAINS = tuple(round(1.3 + 0.1 * step, 1) for step in range(13))
RC_SCALES = (0.8, 1.0, 1.2)
NOMINAL_WT = 10.0
SUMMER_WTS = (7.0, 10.0, 13.0)
REFERENCE_GAINS = (1.0, 0.5)
LIMITS = "signoff/ctdsm_sky130.limits.toml"

# We keep 0.1 V between the largest excursion of the ideal run and the window. It is a sixth
# of the 0.61 V on the tightest side, so an excursion may still grow by 20 % before it leaves
# the window, which we take to cover tone bins and phases off the list, mismatch and a finite
# op-amp. The summer pole's spread is not covered here, because the judged runs include it.
SWING_MARGIN = 0.1

# passive area model
MIM_F_PER_UM2 = 2e-15
SHEET_OHMS = 325.0
RESISTOR_WIDTH_UM = 0.35
RESISTOR_SPACING_UM = 0.21
CONTACT_HEAD_UM = 2.16
STRIP_UM = 50.0

# arms of the T-network that the area model draws when the passives give a plain resonator
TEE_ARM_OHMS = 300e3

# The model takes the resonator from the T-network's values and not from g, so a passives file
# drawn for another loop would quietly move the NTF zeros. The file keeps six significant
# digits, which leaves its resonator within about 2e-5 of the loop's own.
RESONATOR_TOLERANCE = 1e-4

# A prototype whose passives take more than this share of the area row is rejected.
AREA_SHARE = 0.2

# overload: the worst bin this far below its peak
OVERLOAD_DROP_DB = 6.0


class StudyError(KeyedError):
    """Study input that can't be used; the message names the key or row."""


# limits of the specification

@dataclass(frozen=True)
class Limits:
    corners: tuple       # ((name, vdd), ...)
    sndr_rows: dict      # RC scale: least SNDR in dB
    window: tuple        # lowest and highest integrator output, volts
    area_um2: float


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(key, f"{value!r} is not a finite number")
    return float(value)


def read_limits(path):
    """Corners, SNDR rows, swing window and area row of a locked limits file."""
    data = corner_table.load(path)
    named = [(corner.name, corner.vdd) for corner in corner_table.from_limits(data)]

    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}

    def bound(name, side):
        if name not in rows:
            raise StudyError(f"spec.{name}", "missing")
        return _number(rows[name].get(side), f"spec.{name}.{side}")

    sndr_rows = {1.0: bound("peak_sndr", "min")}
    scales = rows.get("rc_spread", {}).get("at", {}).get("rc_scale")
    if not isinstance(scales, list) or not scales:
        raise StudyError("spec.rc_spread.at.rc_scale", "missing or empty")
    for index, scale in enumerate(scales):
        sndr_rows[_number(scale, f"spec.rc_spread.at.rc_scale[{index}]")] = bound("rc_spread", "min")
    window = (bound("integrator_swing_low", "min"), bound("integrator_swing_high", "max"))
    if not window[0] < window[1]:
        raise StudyError("spec.integrator_swing_high.max", f"{window[1]} is not above the low limit {window[0]}")
    return Limits(tuple(named), sndr_rows, window, bound("area", "max"))


# candidates and their loops

@dataclass(frozen=True)
class Candidate:
    gain: float
    optimised: bool

    @property
    def label(self):
        return f"{self.gain:.1f} {'opt' if self.optimised else 'dc'}"


def candidates(gains=OUT_OF_BAND_GAINS):
    return [Candidate(gain, optimised) for gain in gains for optimised in (False, True)]


@lru_cache(maxsize=None)
def prototype(candidate):
    return conversion.pydsm_prototype(OSR, candidate.gain, candidate.optimised)


def conversion_of(candidate, gains, form="half"):
    return conversion.convert(prototype(candidate), form, NOMINAL_WT, gains=tuple(gains))


def loop(candidate, gains, form="half", summer_wt=NOMINAL_WT):
    """The converted loop; a summer pole off nominal keeps the coefficients converted for nominal."""
    converted = conversion_of(candidate, gains, form).loop
    return converted if summer_wt == NOMINAL_WT else replace(converted, summer_wt=summer_wt)


def cases(bins, rc_scales, corners, level_dbfs=LEVEL_DBFS):
    amplitude = 10 ** (level_dbfs / 20)
    return tuple(behavioural.Case(tone_bin=bin, amplitude=amplitude, rc_scale=scale, vdd=vdd)
                 for scale in rc_scales for _, vdd in corners for bin in bins)


# the design's passives

def resonator_ohms(loop, design):
    """The resonator resistance of one half that the loop asks for, k1 r1 / g."""
    return loop.k1 * design.r1 / loop.g


def tee_ohms(arm, shunt):
    """The resistance of one half of two arms a half and the shunt joining the halves."""
    return 2 * arm + 2 * arm ** 2 / shunt


def resonator_error(loop, design):
    """Relative error of the passives' T-network against the loop's resonator; 0 for a plain resistor."""
    tee = (design.resonator_arm, design.resonator_shunt)
    if tee == (None, None):
        return 0.0
    if None in tee:
        raise StudyError("passives.resonator_arm", "the T-network needs both its arms and its shunt")
    if not loop.g:
        raise StudyError("passives.resonator_arm", "the loop has no resonator for the T-network")
    return tee_ohms(*tee) / resonator_ohms(loop, design) - 1


def design_passives(loop, path, kit):
    """The behavioural passives of a passives file, refused unless drawn for the kit and the loop's own resonator."""
    drawn, values, _, _ = passives.read(path)
    if drawn != kit:
        raise StudyError("passives.kit", f"{path} is drawn for {drawn!r}, not {kit!r}")
    found = passives.behavioural_passives(values)
    error = resonator_error(loop, found)
    if abs(error) > RESONATOR_TOLERANCE:
        raise StudyError("passives.resonator", f"the T-network of {path} is {error:+.3g} off the loop's"
                                               f" {resonator_ohms(loop, found):.6g} ohms")
    return found


def passives_for(loop, design):
    """The design's passives on another loop of the study.

    Every resistor and the T-network's arms are kept, and the shunt is derived again for the
    loop's own resonator, because the design's shunt gives the design loop's alone. A loop
    without a resonator gets no T-network.
    """
    if not isinstance(design, behavioural.Passives):
        raise StudyError("passives", f"{design!r} is not a behavioural.Passives")
    if not loop.g:
        return replace(design, resonator_arm=None, resonator_shunt=None)
    if design.resonator_arm is None:
        return design
    return replace(design, resonator_shunt=tee_shunt(resonator_ohms(loop, design), design.resonator_arm))


def design_candidate(converted, gains=OUT_OF_BAND_GAINS):
    """The study's prototype and integrator gains that give a converted loop, such as a specification's."""
    prototype, given = converted.prototype, converted.loop
    candidate = Candidate(round(prototype.out_of_band_gain(), 1), prototype.zero_angle() > 0)
    if candidate not in candidates(gains):
        raise StudyError("prototype", f"out-of-band gain {prototype.out_of_band_gain():.4g}"
                                      f" {'with' if candidate.optimised else 'without'} the optimised zero"
                                      " is not one of the study's prototypes")
    scaled = (float(given.k1), float(given.k2))
    ours = loop(candidate, scaled, converted.form)
    for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g", "summer_wt"):
        if not math.isclose(getattr(ours, name), getattr(given, name), rel_tol=1e-9, abs_tol=1e-15):
            raise StudyError(f"loop.{name}", f"{getattr(given, name)!r} is not the study's"
                                             f" {getattr(ours, name)!r} for {candidate.label}")
    if (ours.main, ours.kb_pulse) != (given.main, given.kb_pulse):
        raise StudyError("loop.dac_pulses", f"{given.main} and {given.kb_pulse} are not the study's")
    return candidate, scaled


# one batch of simulations

@dataclass(frozen=True)
class Job:
    candidate: Candidate
    gains: tuple
    cases: tuple
    passives: behavioural.Passives
    summer_wt: float = NOMINAL_WT
    form: str = "half"
    clip: bool = True


@dataclass
class Outcome:
    job: Job
    sndr_db: np.ndarray      # (cases,)
    swing: np.ndarray        # (cases, 4, 2), volts
    clipped: np.ndarray      # (cases,), half periods in which an output reached a clip level
    seconds: float


def run_job(job):
    """Simulate one batch and keep only what the study reads, so little crosses between processes."""
    if not isinstance(job.passives, behavioural.Passives):
        raise StudyError("passives", f"{job.passives!r} is not a behavioural.Passives")
    start = time.perf_counter()
    model = behavioural.Model(loop(job.candidate, job.gains, job.form, job.summer_wt), passives=job.passives,
                              clip=job.clip)
    result = behavioural.simulate(model, list(job.cases))
    sndr = np.array([spectrum.estimate(bits.astype(float), case.tone_bin, settle=0)["sndr_db"]
                     for bits, case in zip(result.bits, job.cases)])
    return Outcome(job, sndr, result.swing.copy(), result.fine_intervals.copy(), time.perf_counter() - start)


# swing scaling

def excursions(swing, vdd):
    """Upward and downward excursion of each integrator around vdd/2 in DAC units, shape (cases, 2, 2).

    Both halves count. x in DAC units scales with vdd, so one ideal run stands for every corner.
    """
    swing = np.asarray(swing, float)
    vdd = np.asarray(vdd, float)[:, None]
    up = (swing[:, :, 1] - vdd / 2) / vdd
    down = (vdd / 2 - swing[:, :, 0]) / vdd
    first = np.stack([up[:, :2].max(axis=1), down[:, :2].max(axis=1)], axis=1)
    second = np.stack([up[:, 2:].max(axis=1), down[:, 2:].max(axis=1)], axis=1)
    return np.stack([first, second], axis=1)


def allowed_excursion(limits, margin=SWING_MARGIN):
    """Largest upward and downward excursion in DAC units that keeps the margin to the window at every corner.

    The window is fixed in volts while the common mode is vdd/2, so the high side binds at the
    highest vdd and the low side at the lowest.
    """
    low, high = limits.window
    up = min((high - margin - vdd / 2) / vdd for _, vdd in limits.corners)
    down = min((vdd / 2 - low - margin) / vdd for _, vdd in limits.corners)
    if up <= 0 or down <= 0:
        raise StudyError("swing_margin", f"{margin} V leaves no room inside the window {low} to {high} V")
    return up, down


def scale_gains(reference, excursion, allowed):
    """k1 and k2 that bring the largest excursion of each integrator to the allowed one.

    excursion holds the largest (up, down) of each integrator at the reference gains. x1 scales
    as k1 and x2 as k1 k2, while the loop itself doesn't change.
    """
    excursion = np.asarray(excursion, float)
    if excursion.shape != (2, 2) or not np.all(np.isfinite(excursion)) or np.any(excursion <= 0):
        raise StudyError("excursion", f"{excursion.tolist()} is not two positive finite pairs")
    factors = [min(allowed[0] / up, allowed[1] / down) for up, down in excursion]
    return float(reference[0] * factors[0]), float(reference[1] * factors[1] / factors[0])


def gains_from(outcomes, limits, margin=SWING_MARGIN):
    """k1, k2 and the largest excursions at the reference gains, over every case of the ideal runs."""
    swing = np.concatenate([outcome.swing for outcome in outcomes])
    vdd = [case.vdd for outcome in outcomes for case in outcome.job.cases]
    references = {outcome.job.gains for outcome in outcomes}
    if len(references) != 1 or any(outcome.job.clip for outcome in outcomes):
        raise StudyError("scaling", "the ideal runs must share one pair of gains and run without clipping")
    largest = excursions(swing, vdd).max(axis=0)
    return scale_gains(references.pop(), largest, allowed_excursion(limits, margin)), largest


# passive area

def capacitor_area(farads):
    return farads / MIM_F_PER_UM2


def resistor_area(ohms):
    """res_high_po in strips of at most STRIP_UM at the precision-resistor pitch, a contact head at each end."""
    if not ohms > 0:
        raise StudyError("resistor", f"{ohms!r} ohms is not positive")
    length = ohms / SHEET_OHMS * RESISTOR_WIDTH_UM
    pitch = RESISTOR_WIDTH_UM + RESISTOR_SPACING_UM
    strips = math.ceil(length / STRIP_UM)
    return (length + 2 * CONTACT_HEAD_UM * strips) * pitch


def tee_shunt(ohms, arm=TEE_ARM_OHMS):
    """The resistor joining the middle nodes of both halves' T-networks, for a resistance of `ohms` a half.

    Its centre is a virtual ground for the differential signal, so each half sees half of it:
    ohms = 2 arm + arm^2 / (shunt / 2).
    """
    if not ohms > 2 * arm:
        raise StudyError("resonator", f"{ohms:.4g} ohms can't be made with two {arm:.4g} ohm arms")
    return 2 * arm ** 2 / (ohms - 2 * arm)


@dataclass(frozen=True)
class Area:
    capacitors: float
    resistors: float
    resonator: float         # plain resonator resistors, both halves
    tee: float               # the same as T-networks with their shared shunt
    resonator_ohms: float    # each half; 0 without the optimised zero
    shunt_ohms: float

    @property
    def plain_total(self):
        return self.capacitors + self.resistors + self.resonator

    @property
    def total(self):
        return self.capacitors + self.resistors + self.tee


def passive_area(loop, design, fs_hz=FS_HZ):
    """MIM capacitors, main resistors (input, DAC, second input) and the resonator, two halves each, in um^2.

    The T-network takes the design's arms, or TEE_ARM_OHMS when the design has a plain resonator.
    """
    if not isinstance(design, behavioural.Passives):
        raise StudyError("passives", f"{design!r} is not a behavioural.Passives")
    period = 1 / fs_hz
    c1 = period / (loop.k1 * design.r1)
    c2 = period / (loop.k2 * design.r2)
    capacitors = 2 * (capacitor_area(c1) + capacitor_area(c2))
    resistors = 2 * (2 * resistor_area(design.r1) + resistor_area(design.r2))
    if not loop.g:
        return Area(capacitors, resistors, 0.0, 0.0, 0.0, 0.0)
    ohms = period / (loop.g * c1)
    arm = TEE_ARM_OHMS if design.resonator_arm is None else design.resonator_arm
    shunt = tee_shunt(ohms, arm)
    tee = 4 * resistor_area(arm) + resistor_area(shunt)
    return Area(capacitors, resistors, 2 * resistor_area(ohms), tee, ohms, shunt)


# the table of points

POINT_FIELDS = [
    ("gain", "f8"), ("optimised", "?"), ("rc_scale", "f8"), ("corner", "U16"), ("summer_wt", "f8"),
    ("sndr_db", "f8"), ("median_db", "f8"), ("worst_bin", "i8"),
    ("swing_low", "f8"), ("swing_high", "f8"), ("clipped", "i8"), ("area_um2", "f8"),
]
PICK_FIELDS = ("gain", "optimised", "rc_scale", "corner", "summer_wt", "sndr_db",
               "swing_low", "swing_high", "clipped", "area_um2")


def points(outcomes, limits, areas):
    """One row per candidate, RC scale, corner and summer pole, judged by its worst tone bin.

    areas maps each candidate to its passive area in um^2.
    """
    names = {vdd: name for name, vdd in limits.corners}
    rows = []
    for outcome in outcomes:
        job = outcome.job
        groups = {}
        for index, case in enumerate(job.cases):
            groups.setdefault((case.rc_scale, names[case.vdd]), []).append(index)
        for (scale, corner), indices in groups.items():
            sndr = outcome.sndr_db[indices]
            worst = int(np.argmin(sndr))
            rows.append((job.candidate.gain, job.candidate.optimised, scale, corner, job.summer_wt,
                         sndr[worst], float(np.median(sndr)), job.cases[indices[worst]].tone_bin,
                         float(outcome.swing[indices, :, 0].min()), float(outcome.swing[indices, :, 1].max()),
                         int(outcome.clipped[indices].sum()), areas[job.candidate]))
    return np.array(rows, dtype=POINT_FIELDS)


def as_table(rows):
    """A structured array of points from a structured array or a list of dicts, checked field by field."""
    if isinstance(rows, np.ndarray) and rows.dtype.names:
        missing = [name for name in PICK_FIELDS if name not in rows.dtype.names]
        if missing:
            raise StudyError(missing[0], "missing from the table")
        return rows
    if not isinstance(rows, (list, tuple)):
        raise StudyError("table", f"{type(rows).__name__} is neither a list of rows nor a structured array")
    dtype = [(name, kind) for name, kind in POINT_FIELDS if name in PICK_FIELDS]
    records = []
    for index, row in enumerate(rows):
        if not isinstance(row, dict):
            raise StudyError(f"table[{index}]", f"{row!r} is not a row of named values")
        for name in PICK_FIELDS:
            if name not in row:
                raise StudyError(f"table[{index}].{name}", "missing")
        records.append(tuple(row[name] for name in PICK_FIELDS))
    try:
        return np.array(records, dtype=dtype)
    except (TypeError, ValueError) as problem:
        raise StudyError("table", f"a value is not of its field's kind ({problem})") from None


def sndr_row(limits, rc_scale):
    for scale, least in limits.sndr_rows.items():
        if abs(scale - rc_scale) <= 1e-9:
            return least
    raise StudyError("rc_scale", f"{rc_scale} has no SNDR row (rows at {sorted(limits.sndr_rows)})")


def sndr_margins(table, limits):
    return np.array([row["sndr_db"] - sndr_row(limits, row["rc_scale"]) for row in table])


def swing_margins(table, limits):
    low, high = limits.window
    return np.minimum(table["swing_low"] - low, high - table["swing_high"])


def _check(table, limits):
    table = as_table(table)
    if table.size == 0:
        raise StudyError("table", "is empty, so there is nothing to pick from")
    for name in ("gain", "rc_scale", "summer_wt", "sndr_db", "swing_low", "swing_high", "area_um2"):
        bad = np.flatnonzero(~np.isfinite(table[name].astype(float)))
        if bad.size:
            raise StudyError(f"table[{bad[0]}].{name}", f"{table[name][bad[0]]} is not a finite number")
    bad = np.flatnonzero(table["clipped"] < 0)
    if bad.size:
        raise StudyError(f"table[{bad[0]}].clipped", f"{table['clipped'][bad[0]]} is negative")
    bad = np.flatnonzero(table["area_um2"] <= 0)
    if bad.size:
        raise StudyError(f"table[{bad[0]}].area_um2", f"{table['area_um2'][bad[0]]} is not positive")
    corners = {name for name, _ in limits.corners}
    for index, row in enumerate(table):
        if row["corner"] not in corners:
            raise StudyError(f"table[{index}].corner", f"{str(row['corner'])!r} is not one of {sorted(corners)}")
        sndr_row(limits, row["rc_scale"])

    # every prototype on the same grid of points, each point once, one area
    grids = {}
    for index, row in enumerate(table):
        key = (float(row["gain"]), bool(row["optimised"]))
        point = (float(row["rc_scale"]), str(row["corner"]), float(row["summer_wt"]))
        grid, area = grids.setdefault(key, (set(), float(row["area_um2"])))
        if point in grid:
            raise StudyError(f"table[{index}]", f"point {point} of prototype {key} appears twice")
        if float(row["area_um2"]) != area:
            raise StudyError(f"table[{index}].area_um2", f"prototype {key} has more than one area")
        grid.add(point)
    first = next(iter(grids.values()))[0]
    for key, (grid, _) in grids.items():
        if grid != first:
            raise StudyError("table", f"prototype {key} lacks points {sorted(first - grid)} "
                                      f"or adds {sorted(grid - first)}")
    return table


@dataclass(frozen=True)
class Score:
    gain: float
    optimised: bool
    sndr_margin_db: float    # worst over the prototype's points
    swing_margin_v: float
    clipped: int
    area_um2: float
    rejected: str            # why it can't be picked; empty if it can

    @property
    def eligible(self):
        return not self.rejected

    @property
    def meets(self):
        """Eligible, and every point on or above its SNDR row."""
        return self.eligible and self.sndr_margin_db >= 0

    @property
    def candidate(self):
        return Candidate(self.gain, self.optimised)


def rank(table, limits, area_share=AREA_SHARE):
    """Every prototype's score, best first.

    A prototype is eligible when its worst swing margin is not negative, no output reached a
    clip level and its passives take at most area_share of the area row. Eligible prototypes
    rank by their worst SNDR margin to the row of each point, higher first, and an exact tie
    goes to the smaller area, then the larger swing margin.
    """
    table = _check(table, limits)
    sndr = sndr_margins(table, limits)
    swing = swing_margins(table, limits)
    area_limit = area_share * limits.area_um2
    scores = []
    keys = list(dict.fromkeys((float(g), bool(o)) for g, o in zip(table["gain"], table["optimised"])))
    for gain, optimised in keys:
        mine = (table["gain"] == gain) & (table["optimised"] == optimised)
        clipped = int(table["clipped"][mine].sum())
        area = float(table["area_um2"][mine][0])
        reasons = []
        if swing[mine].min() < 0:
            reasons.append(f"swing margin {swing[mine].min() * 1e3:.1f} mV")
        if clipped:
            reasons.append(f"{clipped} clipped half periods")
        if area > area_limit:
            reasons.append(f"area {area:.0f} um^2 over {area_limit:.0f}")
        scores.append(Score(gain, optimised, float(sndr[mine].min()), float(swing[mine].min()), clipped, area,
                            ", ".join(reasons)))
    return sorted(scores, key=lambda s: (not s.eligible, -s.sndr_margin_db, s.area_um2, -s.swing_margin_v))


def pick(table, limits, area_share=AREA_SHARE):
    """The best eligible prototype of rank(), or a StudyError that gives every prototype's reason."""
    ranking = rank(table, limits, area_share)
    if not ranking[0].eligible:
        reasons = "; ".join(f"{Candidate(s.gain, s.optimised).label}: {s.rejected}" for s in ranking)
        raise StudyError("table", f"no prototype can be picked ({reasons})")
    return ranking[0]


# overload

def overload_level(levels_dbfs, worst_db, clipped, drop_db=OVERLOAD_DROP_DB):
    """The lowest level at which the loop is overloaded, or None if the sweep holds none.

    A level is overloaded when an output reached a clip level there, or when it lies above the
    level of the worst-bin peak and its worst bin is more than drop_db below that peak.
    """
    levels = np.asarray(levels_dbfs, float)
    worst = np.asarray(worst_db, float)
    clipped = np.asarray(clipped)
    if levels.size == 0 or not levels.shape == worst.shape == clipped.shape:
        raise StudyError("sweep", f"{levels.size} levels, {worst.size} SNDR values and {clipped.size} clip counts")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(worst))):
        raise StudyError("sweep", "levels and SNDR values must be finite")
    if np.any(np.diff(levels) <= 0):
        raise StudyError("sweep", "levels must rise")
    peak = int(np.argmax(worst))
    for index, level in enumerate(levels):
        if clipped[index] > 0 or (index > peak and worst[index] < worst[peak] - drop_db):
            return float(level)
    return None
