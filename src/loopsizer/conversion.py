"""DT-to-CT conversion of the second-order CRFF loop for NRZ feedback.

The DT prototype NTF fixes the loop filter L(z) = 1/NTF(z) - 1, and the CT loop is
solved so that its response to the DAC pulses, sampled at nT, equals the impulse
response of L(z) (impulse invariance). Every sampled response is exact: the step
response of a branch comes from the residues of H(s)/s, and the modified
z-transform of its pulse is summed in closed form. A finite summer pole adds a
term in exp(-wp t) that the three coefficients a1, a2 and kb can't cancel, so the
rule then matches the first sample and the prototype's modes for n >= 2, and
reports what remains together with the loop's exact DT equivalent.

Time is in clock periods throughout, so s is in units of 1/T.
"""

import argparse
import cmath
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as poly
from scipy import signal

from loopsizer.errors import KeyedError

# DAC pulses in periods after the sampling edge, main DAC and kb DAC
DELAY_FORMS = {
    "half": {"main": (0.5, 1.5), "kb": (0.5, 1.5)},
    "unit": {"main": (1.0, 2.0), "kb": (0.5, 1.5)},
}
ORDER = 2

# top coefficients of an exact DT equivalent below this share of the largest are rounding
ROUNDING = 1e-12


class ConversionError(KeyedError):
    """A loop that can't be converted; the message names the key of the [loop] table."""


def _real(values, what):
    values = np.asarray(values)
    scale = max(1.0, float(np.max(np.abs(values), initial=0.0)))
    if np.max(np.abs(values.imag), initial=0.0) > 1e-9 * scale:
        raise ArithmeticError(f"{what} came out complex")
    return values.real.copy()


def _from_roots(roots):
    """Ascending coefficients in w = 1/z of prod(1 - r w)."""
    coefficients = np.array([1.0 + 0j])
    for root in roots:
        coefficients = np.convolve(coefficients, [1.0, -root])
    return coefficients


# prototype NTF

@dataclass(frozen=True)
class Prototype:
    """A DT NTF of the loop, monic in z: its zeros are the loop filter's poles."""

    zeros: tuple
    poles: tuple

    def ntf(self):
        """Numerator and denominator, ascending in 1/z."""
        return _real(_from_roots(self.zeros), "NTF numerator"), _real(_from_roots(self.poles), "NTF denominator")

    def loop_filter(self):
        """L(z) = 1/NTF - 1 as (b, a), ascending in 1/z; b[0] is zero."""
        numerator, denominator = self.ntf()
        return denominator - numerator, numerator

    def impulse(self, count):
        """l[1] .. l[count] of the loop filter."""
        b, a = self.loop_filter()
        kick = np.zeros(count + 1)
        kick[0] = 1.0
        return signal.lfilter(b, a, kick)[1:]

    def zero_angle(self):
        """Angle of the upper zero in radians a sample; 0 for a double zero at z = 1."""
        return abs(cmath.phase(self.zeros[0]))

    def out_of_band_gain(self):
        return ntf_figures(*self.loop_filter(), osr=2)[0]

    @classmethod
    def from_loop_filter(cls, b, a, key="prototype.loop_filter"):
        """NTF = a / (a + b) of a loop filter given ascending in 1/z."""
        b = np.asarray(b, float)
        a = np.asarray(a, float)
        if not len(a) or a[0] == 0:
            raise ConversionError(key, "a[0] is zero, so the loop filter is not causal")
        if not len(b) or b[0] != 0:
            raise ConversionError(key, "b[0] must be 0: a loop filter without a delay is not causal")
        size = max(len(a), len(b))
        scale = a[0]
        a = np.pad(a, (0, size - len(a))) / scale
        b = np.pad(b, (0, size - len(b))) / scale
        return cls(tuple(complex(root) for root in np.roots(a)), tuple(complex(root) for root in np.roots(a + b)))


