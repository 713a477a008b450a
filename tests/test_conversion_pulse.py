"""Pulse response of the converted CT loop, simulated with scipy.signal, against the DT prototype."""

import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from loopsizer import conversion

SAMPLES = 48
TOLERANCE = 1e-9
PROTOTYPES = conversion.reference_prototypes()


def simulate(loop, count, step=0.25):
    """Sampled response of the loop filter to one DAC pulse, from its own state-space model.

    The model is written from the loop's state equations, not from the conversion's
    branches: states x1, x2 and, with a finite summer pole, the summer output.
    Inputs are the main and kb DAC pulses of -v, held between grid points.
    """
    g, k1, k2 = loop.g, loop.k1, loop.k2
    if math.isfinite(loop.summer_wt):
        w = loop.summer_wt
        a = [[0, -g, 0], [k2, 0, 0], [w * loop.a1, w * loop.a2, -w]]
        b = [[k1, 0], [0, 0], [0, w * loop.kb]]
        c = [[0, 0, 1]]
        d = [[0, 0]]
    else:
        a = [[0, -g], [k2, 0]]
        b = [[k1, 0], [0, 0]]
        c = [[loop.a1, loop.a2]]
        d = [[0, loop.kb]]
    model = signal.StateSpace(*(np.array(m, float) for m in (a, b, c, d)))

    time = np.arange(0, count + step / 2, step)
    drive = np.zeros((len(time), 2))
    for column, (start, end) in enumerate((loop.main, loop.kb_pulse)):
        assert (start / step).is_integer() and (end / step).is_integer()
        drive[:, column] = (time >= start) & (time < end)
    _, _, states = signal.lsim(model, drive, time, interp=False)

    # the comparator sees the summer just before the sampling edge
    picks = [round(n / step) for n in range(1, count + 1)]
    return np.array([(model.C @ states[i] + model.D @ drive[i - 1])[0] for i in picks])


def check_against_prototype(loop, prototype):
    """Sample number and relative error of the first miss against the prototype, or None."""
    reference = prototype.impulse(SAMPLES)
    peak = np.max(np.abs(reference))
    simulated = simulate(loop, SAMPLES)
    term = np.abs(loop.summer_term(SAMPLES))

    first, error = conversion.worst(simulated[:1], reference[:1], peak)
    if error > TOLERANCE:
        return first, error
    late, error = conversion.worst(simulated[7:], reference[7:], peak)
    if error > TOLERANCE:
        return late + 7, error
    middle = np.abs(simulated[1:7] - reference[1:7]) - term[1:7]
    index = int(np.argmax(middle))
    if middle[index] > TOLERANCE * peak:
        return index + 2, float(middle[index] / peak)
    return None


@pytest.mark.parametrize("form", sorted(conversion.DELAY_FORMS))
@pytest.mark.parametrize("name", sorted(PROTOTYPES))
def test_ideal_summer_matches_prototype(name, form):
    prototype = PROTOTYPES[name]
    loop = conversion.convert(prototype, form).loop
    reference = prototype.impulse(SAMPLES)
    sample, error = conversion.worst(simulate(loop, SAMPLES), reference, np.max(np.abs(reference)))
    assert error <= TOLERANCE, f"pulse response differs from the prototype at n = {sample} by {error:.2e} of the peak"


@pytest.mark.parametrize("form", sorted(conversion.DELAY_FORMS))
@pytest.mark.parametrize("name", sorted(PROTOTYPES))
def test_summer_pole_matches_own_dt_equivalent(name, form):
    loop = conversion.convert(PROTOTYPES[name], form, summer_wt=10.0).loop
    b, a = loop.dt_equivalent()
    kick = np.zeros(SAMPLES + 1)
    kick[0] = 1.0
    own = signal.lfilter(b, a, kick)[1:]
    sample, error = conversion.worst(simulate(loop, SAMPLES), own, np.max(np.abs(own)))
    assert error <= TOLERANCE, f"pulse response differs from the exact DT equivalent at n = {sample} by {error:.2e}"


@pytest.mark.parametrize("form", sorted(conversion.DELAY_FORMS))
@pytest.mark.parametrize("name", sorted(PROTOTYPES))
def test_summer_pole_matches_prototype(name, form):
    prototype = PROTOTYPES[name]
    loop = conversion.convert(prototype, form, summer_wt=10.0).loop
    miss = check_against_prototype(loop, prototype)
    assert miss is None, f"pulse response differs from the prototype at n = {miss[0]} by {miss[1]:.2e} of the peak"


def test_summer_term_dies_out_by_the_eighth_sample():
    loop = conversion.convert(PROTOTYPES["gain 1.5, optimised zero"], "half", summer_wt=10.0).loop
    term = np.abs(loop.summer_term(SAMPLES))
    assert term[1] > 1e-3 and term[7] < 1e-28


# the check itself

def test_check_finds_a_flipped_feed_forward_coefficient():
    prototype = PROTOTYPES["double integrator"]
    loop = conversion.convert(prototype, "half", summer_wt=10.0).loop
    flipped = dataclasses.replace(loop, a2=-loop.a2)
    assert check_against_prototype(loop, prototype) is None
    assert check_against_prototype(flipped, prototype) is not None


@pytest.mark.parametrize("size, caught", [(0.5, False), (2.0, True)])
def test_check_limit_on_a_grown_feed_forward_coefficient(size, caught):
    prototype = PROTOTYPES["double integrator"]
    loop = conversion.convert(prototype, "half", summer_wt=10.0).loop
    peak = np.max(np.abs(prototype.impulse(SAMPLES)))
    grown = dataclasses.replace(loop, a1=loop.a1 + size * TOLERANCE * peak / loop.k1)
    assert (check_against_prototype(grown, prototype) is not None) == caught
