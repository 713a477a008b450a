#!/usr/bin/env python3
"""DT-to-CT conversion of the half-delay CRFF loop filter with a finite summer pole, written to results.txt.

The loop filter is (c1/s + c2/s^2 + kb) followed by the summer's closed-loop pole wp/(s + wp), driven by an
NRZ DAC pulse from T/2 to 3T/2 (time in units of T). We derive its sampled pulse response in closed form,
compare two rules for choosing c1 = a1k1, c2 = a2k1k2 and kb against the prototype
H(z) = (2z^-1 - z^-2)/(1 - z^-1)^2, and judge the four-pole NTF that each rule leaves.
"""

import tomllib
import warnings
from pathlib import Path

import numpy as np
import sympy as sp
from scipy.linalg import expm
from scipy.signal import tf2ss

ROOT = Path(__file__).resolve().parents[2]
RESULTS = Path(__file__).resolve().parent / "results.txt"

# planned summer: about 100 MHz GBW at a noise gain of 2
SUMMER_GBW_HZ = 100e6
SUMMER_NOISE_GAIN = 2
POLES = [3.0, 6.0, 10.0, 20.0]
OSR = 64
SAMPLES = 40

# tf2ss strips the loop's leading zero and warns about it, so the warning is silenced
warnings.filterwarnings("ignore", message="Badly conditioned")

s, t, n, m = sp.symbols("s t n m", real=True)
w = sp.symbols("w", positive=True)
c1, c2, kb = sp.symbols("c1 c2 kb", real=True)


def step_response(pole):
    loop = (kb * s**2 + c1 * s + c2) / s**2
    if pole is not None:
        loop = loop * pole / (s + pole)
    parts = sp.apart(sp.expand(loop / s), s)
    return sp.simplify(sp.inverse_laplace_transform(parts, s, t).subs(sp.Heaviside(t), 1))


def closed_form(out):
    g = step_response(w)

    # sample 1 falls inside the DAC pulse
    first = sp.simplify(g.subs(t, sp.Rational(1, 2)))
    later = sp.simplify(sp.expand(g.subs(t, n - sp.Rational(1, 2)) - g.subs(t, n - sp.Rational(3, 2))))
    out += ["Sampled pulse response", "", f"h[1]      = {first}", f"h[n >= 2] = {later}"]

    # modes A + B n + C exp(-w n) of the samples from n = 2
    collected = sp.collect(sp.expand(sp.powsimp(sp.expand(later))), sp.exp(-w * n), evaluate=False)
    mode = sp.simplify(collected.get(sp.exp(-w * n), 0))
    polynomial = sp.expand(later - mode * sp.exp(-w * n))
    slope = sp.simplify(sp.diff(polynomial, n))
    offset = sp.simplify(polynomial - slope * n)
    out += [f"A = {offset}", f"B = {slope}", f"C = {mode}", ""]

    # every sample from n = 2 matched
    every_later = sp.solve([offset - 1, slope - 1, mode], [c1, c2, kb], dict=True)
    for solution in every_later:
        out.append(f"A = B = 1, C = 0: {solution}, which leaves h[1] = {sp.simplify(first.subs(solution))}"
                   " (prototype 2)")

    # offset, slope and first sample matched
    rule = sp.solve([offset - 1, slope - 1, first - 2], [c1, c2, kb], dict=True)[0]
    readable = sp.Rational(7, 8) / (1 - sp.exp(-w / 2)) + 2 / w
    assert sp.simplify(rule[kb] - readable) == 0
    rule[kb] = readable
    out.append(f"A = B = 1, h[1] = 2:  {rule}")

    # infinitely fast summer
    ideal_step = step_response(None)
    ideal_first = ideal_step.subs(t, sp.Rational(1, 2))
    ideal_later = sp.expand(ideal_step.subs(t, n - sp.Rational(1, 2)) - ideal_step.subs(t, n - sp.Rational(3, 2)))
    ideal = sp.solve([ideal_first - 2, ideal_later.subs(n, 2) - 3, ideal_later.subs(n, 3) - 4],
                     [c1, c2, kb], dict=True)[0]
    out.append(f"wp = inf: {ideal}, h[n] - (n + 1) = {sp.simplify(ideal_later.subs(ideal) - n - 1)}")

    # first sample of the m = 1 filter at a delay of (1 - m)T
    full_delay = sp.solve([ideal_step.subs(t, 1).subs(kb, 0) - 2,
                           (ideal_step.subs(t, 2) - ideal_step.subs(t, 1)).subs(kb, 0) - 3], [c1, c2], dict=True)[0]
    first_at_m = sp.expand(ideal_step.subs(kb, 0).subs(full_delay).subs(t, m))
    other = 2 - (2 * m + m**2 / 2)
    out += ["", f"m = 1 filter {full_delay}: first sample at a delay of (1 - m)T = {first_at_m}"]
    for fraction in (sp.Rational(1, 4), sp.Rational(1, 2), sp.Rational(3, 4)):
        out.append(f"  m = {fraction}: {first_at_m.subs(m, fraction)} against 2 - (2m + m^2/2) = "
                   f"{other.subs(m, fraction)}")
    return first, later, rule


# exact discretisation of the state equations, independent of the algebra above
def sampled_response(coefficients, pole, count):
    a1k1, a2k1k2, direct = coefficients
    system = np.array([[0.0, 0.0, 0.0], [1.0, 0.0, 0.0], [pole * a1k1, pole * a2k1k2, -pole]])
    drive = np.array([1.0, 0.0, pole * direct])

    def advance(state, duration, level):
        block = np.zeros((4, 4))
        block[:3, :3] = system
        block[:3, 3] = drive * level
        return (expm(block * duration) @ np.append(state, 1.0))[:3]

    state = advance(np.zeros(3), 0.5, 1.0)
    samples = [state[2]]
    state = advance(advance(state, 0.5, 1.0), 0.5, 0.0)
    samples.append(state[2])
    for _ in range(count - 2):
        state = advance(state, 1.0, 0.0)
        samples.append(state[2])
    return np.array(samples)