def check_prototype(prototype, key="prototype"):
    """The prototype must be causal, second order, stable and realisable by lossless integrators."""
    zeros, poles = list(prototype.zeros), list(prototype.poles)
    if len(zeros) > len(poles):
        raise ConversionError(key, f"{len(zeros)} zeros and {len(poles)} poles: the NTF is not causal")
    if len(zeros) < len(poles):
        raise ConversionError(key, f"{len(zeros)} zeros and {len(poles)} poles: NTF(z) must tend to 1 as z grows")
    if len(zeros) != ORDER:
        raise ConversionError(key, f"order {len(zeros)}; only the second-order loop is built")
    for pole in poles:
        if abs(pole) >= 1 - 1e-9:
            raise ConversionError(f"{key}.poles", f"pole {pole:.6g} is on or outside the unit circle")
    for name, roots in (("zeros", zeros), ("poles", poles)):
        for root in roots:
            if not any(abs(other - root.conjugate()) <= 1e-9 for other in roots):
                raise ConversionError(f"{key}.{name}", f"{root:.6g} has no complex conjugate")
    for zero in zeros:
        if abs(abs(zero) - 1) > 1e-9:
            raise ConversionError(f"{key}.zeros", f"zero {zero:.6g} is off the unit circle, which lossless integrators can't give")
    if all(abs(zero.imag) <= 1e-9 for zero in zeros) and not all(abs(zero - 1) <= 1e-9 for zero in zeros):
        raise ConversionError(f"{key}.zeros", "real zeros must both lie at z = 1")
    return prototype


def synthesise(osr, out_of_band_gain, optimised_zero, order=ORDER):
    """Provisional NTF: Butterworth high-pass poles through the bilinear map, |NTF(-1)| = out-of-band gain."""
    if order != ORDER:
        raise ConversionError("order", f"{order}; only the second-order loop is built")
    if not 1 < out_of_band_gain <= 4:
        raise ConversionError("prototype.out_of_band_gain",
                              f"{out_of_band_gain} is outside (1, 4]: 4 is |NTF(-1)| with both poles at the origin")
    theta = math.pi / osr / math.sqrt(3) if optimised_zero else 0.0
    zeros = (cmath.exp(1j * theta), cmath.exp(-1j * theta))

    # |NTF(-1)| = |N(-1)| (1 + sqrt2 wc + wc^2) / 4 for the monic bilinear Butterworth denominator
    scale = 4 * out_of_band_gain / (2 + 2 * math.cos(theta))
    cutoff = (-math.sqrt(2) + math.sqrt(4 * scale - 2)) / 2
    analog = [cutoff * cmath.exp(1j * 3 * math.pi / 4), cutoff * cmath.exp(-1j * 3 * math.pi / 4)]
    poles = tuple((1 + s) / (1 - s) for s in analog)
    return Prototype(zeros, poles)


def pydsm_prototype(osr, out_of_band_gain, optimised_zero, order=ORDER):
    """The Delta-Sigma Toolbox's NTF from pydsm's synthesizeNTF, as a checked prototype."""
    from pydsm.delsig import synthesizeNTF

    zeros, poles, _ = synthesizeNTF(order, osr, 1 if optimised_zero else 0, out_of_band_gain)
    return check_prototype(Prototype(tuple(complex(z) for z in zeros), tuple(complex(p) for p in poles)))


# exact sampled responses

def _shifted(coefficients, point):
    """Ascending coefficients in h of a polynomial at s = point + h."""
    out = np.zeros(len(coefficients), complex)
    for i, value in enumerate(coefficients):
        for j in range(i + 1):
            out[j] += value * math.comb(i, j) * point ** (i - j)
    return out


def _inverse_power(offset, power, length):
    """Taylor coefficients in h of (offset + h)^-power."""
    return np.array([(-1) ** j * math.comb(power + j - 1, j) * offset ** (-power - j) for j in range(length)])


def step_modes(numerator, poles):
    """Step response of H(s) = numerator / prod (s - p)^r as {p: [c0, c1, ...]}.

    f(t) = sum over p and k of c_k t^k exp(p t), from the residues of H(s)/s.
    """
    numerator = np.trim_zeros(np.asarray(numerator, complex), "b")
    with_step = dict(poles)
    with_step[0] = with_step.get(0, 0) + 1
    if len(numerator) - 1 >= sum(with_step.values()):
        raise ValueError("H(s) is improper")

    modes = {}
    for pole, order in with_step.items():
        series = np.zeros(order, complex)
        shifted = _shifted(numerator, pole)[:order]
        series[:len(shifted)] = shifted
        for other, other_order in with_step.items():
            if other != pole:
                series = np.convolve(series, _inverse_power(pole - other, other_order, order))[:order]
        modes[pole] = [series[order - 1 - k] / math.factorial(k) for k in range(order)]
    return modes


