"""The ideal behavioural loop against the noise bound and against pydsm's DT simulation."""

import functools
import math

import numpy as np
import pytest
from pydsm.delsig import simulateDSM, synthesizeNTF
from scipy import signal

from loopsizer import behavioural, conversion, spectrum

OSR = spectrum.OSR
POINTS = spectrum.POINTS
SETTLE = spectrum.SETTLE
TOTAL = SETTLE + POINTS
BINS = spectrum.TONE_BINS
FULL_SCALE_POWER = 0.5          # power of a full-scale sine, peak at the DAC level
LEVELS_DBFS = (-10, -3)
TIE = 1e-9

# Four phases a bin for the SQNR comparison at -10 dBFS, all below pi because
# a tone and its negative give mirrored bit streams. A 14-bin power mean of the
# SQNR difference scatters by 0.6 to 0.85 dB from one phase to the next, so a
# single phase fails a 1.5 dB limit by chance (pydsm opt 0 reads -1.66 dB at
# phase 0). Over four phases the scatter is about 0.4 dB.
PHASES = {-10: (0.0, math.pi / 4, math.pi / 2, 3 * math.pi / 4), -3: (0.0, math.pi / 2)}
SQNR_LIMIT_DB = 1.5

# At -3 dBFS the CT input path shifts the tone's phase against pydsm's, and the
# 1-bit sequence scatters with it by up to 1 dB a phase. The two-phase mean then
# scatters by about 0.7 dB, so this limit only catches a gross fault such as
# overload.
LOOSE_LIMIT_DB = 3.0

# Tolerances of the noise proof, as a ratio of the measured power mean to the
# prediction. The double integrator at -10 dBFS is tonal, so one run's ratio
# scatters widely. Over 8 phases x 14 bins (studies/behavioural_proofs/run.py)
# its standard deviation was 0.38 against the formula and 0.0089 against the
# NTF applied to e. That puts the standard error of a 14-run power mean at
# 0.102 and 0.0024, and we allow three standard errors.
FORMULA_TOLERANCE = 0.31
SHAPED_TOLERANCE = 0.0072

PYDSM_OPT = {"pydsm opt 0": 0, "pydsm opt 1": 1}
PROTOTYPES = ("double integrator", *PYDSM_OPT)
BIT_LOOPS = [(name, math.inf) for name in PROTOTYPES] + [("pydsm opt 1", 10.0)]


# loops and runs

@functools.cache
def prototype(name):
    if name not in PYDSM_OPT:
        return conversion.reference_prototypes()[name]
    zeros, poles, _ = synthesizeNTF(2, OSR, PYDSM_OPT[name], 1.5)
    return conversion.Prototype(tuple(complex(z) for z in zeros), tuple(complex(p) for p in poles))


@functools.cache
def loop(name, summer_wt):
    return conversion.convert(prototype(name), "half", summer_wt).loop


def dt_loop_filter(name, summer_wt):
    """B and A of L(z) = B / A, ascending in 1/z and padded to one length."""
    b, a = loop(name, summer_wt).dt_equivalent()
    size = max(len(a), len(b))
    return np.pad(b, (0, size - len(b))), np.pad(a, (0, size - len(a)))


def groups(summer_wt):
    """(level, phase) groups of 14 tone bins that each loop is run at."""
    if math.isinf(summer_wt):
        return tuple((level, phase) for level in LEVELS_DBFS for phase in PHASES[level])
    return ((LEVELS_DBFS[0], 0.0),)


@functools.cache
def run(name, summer_wt, feedback=True):
    """Bits and quantiser input of every group over the whole record, from rest."""
    chosen = groups(summer_wt) if feedback else ((LEVELS_DBFS[0], 0.0),)
    cases = behavioural.batch(
        tone_bin=list(BINS) * len(chosen),
        amplitude=[10 ** (level / 20) for level, _ in chosen for _ in BINS],
        phase=[phase for _, phase in chosen for _ in BINS],
    )
    model = behavioural.Model(loop(name, summer_wt), feedback=feedback)
    result = behavioural.simulate(model, cases, samples=TOTAL, settle=0)
    count = len(BINS)
    return {group: (result.bits[i * count:(i + 1) * count].astype(float),
                    result.quantiser[i * count:(i + 1) * count])
            for i, group in enumerate(chosen)}


# noise figures

def noise_bins(tone_bin):
    return [k for k in range(spectrum.FIRST_NOISE_BIN, spectrum.band_edge() + 1) if abs(k - tone_bin) > 1]


def formula_share(tone_bin):
    """Share of the formula's band noise (omega^4 over bins 0 to 32) that falls in the estimator's bins.

    Each noise bin is one bin wide, so bin 32 reaches half a bin past the band
    edge while the tone's three bins are left out. The share runs from 0.76 at
    bin 29 to 1.08 at bin 3.
    """
    edge = spectrum.band_edge()
    return sum((k + 0.5) ** 5 - (k - 0.5) ** 5 for k in noise_bins(tone_bin)) / edge ** 5


