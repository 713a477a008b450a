"""Figures of tests/test_behavioural_proofs.py and the phase spreads behind its tolerances."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "tests")]
from loopsizer import behavioural, spectrum  # noqa: E402
import test_behavioural_proofs as proofs  # noqa: E402

STUDY_PHASES = tuple(k * math.pi / 8 for k in range(8))


def phase_runs(name, level):
    """Bits and quantiser input of the 14 tone bins at every study phase, from rest."""
    count = len(proofs.BINS)
    cases = behavioural.batch(tone_bin=list(proofs.BINS) * len(STUDY_PHASES), amplitude=10 ** (level / 20),
                              phase=[phase for phase in STUDY_PHASES for _ in proofs.BINS])
    result = behavioural.simulate(behavioural.Model(proofs.loop(name, math.inf)), cases,
                                  samples=proofs.TOTAL, settle=0)
    return [(result.bits[i * count:(i + 1) * count].astype(float), result.quantiser[i * count:(i + 1) * count])
            for i in range(len(STUDY_PHASES))]


def noise_spread(lines):
    lines += ["", "Noise proof spread, double integrator at -10 dBFS, 14 bins at each of 8 phases k pi / 8",
              f"{'phase':>6} {'sigma_e^2':>10} {'measured':>11} {'/formula':>9} {'/shaped e':>10}"]
    formula_ratios, shaped_ratios = [], []
    for phase, (bits, quantiser) in zip(STUDY_PHASES, phase_runs("double integrator", -10)):
        figures = proofs.noise_figures(bits, quantiser)
        measured = figures["measured"]
        formula_ratios.append(measured / figures["formula"])
        shaped_ratios.append(measured / figures["shaped"])
        lines.append(f"{phase:6.3f} {figures['variance']:10.4f} {measured.mean():11.4e}"
                     f" {measured.mean() / figures['formula'].mean():9.4f}"
                     f" {measured.mean() / figures['shaped'].mean():10.5f}")
    lines += ["", f"{'against':10} {'run sd':>8} {'14-run se':>10} {'3 se':>8} {'test':>8}"]
    for label, ratios, tolerance in (("formula", formula_ratios, proofs.FORMULA_TOLERANCE),
                                     ("shaped e", shaped_ratios, proofs.SHAPED_TOLERANCE)):
        spread = float(np.std(np.concatenate(ratios), ddof=1))
        error = spread / math.sqrt(len(proofs.BINS))
        lines.append(f"{label:10} {spread:8.4f} {error:10.4f} {3 * error:8.4f} {tolerance:8.4f}")


def test_figures(lines):
    lines += ["", "Bound for N = 1, OSR 64",
              f"full scale twice the DAC level {proofs.bound_db(2.0):.2f} dB,"
              f" at the DAC level {proofs.bound_db(1.0):.2f} dB"]

    bits, quantiser = proofs.run("double integrator", math.inf)[(-10, 0.0)]
    figures = proofs.noise_figures(bits, quantiser)
    measured = figures["measured"]
    formula_ratio, formula_error = proofs.ratio_and_error(measured, figures["formula"])
    shaped_ratio, shaped_error = proofs.ratio_and_error(measured, figures["shaped"])
    lines += ["", "Noise proof, double integrator at -10 dBFS, phase 0, 14 bins",
              f"sigma_e^2 {figures['variance']:.4f}, formula over the band {figures['band']:.4e}"
              f" ({10 * math.log10(figures['band']):.2f} dBFS), over the estimator's bins"
              f" {figures['formula'].mean():.4e}",
              f"measured power mean {measured.mean():.4e} ({10 * math.log10(measured.mean()):.2f} dBFS)",
              f"measured/formula {formula_ratio:.4f} (this run's se {formula_error:.4f},"
              f" tolerance {proofs.FORMULA_TOLERANCE})",
              f"measured/shaped e {shaped_ratio:.5f} (this run's se {shaped_error:.5f},"
              f" tolerance {proofs.SHAPED_TOLERANCE})"]

    lines += ["", "Bits against pydsm, -10 dBFS, phase 0, 14 bins, 4352 samples from rest",
              f"{'loop':26} {'parted bins':>11} {'first parting':>14} {'min |y| after 0':>16}"]
    for name, summer_wt in proofs.BIT_LOOPS:
        partings = proofs.first_parting(name, summer_wt)
        _, quantiser = proofs.run(name, summer_wt)[(-10, 0.0)]
        parted = [first for first, _ in partings if first is not None]
        lines.append(f"{name + f', wt {summer_wt:g}':26} {len(parted):11d}"
                     f" {min(parted) if parted else 'none':>14} {np.min(np.abs(quantiser[:, 1:])):16.3e}")

    lines += ["", "SQNR power means against pydsm (plain tone, prototype NTF)",
              f"{'prototype':18} {'dBFS':>5} {'ours':>7} {'pydsm':>7} {'diff':>6}  by phase"]
    for name in proofs.PROTOTYPES:
        for level in proofs.LEVELS_DBFS:
            ours, theirs, by_phase = proofs.sqnr_difference(name, level)
            lines.append(f"{name:18} {level:5d} {ours:7.2f} {theirs:7.2f} {ours - theirs:+6.2f}  "
                         + " ".join(f"{d:+.2f}" for d in by_phase))


def sqnr_spread(lines, level):
    lines += ["", f"SQNR difference against pydsm at {level} dBFS over 8 phases k pi / 8",
              f"{'prototype':18} {'sd':>5} {'8-phase':>8}  by phase"]
    samples = np.arange(proofs.TOTAL)
    amplitude = 10 ** (level / 20)
    for name in proofs.PROTOTYPES:
        prototype = proofs.prototype(name)
        differences, ours_all, theirs_all = [], [], []
        for phase, (bits, _) in zip(STUDY_PHASES, phase_runs(name, level)):
            ours = [spectrum.estimate(stream, k, bits=True)["sndr_db"] for stream, k in zip(bits, proofs.BINS)]
            theirs = [spectrum.estimate(proofs.pydsm_bits(
                amplitude * np.sin(2 * np.pi * k * samples / proofs.POINTS + phase),
                prototype.zeros, prototype.poles), k, bits=True)["sndr_db"] for k in proofs.BINS]
            differences.append(proofs.sqnr_power_mean(ours) - proofs.sqnr_power_mean(theirs))
            ours_all += ours
            theirs_all += theirs
        overall = proofs.sqnr_power_mean(ours_all) - proofs.sqnr_power_mean(theirs_all)
        lines.append(f"{name:18} {np.std(differences, ddof=1):5.2f} {overall:+8.2f}  "
                     + " ".join(f"{d:+.2f}" for d in differences))


def main():
    lines = ["# generated by studies/behavioural_proofs/run.py"]
    test_figures(lines)
    noise_spread(lines)
    for level in proofs.LEVELS_DBFS:
        sqnr_spread(lines, level)
    text = "\n".join(lines) + "\n"
    (Path(__file__).parent / "results.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
