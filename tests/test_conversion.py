import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from loopsizer import conversion

ROOT = Path(__file__).resolve().parents[1]
PROTOTYPES = conversion.reference_prototypes()

# CT filter that gives H(z) = (2/z - 1/z^2) / (1 - 1/z)^2 with an undelayed NRZ pulse
THESIS_FILTER = ((1.0, 1.5), ((0.0, 2),))


def impulse(b, a, count):
    kick = np.zeros(count + 1)
    kick[0] = 1.0
    return signal.lfilter(b, a, kick)[1:]


def equation_3_16(m):
    """The thesis's loop filter for NRZ feedback delayed by (1 - m) T, ascending in 1/z."""
    return [0.0, 2 * m, 2 - 3 * m, m - 1], [1.0, -2.0, 1.0]


def thesis_branch(m):
    return conversion.Branch(*THESIS_FILTER, 1 - m, 2 - m)


# eq. 3-16 of the thesis

@pytest.mark.parametrize("m", [1.0, 0.0])
def test_equation_3_16_is_exact_at_whole_periods(m):
    exact = thesis_branch(m).samples(40)
    assert np.max(np.abs(exact - impulse(*equation_3_16(m), 40))) < 1e-12


@pytest.mark.parametrize("m", [0.75, 0.5, 0.25])
def test_equation_3_16_after_the_first_sample(m):
    exact = thesis_branch(m).samples(40)
    assert np.max(np.abs(exact[1:] - impulse(*equation_3_16(m), 40)[1:])) < 1e-12


@pytest.mark.parametrize("m", [0.75, 0.5, 0.25])
def test_exact_first_sample(m):
    first = thesis_branch(m).samples(1)[0]
    assert first == pytest.approx(1.5 * m + m * m / 2, abs=1e-14)
    assert abs(first - 2 * m) > 0.05


@pytest.mark.parametrize("m", [1.0, 0.75, 0.5, 0.25, 0.0])
def test_exact_numerator(m):
    b, factors = thesis_branch(m).modified_z()
    first = 1.5 * m + m * m / 2
    expected = [0.0, first, 2 - 2 * m - m * m, 0.5 * m + 0.5 * m * m - 1]
    assert factors == {0.0: 2}
    assert np.allclose(np.pad(b.real, (0, 4 - len(b))), expected, atol=1e-12)


def test_undelayed_pulse_gives_the_thesis_filter():
    pulses = {"main": (0.0, 1.0), "kb": (0.5, 1.5)}
    loop = conversion.convert(PROTOTYPES["double integrator"], pulses=pulses, gains=(1.0, 1.0)).loop
    assert (loop.a1, loop.a2, loop.kb) == pytest.approx((1.5, 1.0, 0.0), abs=1e-12)


# residues and the modified z-transform

def test_double_integrator_step_is_a_parabola():
    modes = conversion.step_modes([1.0], {0.0: 2})
    assert list(modes) == [0.0]
    assert np.allclose(modes[0.0], [0, 0, 0.5])


@pytest.mark.parametrize("numerator, poles, formula", [
    ([1.0], {-1.0: 2}, lambda t: 1 - np.exp(-t) - t * np.exp(-t)),
    ([2.0, 1.0], {-1.0: 1, -3.0: 1}, lambda t: 2 / 3 - np.exp(-t) / 2 - np.exp(-3 * t) / 6),
    ([1.0], {1j: 1, -1j: 1}, lambda t: 1 - np.cos(t)),
])
def test_step_response_from_residues(numerator, poles, formula):
    branch = conversion.Branch(tuple(numerator), tuple(poles.items()), 0.0, 100.0)
    time = np.arange(1, 11, dtype=float)
    assert np.allclose(branch.samples(10), formula(time), atol=1e-13)


@pytest.mark.parametrize("numerator, poles, start, end", [
    ((1.0,), ((0.0, 2),), 0.5, 1.5),
    ((0.0, 1.0), ((0.3j, 1), (-0.3j, 1)), 1.0, 2.0),
    ((1.0,), ((-1.0, 2),), 0.25, 1.75),
    ((2.0, 1.0), ((0.0, 3),), 0.0, 1.0),
    ((0.7,), (), 0.5, 1.5),
    ((5.0,), ((-5.0, 1),), 0.5, 1.5),
])
def test_rational_form_equals_samples(numerator, poles, start, end):
    branch = conversion.Branch(numerator, poles, start, end)
    b, a = conversion.dt_transfer([branch])
    assert np.max(np.abs(impulse(b, a, 60) - branch.samples(60))) < 1e-10