@dataclass(frozen=True)
class Branch:
    """A path from one DAC to the summer output: H(s) and the DAC's rectangular pulse."""

    numerator: tuple   # ascending in s
    poles: tuple       # ((pole, multiplicity), ...)
    start: float
    end: float

    @property
    def strictly_proper(self):
        return len(np.trim_zeros(np.asarray(self.numerator), "b")) - 1 < sum(r for _, r in self.poles)

    def _active(self, tau):
        # a sample at a pulse edge takes the value just before it, which only matters for a direct path
        return tau >= 0 if self.strictly_proper else tau > 0

    def _sum(self, count, only=None):
        modes = step_modes(self.numerator, dict(self.poles))
        n = np.arange(1, count + 1, dtype=float)
        total = np.zeros(count, complex)
        for edge, sign in ((self.start, 1.0), (self.end, -1.0)):
            tau = n - edge
            active = self._active(tau)
            for pole, terms in modes.items():
                if only is not None and pole != only:
                    continue
                shape = sum(c * tau[active] ** k for k, c in enumerate(terms))
                total[active] += sign * shape * np.exp(pole * tau[active])
        return _real(total, "sampled response")

    def samples(self, count):
        """y[1] .. y[count], the response to the pulse sampled at nT."""
        return self._sum(count)

    def mode(self, pole, count):
        """The part of y[1] .. y[count] in exp(pole t)."""
        return self._sum(count, only=pole)

    def first_free_sample(self):
        """The first sample after the pulse, from which on the response is a sum of modes of H."""
        return math.ceil(self.end) if self.strictly_proper else math.floor(self.end) + 1

    def modified_z(self):
        """Exact DT transfer function of the sampled response: (b, factors), b ascending in 1/z.

        The denominator is prod (1 - exp(p) / z)^power over factors {p: power}.
        """
        first = self.first_free_sample()
        before = self.samples(first - 1) if first > 1 else np.zeros(0)
        modes = step_modes(self.numerator, dict(self.poles))
        filter_orders = dict(self.poles)

        pieces = []
        for pole, terms in modes.items():
            degree = filter_orders.get(pole, 0) - 1

            # polynomial in j of the response at n = first + j
            shape = np.zeros(len(terms), complex)
            for edge, sign in ((self.start, 1.0), (self.end, -1.0)):
                offset = first - edge
                weight = sign * cmath.exp(pole * offset)
                for k, c in enumerate(terms):
                    for i in range(k + 1):
                        shape[i] += weight * c * math.comb(k, i) * offset ** (k - i)
            kept, dropped = shape[:degree + 1], shape[degree + 1:]
            scale = max(1.0, float(np.max(np.abs(terms))))
            if np.max(np.abs(dropped), initial=0.0) > 1e-9 * scale:
                raise ArithmeticError(f"mode at s = {pole} did not cancel after the pulse")
            if degree < 0:
                continue
            pieces.append((pole, degree, kept))

        factors = {pole: degree + 1 for pole, degree, _ in pieces}
        denominator = _denominator(factors)
        b = np.zeros(first, complex)
        b[1:first] = before
        b = np.convolve(b, denominator)
        for pole, degree, kept in pieces:
            # sum_j j^i x^j = E_i(x) / (1 - x)^(i + 1), x = exp(pole) / z
            numerator = np.zeros(degree + 1, complex)
            for i, q in enumerate(kept):
                numerator = poly.polyadd(numerator, q * poly.polymul(_eulerian(i), _power([1.0, -1.0], degree - i)))
            numerator = numerator * np.exp(pole) ** np.arange(len(numerator))
            others = _denominator({p: r for p, r in factors.items() if p != pole})
            term = np.concatenate([np.zeros(first, complex), poly.polymul(numerator, others)])
            b = poly.polyadd(b, term)
        return b, factors


def _power(coefficients, exponent):
    result = np.array([1.0 + 0j])
    for _ in range(exponent):
        result = np.convolve(result, coefficients)
    return result


