import math

import numpy as np
import pytest

from loopsizer import behavioural, conversion

PROTOTYPE = conversion.synthesise(64, 1.5, True)
OMEGA = np.linspace(1e-3, math.pi, 64)


def conversion_ntf(loop):
    b, a = loop.dt_equivalent()
    inverse = np.exp(-1j * OMEGA)
    numerator = np.polynomial.polynomial.polyval(inverse, a)
    return numerator / (numerator + np.polynomial.polynomial.polyval(inverse, b))


@pytest.mark.parametrize("summer_wt", [math.inf, 10.0])
@pytest.mark.parametrize("form", ["half", "unit"])
def test_model_loop_filter_is_the_exact_dt_equivalent(form, summer_wt):
    loop = conversion.convert(PROTOTYPE, form, summer_wt, gains=(0.4, 0.3)).loop
    model_ntf = behavioural.ntf_response(behavioural.Model(loop), behavioural.Case(0, 0.0), OMEGA)
    assert np.max(np.abs(model_ntf - conversion_ntf(loop))) < 1e-9


def test_finite_bandwidth_changes_the_ntf_and_a_wide_one_does_not():
    loop = conversion.convert(PROTOTYPE, "half", 10.0, gains=(0.4, 0.3)).loop
    ideal = conversion_ntf(loop)
    case = behavioural.Case(0, 0.0)
    for gbw_hz, changed in ((32e6, True), (1e13, False)):
        opamp = behavioural.OpAmp(gbw_hz=gbw_hz)
        ntf = behavioural.ntf_response(behavioural.Model(loop, opamps=(opamp, opamp)), case, OMEGA)
        assert (np.max(np.abs(ntf - ideal)) > 1e-3) == changed


def test_response_at_the_tone_bin_is_finite():
    loop = conversion.convert(PROTOTYPE, "half", 10.0, gains=(0.4, 0.3)).loop
    case = behavioural.Case(9, 0.5)
    at_tone = behavioural.ntf_response(behavioural.Model(loop), case, [2 * math.pi * 9 / 4096])
    without_tone = behavioural.ntf_response(behavioural.Model(loop), behavioural.Case(0, 0.0), [2 * math.pi * 9 / 4096])
    assert np.all(np.isfinite(at_tone)) and np.allclose(at_tone, without_tone, rtol=1e-9)


def test_tone_states_hold_the_tone():
    loop = conversion.convert(PROTOTYPE, "half", 10.0, gains=(0.4, 0.3)).loop
    result = behavioural.simulate(behavioural.Model(loop), [behavioural.Case(9, 0.3, phase=0.7)], samples=3, settle=0)
    cosine, sine = (result.final[0, column] for column in behavioural.TONE_STATES)
    assert math.hypot(cosine, sine) == pytest.approx(0.3, rel=1e-9)


def test_element_draws_follow_the_seed():
    loop = conversion.convert(PROTOTYPE, "half", 10.0, gains=(0.4, 0.3)).loop
    model = behavioural.Model(loop, r_mismatch=0.01, c_mismatch=0.002)
    first = behavioural.element_draws(model, behavioural.Case(9, 0.3, seed=4))
    again = behavioural.element_draws(model, behavioural.Case(9, 0.3, seed=4))
    other = behavioural.element_draws(model, behavioural.Case(9, 0.3, seed=5))
    assert first == again and first != other
    assert max(abs(v) for k, v in first.items() if k.startswith("c_")) < 0.02