def test_improper_filter_is_refused():
    with pytest.raises(ValueError, match="improper"):
        conversion.step_modes([1.0, 1.0], {})


# hand calculation: NTF (1 - 1/z)^2 / (1 - 1/z + 0.5/z^2), k1 = 1, k2 = 0.5

@pytest.mark.parametrize("form, a1, a2, kb", [
    ("half", 1.0, 1.0, 0.4375),
    ("unit", 1.25, 1.0, 1.0),
])
def test_hand_calculation(form, a1, a2, kb):
    loop = conversion.convert(PROTOTYPES["poles at 0.5 +- 0.5j"], form).loop
    assert (loop.a1, loop.a2, loop.kb, loop.a0, loop.g) == pytest.approx((a1, a2, kb, 1.0, 0.0), abs=1e-12)


@pytest.mark.parametrize("form", ["half", "unit"])
def test_closed_form_for_any_double_zero_prototype(form):
    prototype = PROTOTYPES["gain 1.5"]
    b, _ = prototype.loop_filter()
    c1, c2 = b[1], b[2]
    loop = conversion.convert(prototype, form, gains=(0.8, 0.4)).loop
    if form == "half":
        expected = (c1, c1 + c2, (3 * c1 - c2) / 8)
    else:
        expected = (1.5 * c1 + 0.5 * c2, c1 + c2, c1)
    assert (loop.a1 * loop.k1, loop.a2 * loop.k1 * loop.k2, loop.kb) == pytest.approx(expected, abs=1e-12)


def test_resonator_sets_the_zero_angle():
    prototype = PROTOTYPES["gain 1.5, optimised zero"]
    loop = conversion.convert(prototype, "half", gains=(1.0, 0.4)).loop
    theta = math.pi / 64 / math.sqrt(3)
    assert loop.g * loop.k2 == pytest.approx(theta ** 2, rel=1e-12)
    products = conversion.Conversion(prototype, loop, "half").rc_products(32e6)
    assert products["integrator1"] == pytest.approx(31.25e-9)
    assert products["integrator2"] == pytest.approx(78.125e-9)
    assert products["resonator"] == pytest.approx(31.25e-9 * 0.4 / theta ** 2)


# summer pole

@pytest.mark.parametrize("name", sorted(PROTOTYPES))
def test_ideal_summer_is_the_plain_rule(name):
    plain = conversion.convert(PROTOTYPES[name], "half").loop
    fast = conversion.convert(PROTOTYPES[name], "half", summer_wt=1e6).loop
    assert not np.any(plain.summer_term(8))
    for key in ("a0", "a1", "a2", "kb"):
        assert getattr(fast, key) == pytest.approx(getattr(plain, key), abs=1e-5)


@pytest.mark.parametrize("wt", [3.0, 6.0, 10.0, 20.0])
def test_summer_pole_closed_form(wt):
    # closed form of the summer-pole study, for the double integrator in the half-delay form
    loop = conversion.convert(PROTOTYPES["double integrator"], "half", summer_wt=wt, gains=(1.0, 1.0)).loop
    expected = (2 + 1 / wt, 1.0, 7 / (8 * (1 - math.exp(-wt / 2))) + 2 / wt)
    assert (loop.a1, loop.a2, loop.kb) == pytest.approx(expected, abs=1e-12)


def test_summer_term_decays_with_the_pole():
    loop = conversion.convert(PROTOTYPES["double integrator"], "half", summer_wt=10.0).loop
    term = loop.summer_term(4)
    assert term[2] / term[1] == pytest.approx(math.exp(-10.0), rel=1e-9)
    assert term[3] / term[2] == pytest.approx(math.exp(-10.0), rel=1e-9)
    first = loop.samples(1)[0]
    assert first == pytest.approx(PROTOTYPES["double integrator"].impulse(1)[0], abs=1e-12)


def test_slower_summer_leaves_a_larger_term():
    prototype = PROTOTYPES["gain 1.5, optimised zero"]
    slow, fast = (conversion.convert(prototype, "half", summer_wt=wt).loop for wt in (5.0, 10.0))
    assert abs(slow.summer_term(2)[1]) > abs(fast.summer_term(2)[1])


def test_ideal_summer_keeps_the_prototype_ntf():
    prototype = PROTOTYPES["gain 1.5, optimised zero"]
    zeros, poles = conversion.convert(prototype, "half").loop.ntf()
    assert np.allclose(np.sort_complex(poles), np.sort_complex(np.array(prototype.poles)), atol=1e-9)
    assert np.allclose(np.sort_complex(zeros), np.sort_complex(np.array(prototype.zeros)), atol=1e-9)