def _eulerian(order):
    """E_i(x) with sum_j j^i x^j = E_i(x) / (1 - x)^(i + 1)."""
    current = np.array([1.0 + 0j])
    for i in range(order):
        derivative = poly.polyder(current) if len(current) > 1 else np.array([0j])
        current = poly.polymul([0.0, 1.0], poly.polyadd(poly.polymul(derivative, [1.0, -1.0]), (i + 1) * current))
    return current


def _denominator(factors):
    result = np.array([1.0 + 0j])
    for pole, power in factors.items():
        result = np.convolve(result, _power([1.0, -np.exp(pole)], power))
    return result


def dt_transfer(branches):
    """Exact DT equivalent of branches added at the summer: (b, a), real, ascending in 1/z."""
    parts = [branch.modified_z() for branch in branches]
    factors = {}
    for _, own in parts:
        for pole, power in own.items():
            factors[pole] = max(factors.get(pole, 0), power)
    b = np.zeros(1, complex)
    for numerator, own in parts:
        missing = {pole: power - own.get(pole, 0) for pole, power in factors.items()}
        b = poly.polyadd(b, poly.polymul(numerator, _denominator(missing)))
    a = _denominator(factors)
    b = _real(b, "DT numerator")
    a = _real(a, "DT denominator")

    # an exact cancellation leaves rounding in the top coefficients
    limit = ROUNDING * np.max(np.abs(b), initial=0.0)
    while len(b) > 1 and abs(b[-1]) <= limit:
        b = b[:-1]
    return b, a


# the CT loop

@dataclass(frozen=True)
class Loop:
    """Coefficients of the CT loop, time in periods.

    dx1/dt = k1 (u - v_main) - g x2, dx2/dt = k2 x1,
    summer: y = a0 u + a1 x1 + a2 x2 - kb v_kb through a pole at summer_wt.
    """

    k1: float
    k2: float
    a0: float
    a1: float
    a2: float
    kb: float
    g: float
    summer_wt: float
    main: tuple
    kb_pulse: tuple

    @property
    def theta(self):
        return math.sqrt(self.g * self.k2)

    def _integrator_poles(self):
        if self.g == 0:
            return {0.0: 2}
        return {complex(0, self.theta): 1, complex(0, -self.theta): 1}

    def branches(self):
        """Loop filter from -v to the summer output, one branch a DAC."""
        main = [self.a2 * self.k1 * self.k2, self.a1 * self.k1]
        main_poles = self._integrator_poles()
        direct = [self.kb]
        direct_poles = {}
        if math.isfinite(self.summer_wt):
            main = [c * self.summer_wt for c in main]
            direct = [self.kb * self.summer_wt]
            main_poles[-self.summer_wt] = 1
            direct_poles[-self.summer_wt] = 1
        return [
            Branch(tuple(main), tuple(main_poles.items()), *self.main),
            Branch(tuple(direct), tuple(direct_poles.items()), *self.kb_pulse),
        ]

    def samples(self, count):
        return sum(branch.samples(count) for branch in self.branches())

    def summer_term(self, count):
        """The part of the sampled response in exp(-wp t); zero for an ideal summer."""
        if not math.isfinite(self.summer_wt):
            return np.zeros(count)
        return sum(branch.mode(-self.summer_wt, count) for branch in self.branches())

    def dt_equivalent(self):
        return dt_transfer(self.branches())

    def ntf(self):
        """Zeros and poles in z of the exact DT equivalent's NTF = a / (a + b)."""
        b, a = self.dt_equivalent()
        size = max(len(a), len(b))
        a = np.pad(a, (0, size - len(a)))
        total = a + np.pad(b, (0, size - len(b)))
        return np.roots(a), np.roots(total)


# the rule

@dataclass(frozen=True)
class Conversion:
    prototype: Prototype
    loop: Loop
    form: str

    def rc_products(self, fs_hz):
        """RC of each integrator and of the resonator resistor with C1, in seconds."""
        period = 1 / fs_hz
        return {
            "integrator1": period / self.loop.k1,
            "integrator2": period / self.loop.k2,
            "resonator": period / self.loop.g if self.loop.g else None,
        }


