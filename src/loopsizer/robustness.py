"""Robustness of the behavioural loop: Monte Carlo, DAC jitter, power-up and overload recovery.

Every study runs the model at -3 dBFS on fixed tone bins and seeds, from a Model of the loop
on the design's passives. A seed's resistor and capacitor draws come from the model's own generator,
and its comparator offset and op-amp gains from a second stream of the same seed, drawn here.
Settling and recovery are read with one rule: a trace has settled at the first period from
which it stays inside its band to the end of the record.
"""

import math
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from loopsizer import behavioural, conversion, spectrum
from loopsizer.errors import KeyedError

SETTLE = behavioural.SETTLE
POINTS = behavioural.POINTS
AMPLITUDE = 10 ** (-3 / 20)
OVERLOAD = 10 ** (3 / 20)
OVERLOAD_PERIODS = 200
JITTER_S = 30e-12
MONTE_CARLO_SEEDS = tuple(range(40))

# settling and recovery limits
CM_TOLERANCE_V = 0.01
SNDR_TOLERANCE_DB = 1.0
SWING_MARGIN = 0.1
RECORD_STARTS = (0, 16, 32, 64, 128, 256)
RECOVERY_PHASES = 64

# The tone is carried by the first two states of the model (cos, sin), so scaling both
# changes its amplitude and keeps its phase.
TONE_STATES = behavioural.TONE_STATES

# Comparator offset and op-amp gains come from this child of the case's seed sequence. The
# model draws R and C from the root sequence, so the two sets are independent.
DRAW_STREAM = 1

# The summer's gains are scaled for a noise gain near 2 (R3), so one DAC level at the summer
# output is about vdd/2 at the comparator. Provisional until the summer cell exists.
SUMMER_VOLTS_PER_LEVEL = 0.5


class RobustnessError(KeyedError):
    """A study input that can't be used; the message names it."""