def basis(pole, count):
    return np.column_stack([sampled_response(unit, pole, count) for unit in np.eye(3)])


# polynomials in z^-1, lowest power first
def transfer(samples, pole):
    denominator = np.convolve([1.0, -2.0, 1.0], [1.0, -np.exp(-pole)])
    loop = np.convolve(np.concatenate([[0.0], samples]), denominator)[:len(denominator) + 1]
    return loop, denominator, np.pad(denominator, (0, 1)) + loop


def evaluate(polynomial, omega):
    return np.polyval(polynomial[::-1], np.exp(-1j * omega))


def in_band_db(ntf_numerator, ntf_denominator):
    omega = np.linspace(1e-6, np.pi / OSR, 4000)
    ntf = evaluate(ntf_numerator, omega) / evaluate(ntf_denominator, omega)
    prototype = (1 - np.exp(-1j * omega)) ** 2
    return 10 * np.log10(np.trapezoid(abs(ntf) ** 2, omega) / np.trapezoid(abs(prototype) ** 2, omega))


def max_gain(ntf_numerator, ntf_denominator):
    omega = np.linspace(0, np.pi, 20001)
    return np.max(abs(evaluate(ntf_numerator, omega) / evaluate(ntf_denominator, omega)))


def one_bit_sqnr(loop, denominator, points=16384, settle=1024, tone_bin=53):
    a, b, c, _ = tf2ss(loop, denominator)
    total = points + settle
    signal = 10 ** (-3 / 20) * np.sin(2 * np.pi * tone_bin / points * np.arange(total))
    state = np.zeros(a.shape[0])
    bits = np.zeros(total)
    for k in range(total):
        filtered = (c @ state)[0]
        if abs(filtered) > 1e6:
            return float("nan")
        bits[k] = 1.0 if filtered >= 0 else -1.0
        state = a @ state + b[:, 0] * (signal[k] - bits[k])
    spectrum = abs(np.fft.rfft(bits[settle:] * np.hanning(points))) ** 2
    wanted = spectrum[tone_bin - 1:tone_bin + 2].sum()
    noise = spectrum[3:points // (2 * OSR) + 1].sum() - wanted
    return 10 * np.log10(wanted / noise)


def main():
    out = ["Generated by studies/summer_pole/summer_pole.py.", ""]
    first, later, rule = closed_form(out)

    substitution = {c1: 2, c2: 1, kb: 0.875, w: 6}
    closed = [float(first.subs(substitution))] + [float(later.subs({**substitution, n: k})) for k in range(2, 8)]
    check = np.max(abs(np.array(closed) - basis(6.0, 7) @ [2, 1, 0.875]))
    out += ["", f"Closed form against the expm discretisation at wp T = 6, coefficients (2, 1, 0.875): "
            f"max difference {check:.1e}"]

    fs = tomllib.loads((ROOT / "specs/ctdsm_sky130.toml").read_text())["fs_hz"]
    planned = 2 * np.pi * SUMMER_GBW_HZ / SUMMER_NOISE_GAIN / fs
    prototype = one_bit_sqnr(np.array([0, 2.0, -1.0]), np.array([1, -2.0, 1.0]))
    out += [f"Planned summer: wp T = {planned:.2f} at fs = {fs / 1e6:g} MHz", "",
            f"Rules against the prototype (max abs NTF 4, 1-bit SQNR {prototype:.1f} dB at -3 dBFS on tone bin 53)."
            " Error is the fitted response minus the prototype, step its growth per sample at n = 40.", "",
            f"{'wp T':>5s} {'rule':11s} {'a1k1':>7s} {'a2k1k2':>8s} {'kb':>7s} {'err n=2':>8s} {'step':>8s}"
            f" {'pole |z|':>11s} {'max|NTF|':>8s} {'in-band':>9s} {'SQNR':>6s}"]

    target = np.arange(1, SAMPLES + 1) + 1.0
    target[0] = 2.0
    for pole in sorted([*POLES, planned]):
        columns = basis(pole, SAMPLES)
        three = np.linalg.solve(columns[:3], target[:3])
        modal = np.array([float(rule[key].subs(w, pole)) for key in (c1, c2, kb)])
        for label, coefficients in (("n = 1..3", three), ("A, B, h[1]", modal)):
            samples = columns @ coefficients
            error = samples - target
            loop, denominator, ntf_denominator = transfer(samples, pole)
            radii = sorted({round(radius, 2) for radius in abs(np.roots(ntf_denominator))}, reverse=True)
            radii = ", ".join(f"{radius:.2f}" for radius in radii)
            out.append(f"{pole:5.2f} {label:11s} {coefficients[0]:7.3f} {coefficients[1]:8.5f} {coefficients[2]:7.3f}"
                       f" {error[1]:+8.1e} {error[-1] - error[-2]:+8.1e} {radii:>11s}"
                       f" {max_gain(denominator, ntf_denominator):8.2f}"
                       f" {in_band_db(denominator, ntf_denominator):+6.2f} dB {one_bit_sqnr(loop, denominator):6.1f}")

    RESULTS.write_text("\n".join(out) + "\n")
    print(RESULTS.read_text(), end="")


if __name__ == "__main__":
    main()