def check_pulses(main, kb, key="dac_pulses"):
    for name, (start, end) in (("main", main), ("kb", kb)):
        if not (math.isfinite(start) and math.isfinite(end)):
            raise ConversionError(f"{key}.{name}", f"[{start}, {end}] is not finite")
        if end <= start:
            raise ConversionError(f"{key}.{name}", f"the pulse ends at {end} T, at or before its start at {start} T")
        if start < 0:
            raise ConversionError(f"{key}.{name}", f"the pulse starts at {start} T, before the sampling edge")
    if main[1] > 2:
        raise ConversionError(f"{key}.main", f"the pulse ends at {main[1]} T, after the second sample")
    if not kb[0] < 1 <= kb[1] < 2:
        raise ConversionError(f"{key}.kb", f"[{kb[0]}, {kb[1]}] must cover the first sample and end before the second")


def convert(prototype, form="half", summer_wt=math.inf, gains=(1.0, 0.5), pulses=None):
    """CT coefficients of the CRFF loop for the prototype, one delay form and a summer pole."""
    if form not in DELAY_FORMS:
        raise ConversionError("delay_form", f"{form!r} is not one of {sorted(DELAY_FORMS)}")
    pulses = pulses or DELAY_FORMS[form]
    main, kb = tuple(pulses["main"]), tuple(pulses["kb"])
    check_pulses(main, kb)
    if not summer_wt > 0:
        raise ConversionError("summer_pole_wt", f"{summer_wt} is not a positive number")
    check_prototype(prototype)
    k1, k2 = gains
    theta = prototype.zero_angle()
    g = theta ** 2 / k2

    # one unit coefficient at a time: a1 k1, a2 k1 k2, kb
    units = [(1 / k1, 0.0, 0.0), (0.0, 1 / (k1 * k2), 0.0), (0.0, 0.0, 1.0)]
    matrix = np.zeros((3, 3))
    for column, (a1, a2, direct) in enumerate(units):
        basis = Loop(k1, k2, 0.0, a1, a2, direct, g, summer_wt, main, kb)
        response = basis.samples(3)
        summer = basis.summer_term(3)
        matrix[:, column] = [response[0], response[1] - summer[1], response[2] - summer[2]]
    target = prototype.impulse(3)
    if abs(np.linalg.det(matrix)) < 1e-9 * np.max(np.abs(matrix)) ** 3:
        raise ConversionError("dac_pulses", "these pulses give no unique a1, a2 and kb")
    a1k1, a2k1k2, direct = np.linalg.solve(matrix, target)

    # the prototype's unit direct feed-in, which leaves the least signal in the integrators
    loop = Loop(k1, k2, 1.0, a1k1 / k1, a2k1k2 / (k1 * k2), direct, g, summer_wt, main, kb)
    return Conversion(prototype, loop, form)


def ntf_figures(b, a, osr, points=16385):
    """Peak |NTF| over the whole band and the in-band noise power gain, for L(z) = b / a."""
    if not (len(a) and len(b) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("the loop filter has no finite coefficients")
    omega = np.linspace(0.0, math.pi, points)
    inverse = np.exp(-1j * omega)
    numerator = poly.polyval(inverse, a)
    response = np.abs(numerator / (numerator + poly.polyval(inverse, b)))
    edge = math.pi / osr
    band = np.linspace(0.0, edge, points)
    inverse = np.exp(-1j * band)
    numerator = poly.polyval(inverse, a)
    power = np.abs(numerator / (numerator + poly.polyval(inverse, b))) ** 2
    return float(np.max(response)), float(np.trapezoid(power, band) / math.pi)


def worst(measured, reference, scale):
    """Sample number (from 1) and size of the largest error relative to scale."""
    error = np.abs(np.asarray(measured, float) - np.asarray(reference, float))
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise ValueError("no finite samples to compare")
    index = int(np.argmax(error))
    return index + 1, float(error[index] / scale)


# specification

def _pair(value, key):
    if not (isinstance(value, list) and len(value) == 2
            and all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in value)):
        raise ConversionError(key, f"{value!r} is not a pair of finite numbers")
    return float(value[0]), float(value[1])


def _roots(value, key):
    if not isinstance(value, list) or not value:
        raise ConversionError(key, f"{value!r} is not a list of [real, imaginary] pairs")
    return tuple(complex(*_pair(item, key)) for item in value)