def test_summer_pole_gives_four_ntf_poles():
    prototype = PROTOTYPES["gain 1.5, optimised zero"]
    zeros, poles = conversion.convert(prototype, "half", summer_wt=10.0).loop.ntf()
    assert len(poles) == 4 and np.all(np.abs(poles) < 1)
    expected = list(prototype.zeros) + [math.exp(-10.0), 0.0]
    assert np.allclose(np.sort_complex(zeros), np.sort_complex(np.array(expected)), atol=1e-9)


# prototypes

@pytest.mark.parametrize("gain", [1.2, 1.5, 2.5, 4.0])
@pytest.mark.parametrize("optimised", [False, True])
def test_synthesised_out_of_band_gain(gain, optimised):
    prototype = conversion.synthesise(64, gain, optimised)
    grid = np.exp(1j * np.linspace(0, math.pi, 20001))
    numerator = np.polyval(np.poly(prototype.zeros), grid)
    denominator = np.polyval(np.poly(prototype.poles), grid)
    assert np.max(np.abs(numerator / denominator)) == pytest.approx(gain, rel=1e-9)
    assert all(abs(pole) < 1 for pole in prototype.poles)
    angle = math.pi / 64 / math.sqrt(3) if optimised else 0.0
    assert prototype.zero_angle() == pytest.approx(angle, abs=1e-15)


def test_optimised_zero_minimises_in_band_noise():
    band = np.linspace(0, math.pi / 64, 4001)
    noise = [np.trapezoid((band ** 2 - theta ** 2) ** 2, band) for theta in np.linspace(0, math.pi / 64, 401)]
    best = np.linspace(0, math.pi / 64, 401)[int(np.argmin(noise))]
    assert best == pytest.approx(math.pi / 64 / math.sqrt(3), abs=math.pi / 64 / 400)


def test_loop_filter_form_gives_the_same_prototype():
    plain = conversion.Prototype.from_loop_filter([0.0, 2.0, -1.0], [1.0, -2.0, 1.0])
    assert np.allclose(plain.zeros, [1, 1]) and np.allclose(plain.poles, [0, 0])
    assert np.allclose(plain.impulse(5), [2, 3, 4, 5, 6])


# NTF figures

def test_in_band_noise_of_the_double_integrator():
    edge = math.pi / 64
    _, in_band = conversion.ntf_figures([0.0, 2.0, -1.0], [1.0, -2.0, 1.0], 64)
    assert in_band == pytest.approx((6 * edge - 8 * math.sin(edge) + math.sin(2 * edge)) / math.pi, rel=1e-6)


@pytest.mark.parametrize("b, a", [([0.0, -1.0], [1.0, 1.0]), ([0.0, 1.0], [1.0, -1.0])], ids=["peak-at-dc", "peak-at-nyquist"])
def test_peak_gain_at_either_end(b, a):
    assert conversion.ntf_figures(b, a, 64)[0] == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("b, a", [([], [1.0]), ([0.0, float("nan")], [1.0, -1.0])])
def test_ntf_figures_refuse_a_garbled_filter(b, a):
    with pytest.raises(ValueError):
        conversion.ntf_figures(b, a, 64)


# the largest error

@pytest.mark.parametrize("measured, sample", [([1.0, 0.0, 0.0], 1), ([0.0, 0.0, 1.0], 3), ([0.2, -0.9, 0.5], 2)])
def test_worst_sample_in_either_place(measured, sample):
    assert conversion.worst(measured, [0.0, 0.0, 0.0], 2.0)[0] == sample


@pytest.mark.parametrize("measured", [[], [0.0, float("nan")]])
def test_worst_refuses_nothing_to_compare(measured):
    with pytest.raises(ValueError):
        conversion.worst(measured, [0.0] * len(measured), 1.0)


# the committed table

def test_committed_table_is_current():
    committed = (ROOT / "runs/conversion_table.txt").read_text().splitlines()
    assert committed[0].startswith("# generated by")
    assert committed[1:] == conversion.report().splitlines()


# the toolbox's prototypes through pydsm

@pytest.mark.parametrize("optimised", [False, True])
def test_pydsm_prototype(optimised):
    prototype = conversion.pydsm_prototype(64, 1.5, optimised)
    assert prototype.out_of_band_gain() == pytest.approx(1.5, rel=1e-6)
    own = conversion.synthesise(64, 1.5, optimised)
    assert prototype.zero_angle() == pytest.approx(own.zero_angle(), abs=1e-5)
    assert all(abs(pole) < 1 for pole in prototype.poles)