def ntf_power_gain(name, summer_wt):
    """|NTF|^2 at every FFT bin, smoothed as the Hann window smooths a bin.

    The window spreads each bin over its neighbours with power weights 1/6, 2/3
    and 1/6. |NTF|^2 rises as omega^4 across them, so the gain at the bin centre
    alone reads the shaped noise about 0.4 % low.
    """
    b, a = dt_loop_filter(name, summer_wt)
    _, response = signal.freqz(a, a + b, worN=2 * np.pi * np.arange(POINTS // 2 + 1) / POINTS)
    gain = np.abs(response) ** 2
    smoothed = gain.copy()
    smoothed[1:-1] = (gain[:-2] + 4 * gain[1:-1] + gain[2:]) / 6
    return smoothed


def noise_figures(bits, quantiser):
    """In-band noise of each record after settling, against the formula and against the NTF applied to e."""
    bits, quantiser = bits[:, SETTLE:], quantiser[:, SETTLE:]
    error = bits - quantiser
    variance = float(np.var(error))
    band = variance * math.pi ** 4 / (5 * OSR ** 5) / FULL_SCALE_POWER
    gain = ntf_power_gain("double integrator", math.inf)

    measured, formula, shaped = [], [], []
    for tone_bin, stream, part in zip(BINS, bits, error):
        kept = noise_bins(tone_bin)
        measured.append(spectrum.estimate(stream, tone_bin, settle=0, bits=True)["inband_noise"])
        formula.append(band * formula_share(tone_bin))
        shaped.append(float(gain[kept] @ spectrum.power_spectrum(part, settle=0)[kept]))
    return {"variance": variance, "band": band, "measured": np.array(measured),
            "formula": np.array(formula), "shaped": np.array(shaped)}


def ratio_and_error(measured, predicted):
    """Ratio of the power means and the standard error from the per-run ratios."""
    ratios = measured / predicted
    return measured.mean() / predicted.mean(), ratios.std(ddof=1) / math.sqrt(len(ratios))


def bound_db(full_scale_of_dac):
    """6.02 N + 1.76 - 12.9 + 50 log10(OSR) for N = 1, referred to the chosen full scale."""
    formula = 6.02 * 1 + 1.76 - 12.9 + 50 * math.log10(OSR)
    return formula + 20 * math.log10(full_scale_of_dac / 2)


def bound_from_first_principles(full_scale_of_dac):
    """Sine at the full scale over an error of step 2 (variance 1/3) shaped by (1 - 1/z)^2."""
    noise = (1 / 3) * math.pi ** 4 / (5 * OSR ** 5)
    return 10 * math.log10(full_scale_of_dac ** 2 / 2 / noise)


# comparison with pydsm

def pydsm_bits(shaped_input, zeros, poles):
    return simulateDSM(np.asarray(shaped_input, float), (np.asarray(zeros), np.asarray(poles), 1))[0]


def first_parting(name, summer_wt):
    """Per tone bin: first sample where our bits and pydsm's differ (or None), and our quantiser input there."""
    b, a = dt_loop_filter(name, summer_wt)
    zeros, poles = np.roots(a), np.roots(a + b)
    group = (LEVELS_DBFS[0], 0.0)
    bits, quantiser = run(name, summer_wt)[group]
    _, alone = run(name, summer_wt, feedback=False)[group]

    # The NTF-form loop has a unit STF, so pydsm takes the input already shaped by the NTF.
    partings = []
    for ours, level, own in zip(bits, quantiser, alone):
        theirs = pydsm_bits(signal.lfilter(a, a + b, own), zeros, poles)
        differ = np.flatnonzero(ours != theirs)
        first = int(differ[0]) if differ.size else None
        partings.append((first, float(level[first]) if differ.size else None))
    return partings


def sqnr_power_mean(values):
    """Tone over the power mean of the noise, in dB."""
    return -10 * math.log10(np.mean(10 ** (-np.asarray(values) / 10)))


def sqnr_difference(name, level):
    """Our SQNR power mean less pydsm's for the plain tone, overall and for each phase."""
    records = run(name, math.inf)
    zeros, poles = prototype(name).zeros, prototype(name).poles
    samples = np.arange(TOTAL)
    ours, theirs = [], []
    for phase in PHASES[level]:
        bits, _ = records[(level, phase)]
        ours.append([spectrum.estimate(stream, tone_bin, bits=True)["sndr_db"]
                     for stream, tone_bin in zip(bits, BINS)])
        row = []
        for tone_bin in BINS:
            tone = 10 ** (level / 20) * np.sin(2 * np.pi * tone_bin * samples / POINTS + phase)
            row.append(spectrum.estimate(pydsm_bits(tone, zeros, poles), tone_bin, bits=True)["sndr_db"])
        theirs.append(row)
    by_phase = [sqnr_power_mean(o) - sqnr_power_mean(t) for o, t in zip(ours, theirs)]
    return sqnr_power_mean(ours), sqnr_power_mean(theirs), by_phase


# the ideal loop against the bound

def test_bound_formula_with_both_full_scales():
    twice_dac, at_dac = bound_db(2.0), bound_db(1.0)
    print(f"\nbound for N = 1, OSR {OSR}: {twice_dac:.1f} dB with full scale twice the DAC level, "
          f"{at_dac:.1f} dB with full scale at the DAC level")
    assert round(twice_dac, 1) == 85.2
    assert round(at_dac, 1) == 79.2
    for full_scale, value in ((2.0, twice_dac), (1.0, at_dac)):
        assert value == pytest.approx(bound_from_first_principles(full_scale), abs=0.05)


def test_ideal_loop_noise_against_the_bound():
    bits, quantiser = run("double integrator", math.inf)[(-10, 0.0)]
    figures = noise_figures(bits, quantiser)
    measured = figures["measured"]
    formula_ratio, formula_error = ratio_and_error(measured, figures["formula"])
    shaped_ratio, shaped_error = ratio_and_error(measured, figures["shaped"])
    print(f"\nsigma_e^2 {figures['variance']:.4f}, formula over the band {figures['band']:.4e}"
          f" ({10 * math.log10(figures['band']):.2f} dBFS),"
          f" over the estimator's bins {figures['formula'].mean():.4e}")
    print(f"measured power mean {measured.mean():.4e} ({10 * math.log10(measured.mean()):.2f} dBFS)")
    print(f"against the formula {formula_ratio:.4f} (standard error {formula_error:.4f}, "
          f"tolerance {FORMULA_TOLERANCE})")
    print(f"against the NTF applied to e {shaped_ratio:.4f} (standard error {shaped_error:.4f}, "
          f"tolerance {SHAPED_TOLERANCE})")

    assert abs(formula_ratio - 1) <= FORMULA_TOLERANCE, (
        f"measured/formula {formula_ratio:.4f}, standard error of this run {formula_error:.4f}, "
        f"tolerance {FORMULA_TOLERANCE} (three standard errors over 8 phases)")
    assert abs(shaped_ratio - 1) <= SHAPED_TOLERANCE, (
        f"measured/shaped e {shaped_ratio:.5f}, standard error of this run {shaped_error:.5f}, "
        f"tolerance {SHAPED_TOLERANCE} (three standard errors over 8 phases)")


# a second simulation, pydsm

@pytest.mark.parametrize("name, summer_wt", BIT_LOOPS, ids=[f"{n}, wt {w:g}" for n, w in BIT_LOOPS])
def test_bits_match_pydsm(name, summer_wt):
    _, quantiser = run(name, summer_wt)[(LEVELS_DBFS[0], 0.0)]
    partings = first_parting(name, summer_wt)
    report = ", ".join(f"bin {k}: none" if first is None else f"bin {k}: {first} (quantiser {level:.3e})"
                       for k, (first, level) in zip(BINS, partings))
    print(f"\n{name}, wt {summer_wt:g}, first differing sample of {TOTAL}: {report}")
    print(f"smallest |quantiser| after sample 0: {np.min(np.abs(quantiser[:, 1:])):.3e}")

    # Sample 0 of a phase-0 tone from rest is an exact tie in both simulations,
    # and both take +1 there, so stopping at the first small |quantiser| would
    # check nothing. Instead the first differing sample must itself be a tie
    # within rounding, the only place where the chaotic loop may part. Until
    # then the two states differ by rounding alone.
    for tone_bin, (first, level) in zip(BINS, partings):
        assert first is None or abs(level) < TIE, (
            f"bin {tone_bin}: the bits part at sample {first} where the quantiser input is {level:.3e}")


@pytest.mark.parametrize("name", PROTOTYPES)
def test_sqnr_matches_pydsm(name):
    differences = {}
    for level in LEVELS_DBFS:
        ours, theirs, by_phase = sqnr_difference(name, level)
        differences[level] = ours - theirs
        print(f"\n{name}, {level} dBFS: ours {ours:.2f} dB, pydsm {theirs:.2f} dB, "
              f"difference {ours - theirs:+.2f} dB, by phase " + " ".join(f"{d:+.2f}" for d in by_phase))
    assert abs(differences[-10]) <= SQNR_LIMIT_DB, (
        f"-10 dBFS: ours less pydsm {differences[-10]:+.2f} dB, limit {SQNR_LIMIT_DB} dB")
    assert abs(differences[-3]) <= LOOSE_LIMIT_DB, (
        f"-3 dBFS: ours less pydsm {differences[-3]:+.2f} dB, limit {LOOSE_LIMIT_DB} dB")