def _positive(value, key, allow_infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConversionError(key, f"{value!r} is not a number")
    if math.isnan(value) or value <= 0 or (math.isinf(value) and not allow_infinite):
        raise ConversionError(key, f"{value!r} is not a positive number")
    return float(value)


LOOP_KEYS = {"order", "osr", "delay_form", "summer_pole_wt", "integrator_gains", "prototype", "dac_pulses"}
PROTOTYPE_FORMS = ({"out_of_band_gain", "optimised_zero"}, {"zeros", "poles"}, {"loop_filter"})


def read_loop(table, fs_hz, bandwidth_hz):
    """Validate the [loop] table and convert it; the error names the key within [loop]."""
    if not isinstance(table, dict):
        raise ConversionError("loop", "is not a table")
    for key in sorted(LOOP_KEYS - {"dac_pulses"}):
        if key not in table:
            raise ConversionError(key, "missing")
    unknown = set(table) - LOOP_KEYS
    if unknown:
        raise ConversionError(sorted(unknown)[0], "unknown key")

    order = table["order"]
    if isinstance(order, bool) or not isinstance(order, int):
        raise ConversionError("order", f"{order!r} is not a whole number")
    if order != ORDER:
        raise ConversionError("order", f"{order}; only the second-order loop is built")
    osr = _positive(table["osr"], "osr")
    expected = fs_hz / (2 * bandwidth_hz)
    if abs(osr - expected) > 1e-9 * expected:
        raise ConversionError("osr", f"{osr:g} does not equal fs_hz / (2 bandwidth_hz) = {expected:g}")
    form = table["delay_form"]
    if form not in DELAY_FORMS:
        raise ConversionError("delay_form", f"{form!r} is not one of {sorted(DELAY_FORMS)}")
    summer_wt = _positive(table["summer_pole_wt"], "summer_pole_wt", allow_infinite=True)
    gains = table["integrator_gains"]
    if not isinstance(gains, list) or len(gains) != ORDER:
        raise ConversionError("integrator_gains", f"{gains!r} is not a list of {ORDER} numbers")
    gains = tuple(_positive(value, "integrator_gains") for value in gains)

    pulses = dict(DELAY_FORMS[form])
    if "dac_pulses" in table:
        given = table["dac_pulses"]
        if not isinstance(given, dict):
            raise ConversionError("dac_pulses", "is not a table")
        for name in given:
            if name not in pulses:
                raise ConversionError(f"dac_pulses.{name}", "unknown key")
            pulses[name] = _pair(given[name], f"dac_pulses.{name}")

    prototype = _read_prototype(table["prototype"], osr)
    return convert(prototype, form, summer_wt, gains, pulses)


def _read_prototype(table, osr):
    if not isinstance(table, dict):
        raise ConversionError("prototype", "is not a table")
    unknown = set(table) - set().union(*PROTOTYPE_FORMS)
    if unknown:
        raise ConversionError(f"prototype.{sorted(unknown)[0]}", "unknown key")
    if not any(set(table) == form for form in PROTOTYPE_FORMS):
        raise ConversionError("prototype", f"keys {sorted(table)} are none of {[sorted(f) for f in PROTOTYPE_FORMS]}")
    if "out_of_band_gain" in table:
        gain = _positive(table["out_of_band_gain"], "prototype.out_of_band_gain")
        if not isinstance(table["optimised_zero"], bool):
            raise ConversionError("prototype.optimised_zero", f"{table['optimised_zero']!r} is not true or false")
        return synthesise(osr, gain, table["optimised_zero"])
    if "zeros" in table:
        return check_prototype(Prototype(_roots(table["zeros"], "prototype.zeros"),
                                         _roots(table["poles"], "prototype.poles")))
    given = table["loop_filter"]
    if not isinstance(given, dict) or set(given) != {"b", "a"}:
        raise ConversionError("prototype.loop_filter", "must hold b and a, ascending in 1/z")
    lists = []
    for name in ("b", "a"):
        values = given[name]
        if not (isinstance(values, list) and values and all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in values)):
            raise ConversionError(f"prototype.loop_filter.{name}", f"{values!r} is not a list of finite numbers")
        lists.append(values)
    return check_prototype(Prototype.from_loop_filter(*lists), "prototype.loop_filter")