@dataclass(frozen=True)
class Gaussian:
    name: str
    mean: float
    sigma: float
    unit: str
    per: str

    def __post_init__(self):
        for key in ("mean", "sigma"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RobustnessError(f"{self.name}.{key}", f"{value!r} is not a finite number")
        if self.sigma < 0:
            raise RobustnessError(f"{self.name}.sigma", f"{self.sigma!r} is negative")


# distributions of the Monte Carlo
R_MISMATCH = Gaussian("resistor mismatch", 0.0, 0.01, "relative", "each resistor")
C_MISMATCH = Gaussian("capacitor mismatch", 0.0, 0.002, "relative", "each capacitor")

# A StrongARM comparator's input offset is a few mV sigma. We take 5 mV, the top of that
# range, until the comparator bench gives its own 40-sample sigma.
COMPARATOR_OFFSET = Gaussian("comparator offset", 0.0, 5e-3, "V", "each seed")

# The 40 tt samples of the signed-off op-amp's Monte Carlo have a mean of 60.41 dB and a
# sigma of 0.15 dB, worst 60.09 dB. Transistor-level draws of the comparator and summer
# cells replace these spreads once the cells exist.
OPAMP_GAIN = Gaussian("op-amp DC gain", 60.41, 0.15, "dB", "each seed and op-amp")

DISTRIBUTIONS = (R_MISMATCH, C_MISMATCH, COMPARATOR_OFFSET, OPAMP_GAIN)


@dataclass(frozen=True)
class Draw:
    seed: int
    offset_v: float
    gains_db: tuple

    def offset(self, vdd=1.8):
        """The comparator offset in DAC levels at the summer output."""
        return self.offset_v / (SUMMER_VOLTS_PER_LEVEL * vdd)


@dataclass(frozen=True)
class Sample:
    draw: Draw
    sndr_db: float
    swing: np.ndarray               # (4, 2): lowest and highest of o1a, o1b, o2a, o2b
    fine_intervals: int
    ntf_change_db: float            # in-band noise power gain of the exact DT loop against the nominal
    elements: dict                  # the model's own R and C draws, relative


@dataclass(frozen=True)
class Jitter:
    tone_bins: tuple
    clean_db: tuple
    jittered_db: tuple
    clean_noise: float              # power means over the bins, in full-scale units
    jittered_noise: float
    predicted_noise: float          # eq. 3-14 from each run's own DAC transitions
    tone: float


@dataclass(frozen=True)
class PowerUp:
    tone_bin: int
    cm_periods: object              # int, or None when the common mode never settles
    swing_periods: object
    sndr_db: float
    nominal_db: float
    first_parting: object           # first period whose bit differs from the run from rest
    phases: int


@dataclass(frozen=True)
class Recovery:
    tone_bin: int
    starts: tuple
    nominal_db: tuple               # ensemble SNDR of the run without overload, per record start
    recovered_db: tuple
    recovered_after: object         # record start from which every later start is within the limit
    swing_periods: object           # worst over phases, None if one never settles
    cm_periods: object
    clipped: int                    # phases whose +3 dBFS period reached a clip level
    clip_sides: tuple               # (integrator 1, integrator 2) reached low, high
    fine_intervals: int             # most finely stepped half periods of one phase at +3 dBFS
    overload_seconds: float         # worker time of every +3 dBFS run of the study


# input checks

def _finite(key, value, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise RobustnessError(key, f"{value!r} is not a finite number")
    if least is not None and value < least:
        raise RobustnessError(key, f"{value!r} is under {least}")
    return float(value)


def _whole(key, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise RobustnessError(key, f"{value!r} is not a whole number of at least {least}")
    return int(value)


def _seeds(seeds):
    seeds = tuple(seeds) if seeds is not None else ()
    if not seeds:
        raise RobustnessError("seeds", "the list is empty")
    for seed in seeds:
        _whole("seeds", seed, 0)
    if len(set(seeds)) != len(seeds):
        raise RobustnessError("seeds", f"{list(seeds)} repeats a seed")
    return tuple(int(seed) for seed in seeds)


def _model_bins(tone_bins, points):
    """Tone bins of a points-long record as bins of the model's 4096-point grid."""
    points = _whole("points", points, 1)
    if POINTS % points:
        raise RobustnessError("points", f"{points} does not divide the model's {POINTS}-point grid")
    tone_bins = tuple(tone_bins) if tone_bins is not None else ()
    if not tone_bins:
        raise RobustnessError("tone_bins", "the list is empty")
    try:
        checked = tuple(spectrum.checked_bin(tone_bin, points) for tone_bin in tone_bins)
    except ValueError as error:
        raise RobustnessError("tone_bins", str(error)) from None
    return checked, tuple(tone_bin * (POINTS // points) for tone_bin in checked)


def circuit_model(loop, passives):
    """The loop on its passives with the clip levels on, as in the circuit."""
    if not isinstance(loop, conversion.Loop):
        raise RobustnessError("loop", f"{type(loop).__name__} is not a Loop")
    if not isinstance(passives, behavioural.Passives):
        raise RobustnessError("passives", f"{type(passives).__name__} is not a behavioural.Passives")
    return behavioural.Model(loop, passives=passives, clip=True)


def as_model(design, **changes):
    """The Model with changes; a bare Loop carries no passives and is refused."""
    if isinstance(design, behavioural.Model):
        return replace(design, **changes)
    raise RobustnessError("model", f"{type(design).__name__} is not a Model; circuit_model() builds one")


# draws and picks

def draw(seed, offset=COMPARATOR_OFFSET, gain=OPAMP_GAIN):
    """Comparator offset and the two op-amp gains of one seed, in that order."""
    seed = _whole("seed", seed, 0)
    generator = np.random.default_rng(np.random.SeedSequence(seed, spawn_key=(DRAW_STREAM,)))
    values = generator.standard_normal(3)
    return Draw(seed, offset.mean + offset.sigma * float(values[0]),
                tuple(gain.mean + gain.sigma * float(value) for value in values[1:]))


def monte_carlo_model(design, sample):
    """The model of one seed: element mismatch on, and the seed's gain on each op-amp."""
    model = as_model(design, r_mismatch=R_MISMATCH.sigma, c_mismatch=C_MISMATCH.sigma)
    opamps = tuple(replace(opamp, dc_gain=10 ** (gain / 20)) for opamp, gain in zip(model.opamps, sample.gains_db))
    return replace(model, opamps=opamps)


def worst_index(values):
    """Index of the lowest value; the first of equal ones."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise RobustnessError("values", "the list is empty")
    if np.any(np.isnan(values)):
        raise RobustnessError("values", "a value is NaN")
    return int(np.argmin(values))


def summary(values):
    """Least, 5th percentile (linear between order statistics), median and greatest."""
    values = np.asarray(values, float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise RobustnessError("values", "empty, or a value is NaN")
    return {"min": float(values.min()), "p5": float(np.percentile(values, 5)),
            "median": float(np.median(values)), "max": float(values.max())}


# the settling rule

def settled_from(trace, low, high):
    """First index from which every later value lies in [low, high], or None if the last does not.

    A 2-D trace has one column a channel, and every channel must be inside.
    """
    values = np.asarray(trace, float)
    if values.ndim not in (1, 2) or values.shape[0] == 0:
        raise RobustnessError("trace", f"shape {values.shape} is not a non-empty trace")
    if np.any(np.isnan(values)):
        raise RobustnessError("trace", "a value is NaN")
    inside = (values >= low) & (values <= high)
    if inside.ndim == 2:
        inside = inside.all(axis=1)
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return int(outside[-1]) + 1 if outside.size else 0


def envelope(reference, margin=SWING_MARGIN):
    """Band of each channel: its range in the reference, widened on each side by margin times its span."""
    reference = np.asarray(reference, float)
    low = reference.min(axis=0)
    high = reference.max(axis=0)
    span = high - low
    return low - margin * span, high + margin * span


def _common_mode(outputs):
    return np.stack([(outputs[..., 0] + outputs[..., 1]) / 2, (outputs[..., 2] + outputs[..., 3]) / 2], axis=-1)


def _differential(outputs):
    return np.stack([outputs[..., 0] - outputs[..., 1], outputs[..., 2] - outputs[..., 3]], axis=-1)


def _figures(bits, tone_bin, points):
    return spectrum.estimate(bits.astype(float), tone_bin, settle=0, points=points, bits=True)


def _sndr(bits, tone_bin, points):
    return _figures(bits, tone_bin, points)["sndr_db"]


def _ensemble_db(tones, noises):
    return 10 * math.log10(np.mean(tones)) - 10 * math.log10(np.mean(noises))


def _scale_tone(final, cases, factor):
    """The state with the tone's amplitude scaled; its phase is kept."""
    state = np.array(final, float)
    columns = list(TONE_STATES)
    amplitude = np.hypot(state[:, columns[0]], state[:, columns[1]])
    expected = np.array([case.amplitude for case in cases])
    if not np.allclose(amplitude, expected, rtol=1e-6, atol=1e-12):
        raise RobustnessError("final", f"states {columns} do not hold the tone of the cases")
    state[:, columns] *= factor
    return state


# workers

def _map(function, jobs, workers):
    workers = _whole("workers", workers, 1)
    if workers == 1 or len(jobs) == 1:
        return [function(*job) for job in jobs]

    # Spawned workers read the thread limits before they import numpy.
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    os.environ["OMP_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        return list(pool.map(function, *zip(*jobs)))


def _groups(count, workers, per_worker=1):
    """Indices 0 to count - 1 dealt round into at most workers * per_worker groups."""
    workers = _whole("workers", workers, 1)
    parts = min(workers * per_worker, count)
    return [list(range(index, count, parts)) for index in range(parts)]


def _run_bins(model, cases, settle, points, tone_bins):
    result = behavioural.simulate(model, cases, samples=settle + points, settle=settle)
    return [_sndr(bits, tone_bin, points) for bits, tone_bin in zip(result.bits, tone_bins)], result


def _bins_job(model, cases, settle, points, tone_bins):
    sndr, _ = _run_bins(model, cases, settle, points, tone_bins)
    return sndr


def sndr_over_bins(design, tone_bins=spectrum.TONE_BINS, amplitude=AMPLITUDE, *, seed=0, offset=0.0,
                   phases=(0.0,), points=POINTS, settle=SETTLE, workers=1):
    """SNDR from rest of each tone bin at each tone phase, as (phases, bins)."""
    model = as_model(design)
    amplitude = _finite("amplitude", amplitude, 0)
    bins, model_bins = _model_bins(tone_bins, points)
    phases = [_finite("phases", phase) for phase in phases]
    if not phases:
        raise RobustnessError("phases", "the list is empty")
    groups = _groups(len(phases), workers)
    jobs = [(model, behavioural.batch(tone_bin=list(model_bins) * len(group), amplitude=amplitude,
                                      seed=_whole("seed", seed, 0), offset=_finite("offset", offset),
                                      phase=[phases[k] for k in group for _ in bins]),
             settle, points, list(bins) * len(group)) for group in groups]
    table = np.empty((len(phases), len(bins)))
    for group, sndr in zip(groups, _map(_bins_job, jobs, workers)):
        table[group] = np.reshape(sndr, (len(group), len(bins)))
    return table


# Monte Carlo

def _inband_noise_gain(model, case, points):
    """Mean |NTF|^2 over the band on half-bin points.

    The tone's two states are a pole pair of the exact DT loop at the tone bin, so the case is
    taken without a tone and the points fall between bins.
    """
    edge = spectrum.band_edge(points)
    omega = 2 * math.pi * (np.arange(edge) + 0.5) / points
    quiet = replace(case, tone_bin=0, amplitude=0.0)
    return float(np.mean(np.abs(behavioural.ntf_response(model, quiet, omega)) ** 2))


def _seed_job(model, case, settle, points, tone_bin):
    result = behavioural.simulate(model, [case], samples=settle + points, settle=settle)
    gain = _inband_noise_gain(model, case, points)

    # the model draws these itself; read back so the worst seed can be reported
    elements = behavioural.element_draws(model, case)
    return _sndr(result.bits[0], tone_bin, points), result.swing[0], int(result.fine_intervals[0]), gain, elements


def monte_carlo(design, seeds=MONTE_CARLO_SEEDS, tone_bin=spectrum.BENCH_BIN, amplitude=AMPLITUDE, *,
                points=POINTS, settle=SETTLE, vdd=1.8, workers=1):
    """One batch a seed, because the op-amp gains belong to the model and differ by seed."""
    seeds = _seeds(seeds)
    amplitude = _finite("amplitude", amplitude, 0)
    (record_bin,), (model_bin,) = _model_bins((tone_bin,), points)
    base = as_model(design)
    nominal = _inband_noise_gain(base, behavioural.Case(model_bin, amplitude, vdd=vdd), points)

    draws = [draw(seed) for seed in seeds]
    jobs = [(monte_carlo_model(base, sample),
             behavioural.Case(model_bin, amplitude, seed=sample.seed, vdd=vdd, offset=sample.offset(vdd)),
             settle, points, record_bin) for sample in draws]
    samples = []
    for sample, (sndr, swing, fine, gain, elements) in zip(draws, _map(_seed_job, jobs, workers)):
        samples.append(Sample(sample, sndr, swing, fine, 10 * math.log10(gain / nominal), elements))
    return samples


def worst_sample(samples):
    if not samples:
        raise RobustnessError("samples", "the list is empty")
    return samples[worst_index([sample.sndr_db for sample in samples])]


def seed_over_bins(design, sample, tone_bins=spectrum.TONE_BINS, amplitude=AMPLITUDE, *, points=POINTS,
                   settle=SETTLE, vdd=1.8):
    """SNDR of one seed's model and draws on each tone bin."""
    model = monte_carlo_model(design, sample)
    bins, model_bins = _model_bins(tone_bins, points)
    cases = behavioural.batch(tone_bin=list(model_bins), amplitude=_finite("amplitude", amplitude, 0),
                              seed=sample.seed, vdd=vdd, offset=sample.offset(vdd))
    sndr, _ = _run_bins(model, cases, settle, points, bins)
    return sndr


# jitter

def _jitter_job(model, cases, settle, points, tone_bins):
    sndr, result = _run_bins(model, cases, settle, points, tone_bins)
    figures = [_figures(bits, tone_bin, points) for bits, tone_bin in zip(result.bits, tone_bins)]
    edge = spectrum.band_edge(points)

    # a late main DAC edge adds (old - new) delay / T of a DAC level to the input (eq. 3-14)
    predicted = []
    for bits, tone_bin in zip(result.bits, tone_bins):
        step = np.diff(bits.astype(float))
        variance = np.mean(step ** 2) * (model.jitter_s * model.fs_hz) ** 2
        noise_bins = sum(1 for k in range(spectrum.FIRST_NOISE_BIN, edge + 1) if abs(k - tone_bin) > 1)
        predicted.append(variance * 4 * noise_bins / points)
    return sndr, [figure["inband_noise"] for figure in figures], [10 ** (figure["tone_dbfs"] / 10)
                                                                   for figure in figures], predicted


def jitter(design, tone_bins=spectrum.TONE_BINS, amplitude=AMPLITUDE, jitter_s=JITTER_S, *, seed=0,
           points=POINTS, settle=SETTLE, workers=1):
    """Every bin with the DAC edges jittered and without, one batch each."""
    jitter_s = _finite("jitter_s", jitter_s, 0)
    amplitude = _finite("amplitude", amplitude, 0)
    bins, model_bins = _model_bins(tone_bins, points)
    base = as_model(design)
    cases = behavioural.batch(tone_bin=list(model_bins), amplitude=amplitude, seed=_whole("seed", seed, 0))
    jobs = [(replace(base, jitter_s=0.0), cases, settle, points, bins),
            (replace(base, jitter_s=jitter_s), cases, settle, points, bins)]
    (clean, clean_noise, tones, _), (jittered, jittered_noise, _, predicted) = _map(_jitter_job, jobs, workers)
    return Jitter(bins, tuple(clean), tuple(jittered), float(np.mean(clean_noise)), float(np.mean(jittered_noise)),
                  float(np.mean(predicted)), float(np.mean(tones)))


# power-up

def _phase_cases(model_bins, bins, phases, workers, **fields):
    """Cases of every bin at each of `phases` tone phases pi k / phases, dealt into jobs by phase.

    The loop is odd-symmetric, and a run that clips or starts from 0 V loses the one asymmetry of
    a start from rest, so a phase and the phase pi away give mirror-image bit streams. The phases
    therefore span half a turn.
    """
    angles = [math.pi * k / phases for k in range(phases)]
    parts = []
    for indices in _groups(phases, workers, per_worker=2):
        group = [angles[k] for k in indices]
        cases = behavioural.batch(tone_bin=list(model_bins) * len(group),
                                  phase=[angle for angle in group for _ in bins], **fields)
        parts.append((cases, list(bins) * len(group)))
    return parts


def _members(total, count, index):
    """Positions of bin `index` among `total` cases laid out bin by bin within each phase."""
    return [member for member in range(total) if member % count == index]


def _latest(values):
    return None if None in values else max(values)


def _range(trace):
    return trace.min(axis=0), trace.max(axis=0)


def _swing_settled(traces, ranges, margin=SWING_MARGIN):
    """Latest settling of the traces against the range of every reference run, widened by margin."""
    low, high = envelope(np.concatenate([np.stack(pair) for pair in ranges]), margin)
    return _latest([settled_from(trace, low, high) for trace in traces])


def _power_up_job(model, cases, settle, points, tone_bins):
    rest = behavioural.simulate(model, cases, samples=settle + points, settle=0)
    start = behavioural.simulate(model, cases, samples=settle + points, settle=0, start="zero")
    rows = []
    for index, tone_bin in enumerate(tone_bins):
        vcm = cases[index].vdd / 2
        cm = settled_from(_common_mode(start.outputs[index]), vcm - CM_TOLERANCE_V, vcm + CM_TOLERANCE_V)
        parted = np.flatnonzero(start.bits[index] != rest.bits[index])
        figures = [_figures(run.bits[index, settle:], tone_bin, points) for run in (start, rest)]
        rows.append((cm, _differential(start.outputs[index]).astype(np.float32),
                     _range(_differential(rest.outputs[index, settle:])), int(parted[0]) if parted.size else None,
                     [10 ** (figure["tone_dbfs"] / 10) for figure in figures],
                     [figure["inband_noise"] for figure in figures]))
    return rows


def power_up(design, tone_bins=spectrum.TONE_BINS, amplitude=AMPLITUDE, *, phases=1, seed=0, offset=0.0,
             points=POINTS, settle=SETTLE, workers=1):
    """Every state at 0 V with the clock running, against the run from rest, on each bin.

    Once the two runs' bits part, their SNDRs differ by the record's scatter, so each bin runs
    at `phases` tone phases and the SNDRs are the ensemble's mean tone power over its mean
    in-band noise. Settling is read at the sampling instants from period 0. The differential
    band of each integrator is its range over every run from rest of the bin after `settle`,
    widened by SWING_MARGIN of the span, because one run's range is too narrow for another
    trajectory. Settling and parting are the worst phase's.
    """
    amplitude = _finite("amplitude", amplitude, 0)
    phases = _whole("phases", phases, 1)
    bins, model_bins = _model_bins(tone_bins, points)
    model = as_model(design, clip=True)
    parts = _phase_cases(model_bins, bins, phases, workers, amplitude=amplitude, seed=_whole("seed", seed, 0),
                         offset=_finite("offset", offset))
    jobs = [(model, cases, settle, points, part_bins) for cases, part_bins in parts]
    results = [row for part in _map(_power_up_job, jobs, workers) for row in part]

    rows = []
    for index, tone_bin in enumerate(bins):
        members = [results[member] for member in _members(len(results), len(bins), index)]
        cm, traces, ranges, parted, tones, noises = zip(*members)
        tones, noises = np.array(tones), np.array(noises)
        partings = [value for value in parted if value is not None]
        swing = _swing_settled(traces, ranges)
        rows.append(PowerUp(tone_bin, _latest(cm), swing, _ensemble_db(tones[:, 0], noises[:, 0]),
                            _ensemble_db(tones[:, 1], noises[:, 1]), min(partings) if partings else None, phases))
    return rows


# overload recovery

def _recovery_job(model, cases, tone_bins, settle, periods, points, starts):
    length = max(starts) + points
    steady = behavioural.simulate(model, cases, samples=settle, settle=0)
    high = [replace(case, amplitude=case.amplitude * OVERLOAD / AMPLITUDE) for case in cases]
    clock = time.monotonic()
    overload = behavioural.simulate(model, high, samples=periods, settle=0,
                                    start=_scale_tone(steady.final, cases, OVERLOAD / AMPLITUDE))
    seconds = time.monotonic() - clock
    after = behavioural.simulate(model, cases, samples=length, settle=0,
                                 start=_scale_tone(overload.final, high, AMPLITUDE / OVERLOAD))

    # the same run without the overload, from the same state, as the nominal
    control = behavioural.simulate(model, cases, samples=periods + length, settle=0, start=steady.final)
    control_bits = control.bits[:, periods:]
    control_outputs = control.outputs[:, periods:]

    rows = []
    for index, tone_bin in enumerate(tone_bins):
        powers = []
        for bits in (after.bits, control_bits):
            figures = [_figures(bits[index, first:first + points], tone_bin, points) for first in starts]
            powers.append([10 ** (figure["tone_dbfs"] / 10) for figure in figures])
            powers.append([figure["inband_noise"] for figure in figures])
        trace = _differential(after.outputs[index]).astype(np.float32)
        reference = _range(_differential(control_outputs[index]))
        vcm = cases[index].vdd / 2
        cm = settled_from(_common_mode(after.outputs[index]), vcm - CM_TOLERANCE_V, vcm + CM_TOLERANCE_V)
        reached_low = overload.swing[index, :, 0] <= model.clip_margin + 1e-9
        reached_high = overload.swing[index, :, 1] >= cases[index].vdd - model.clip_margin - 1e-9
        rows.append((*powers, trace, reference, cm, reached_low, reached_high, int(overload.fine_intervals[index])))
    return rows, seconds


def recovery(design, tone_bins=spectrum.TONE_BINS, *, phases=RECOVERY_PHASES, starts=RECORD_STARTS,
             overload_periods=OVERLOAD_PERIODS, points=POINTS, settle=SETTLE, tolerance_db=SNDR_TOLERANCE_DB,
             workers=1):
    """+3 dBFS for overload_periods after settle periods at -3 dBFS, then -3 dBFS again.

    One record's SNDR scatters by 1 to 2 dB rms with the loop's trajectory, more than the 1 dB
    limit, so each bin runs at `phases` tone phases and the limit applies to the ensemble: its
    mean tone power over its mean in-band noise, against the same phases run without the
    overload. The loop has recovered at the first record start from which every later start is
    no more than tolerance_db below that nominal. Swing and CM follow the power-up rule, with the
    band taken from every run of the bin without the overload, and are the worst phase's.
    """
    phases = _whole("phases", phases, 1)
    overload_periods = _whole("overload_periods", overload_periods, 1)
    settle = _whole("settle", settle, 1)
    starts = tuple(_whole("starts", first, 0) for first in starts)
    if not starts or list(starts) != sorted(set(starts)):
        raise RobustnessError("starts", f"{list(starts)} is not a rising list of record starts")
    tolerance_db = _finite("tolerance_db", tolerance_db, 0)
    bins, model_bins = _model_bins(tone_bins, points)
    model = as_model(design, clip=True)

    jobs = [(model, cases, part_bins, settle, overload_periods, points, starts)
            for cases, part_bins in _phase_cases(model_bins, bins, phases, workers, amplitude=AMPLITUDE)]
    parts = _map(_recovery_job, jobs, workers)
    results = [row for part, _ in parts for row in part]
    seconds = float(sum(part_seconds for _, part_seconds in parts))

    rows = []
    for index, tone_bin in enumerate(bins):
        members = [results[member] for member in _members(len(results), len(bins), index)]
        after_tone, after_noise, control_tone, control_noise, traces, ranges, cm, low, high, fine = zip(*members)
        recovered = tuple(_ensemble_db(tones, noises) for tones, noises in zip(np.transpose(after_tone),
                                                                                 np.transpose(after_noise)))
        nominal = tuple(_ensemble_db(tones, noises) for tones, noises in zip(np.transpose(control_tone),
                                                                               np.transpose(control_noise)))
        first = settled_from(np.subtract(recovered, nominal), -tolerance_db, math.inf)
        low, high = np.array(low), np.array(high)
        sides = tuple((bool(low[:, pair].any()), bool(high[:, pair].any())) for pair in (slice(0, 2), slice(2, 4)))
        clipped = int(np.sum(low.any(axis=1) | high.any(axis=1)))
        rows.append(Recovery(tone_bin, starts, nominal, recovered, None if first is None else starts[first],
                             _swing_settled(traces, ranges), _latest(cm), clipped, sides, max(fine), seconds))
    return rows


def worst_recovery(rows):
    """The row that recovers last, then whose swing settles last, then that falls furthest below its nominal.

    A row that never recovers or never settles is later than any that does.
    """
    if not rows:
        raise RobustnessError("rows", "the list is empty")

    def lateness(row):
        shortfall = max(nominal - recovered for nominal, recovered in zip(row.nominal_db, row.recovered_db))
        return tuple(math.inf if value is None else value for value in (row.recovered_after, row.swing_periods)) \
            + (shortfall,)

    return max(rows, key=lateness)