def _complex_list(values):
    return [[float(np.real(v)), float(np.imag(v))] for v in values]


def summary(conversion, fs_hz, count=3):
    """Everything that coefficients.json holds."""
    loop = conversion.loop
    b, a = loop.dt_equivalent()
    zeros, poles = loop.ntf()
    proto_b, proto_a = conversion.prototype.loop_filter()
    term = loop.summer_term(count)
    return {
        "generator": "loopsizer.conversion",
        "fs_hz": fs_hz,
        "delay_form": conversion.form,
        "dac_pulses_periods": {"main": list(loop.main), "kb": list(loop.kb_pulse)},
        "summer_pole_wt": loop.summer_wt if math.isfinite(loop.summer_wt) else None,
        "prototype": {
            "ntf_zeros": _complex_list(conversion.prototype.zeros),
            "ntf_poles": _complex_list(conversion.prototype.poles),
            "out_of_band_gain": conversion.prototype.out_of_band_gain(),
            "loop_filter": {"b": list(proto_b), "a": list(proto_a)},
        },
        "coefficients": {name: getattr(loop, name) for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g")},
        "rc_products_s": conversion.rc_products(fs_hz),
        "summer_term": {f"n{n}": float(value) for n, value in enumerate(term, 1)},
        "dt_equivalent": {
            "b": list(b), "a": list(a),
            "ntf_zeros": _complex_list(zeros), "ntf_poles": _complex_list(poles),
        },
    }


def write(conversion, fs_hz, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summary(conversion, fs_hz), indent=2) + "\n")


# prototypes that the tests use, and the table of their coefficients

def reference_prototypes(osr=64):
    return {
        "double integrator": Prototype((1 + 0j, 1 + 0j), (0j, 0j)),
        "poles at 0.5 +- 0.5j": Prototype((1 + 0j, 1 + 0j), (0.5 + 0.5j, 0.5 - 0.5j)),
        "gain 1.5": synthesise(osr, 1.5, False),
        "gain 1.5, optimised zero": synthesise(osr, 1.5, True),
    }


def table(summer_wts=(math.inf, 10.0)):
    lines = [f"{'prototype':26} {'form':5} {'wp T':>5} {'k1':>5} {'k2':>5} {'a0':>10} {'a1':>10} {'a2':>10}"
             f" {'kb':>10} {'g':>11} {'term n=1':>10} {'n=2':>10} {'n=3':>10}"]
    for name, prototype in reference_prototypes().items():
        for form in DELAY_FORMS:
            for summer_wt in summer_wts:
                loop = convert(prototype, form, summer_wt).loop
                term = loop.summer_term(3)
                lines.append(f"{name:26} {form:5} {summer_wt:5g} {loop.k1:5g} {loop.k2:5g} {loop.a0:10.6f}"
                             f" {loop.a1:10.6f} {loop.a2:10.6f} {loop.kb:10.6f} {loop.g:11.4e}"
                             f" {term[0]:10.2e} {term[1]:10.2e} {term[2]:10.2e}")
    return "\n".join(lines)


def summer_table(osr=64, summer_wts=(math.inf, 13.0, 10.0, 7.0)):
    prototype = synthesise(osr, 1.5, True)
    _, ideal = ntf_figures(*prototype.loop_filter(), osr)
    reference = prototype.impulse(2)[1]
    lines = ["provisional prototype (gain 1.5, optimised zero) against the summer pole",
             f"{'form':5} {'wp T':>5} {'term n=2':>10} {'of l[2]':>9} {'max|NTF|':>9} {'in-band':>9}"]
    for form in DELAY_FORMS:
        for summer_wt in summer_wts:
            loop = convert(prototype, form, summer_wt).loop
            peak, in_band = ntf_figures(*loop.dt_equivalent(), osr)
            term = loop.summer_term(2)[1]
            lines.append(f"{form:5} {summer_wt:5g} {term:10.2e} {term / reference:9.2%} {peak:9.4f}"
                         f" {10 * math.log10(in_band / ideal):+7.3f} dB")
    return "\n".join(lines)


def report():
    return table() + "\n\n" + summer_table()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-conversion", description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=["table"], help="print the coefficients of the test prototypes")
    parser.parse_args(argv)
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
