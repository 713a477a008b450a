#!/usr/bin/env python3
"""Monte Carlo, DAC jitter, power-up and overload recovery of the specification's loop on its passives;
writes results.txt."""

import os

os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import math  # noqa: E402
import resource  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from loopsizer import cli, ntf, robustness, spectrum  # noqa: E402

SPEC = "specs/ctdsm_sky130.toml"
WORKERS = 2
SCATTER_PHASES = tuple(math.pi * k / 40 for k in range(40))
POWER_UP_PHASES = 64
STRETCH_DB = 68.0


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "src", "specs"], cwd=ROOT,
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise RuntimeError(f"git status failed: {changed.stderr.strip()}")
    note = ", with uncommitted changes under src/ or specs/" if changed.stdout.strip() else ""
    return head.stdout.strip() + note


def periods(value):
    return "never" if value is None else str(value)


def clip_sides(low, high):
    return {(True, True): "both levels", (True, False): "the low level", (False, True): "the high level",
            (False, False): "neither"}[(low, high)]


def design_model(spec):
    """The specification's loop on the passives file that it names, with the clip levels on."""
    loop = spec["conversion"].loop
    found = ntf.design_passives(loop, ROOT / spec["passives"]["sizing"], spec["kit"])
    return robustness.circuit_model(loop, found)


def loop_lines(spec, model):
    table = spec["loop"]
    conversion = spec["conversion"]
    loop = conversion.loop
    prototype = conversion.prototype
    chosen = model.passives
    return ["", "Loop", "",
            f"{SPEC}: order {table.get('order')}, OSR {table.get('osr')}, {conversion.form} delay,"
            f" summer wp T = {loop.summer_wt:g}",
            f"prototype NTF: out-of-band gain {prototype.out_of_band_gain():.3f},"
            f" zero angle {prototype.zero_angle():.5f} rad a sample",
            "", f"{'k1':>7} {'k2':>7} {'a0':>7} {'a1':>8} {'a2':>8} {'kb':>8} {'g':>10}",
            f"{loop.k1:7.4f} {loop.k2:7.4f} {loop.a0:7.4f} {loop.a1:8.5f} {loop.a2:8.5f} {loop.kb:8.5f}"
            f" {loop.g:10.3e}",
            "", f"Passives of {spec['passives']['sizing']}, one half, kOhm:", "",
            f"{'r1':>8} {'r2':>8} {'pull-up1':>8} {'pull-up2':>8} {'summer1':>8} {'summer2':>8} {'T arm':>8}"
            f" {'T shunt':>8}",
            " ".join(f"{value / 1e3:8.3f}" if value is not None else f"{'plain':>8}"
                     for value in (chosen.r1, chosen.r2, chosen.pullup1, chosen.pullup2, chosen.summer_first,
                                   chosen.summer_load, chosen.resonator_arm, chosen.resonator_shunt)),
            f"The summer inputs end at its virtual ground, {chosen.summer_ground:g} vdd. The T-network's arms and"
            " shunt replace R_g, and its shunt joins the halves."]


def distribution_lines():
    lines = ["", "Distributions (Gaussian)", "",
             f"{'name':20} {'mean':>8} {'sigma':>8} {'unit':9} drawn for"]
    for item in robustness.DISTRIBUTIONS:
        lines.append(f"{item.name:20} {item.mean:8.4g} {item.sigma:8.4g} {item.unit:9} {item.per}")
    offset = robustness.COMPARATOR_OFFSET.sigma
    level = robustness.SUMMER_VOLTS_PER_LEVEL * 1.8
    lines += ["",
              "R and C are drawn by the model from the case's seed. The comparator offset and the two op-amp",
              f"gains are drawn in that order from the seed's child stream {robustness.DRAW_STREAM}.",
              f"One DAC level at the summer output is taken as {robustness.SUMMER_VOLTS_PER_LEVEL:g} vdd"
              f" = {level:.2f} V at the comparator (summer noise gain near 2),",
              f"so a {offset * 1e3:g} mV offset sigma is {offset / level:.5f} DAC levels.",
              "The comparator sigma is a provisional StrongARM figure, and the op-amp gain is the mean and",
              "sigma of the signed-off op-amp's 40 samples at tt (worst 60.09 dB). The transistor-level draws",
              "replace both once the comparator and summer cells exist."]
    return lines


def monte_carlo_lines(model, timing):
    clock = time.monotonic()
    samples = robustness.monte_carlo(model, workers=WORKERS)
    timing.append(("Monte Carlo, 40 seeds, one batch a seed", time.monotonic() - clock))

    clock = time.monotonic()
    scatter = robustness.sndr_over_bins(model, (spectrum.BENCH_BIN,), phases=SCATTER_PHASES, workers=WORKERS)[:, 0]
    timing.append(("nominal record scatter, 40 phases", time.monotonic() - clock))

    lines = ["", f"Monte Carlo at -3 dBFS on bin {spectrum.BENCH_BIN}, seeds 0 to 39, clip levels on", "",
             f"{'seed':>4} {'offset mV':>9} {'A1 dB':>7} {'A2 dB':>7} {'SNDR dB':>8} {'NTF dB':>7}"
             f" {'lowest V':>8} {'highest V':>9} {'clipped':>7}"]
    for sample in samples:
        lines.append(f"{sample.draw.seed:4d} {sample.draw.offset_v * 1e3:9.3f} {sample.draw.gains_db[0]:7.3f}"
                     f" {sample.draw.gains_db[1]:7.3f} {sample.sndr_db:8.2f} {sample.ntf_change_db:+7.3f}"
                     f" {sample.swing[:, 0].min():8.3f} {sample.swing[:, 1].max():9.3f} {sample.fine_intervals:7d}")
    largest = max(abs(sample.ntf_change_db) for sample in samples)
    lines += ["", "NTF dB is the change of the in-band noise power gain of the exact DT loop against the nominal",
              f"(largest {largest:.3f} dB). Clipped counts the half periods that reached a clip level."]

    figures = robustness.summary([sample.sndr_db for sample in samples])
    reference = robustness.summary(scatter)
    lines += ["", f"{'SNDR dB':46} {'min':>6} {'p5':>6} {'median':>6} {'max':>6}",
              f"{'Monte Carlo, 40 seeds':46}" + "".join(f" {figures[key]:6.2f}" for key in figures),
              f"{'nominal loop, 40 tone phases k pi / 40':46}" + "".join(f" {reference[key]:6.2f}"
                                                                         for key in reference),
              "The 5th percentile interpolates linearly between order statistics. The phase row is the",
              "scatter of one record with the loop's trajectory alone, with no spread drawn."]

    worst = robustness.worst_sample(samples)
    draw = worst.draw
    lines += ["", f"Worst seed {draw.seed}: SNDR {worst.sndr_db:.2f} dB, comparator offset {draw.offset_v * 1e3:.3f} mV"
                  f" ({draw.offset():.5f} DAC levels), op-amp gains {draw.gains_db[0]:.3f} and"
                  f" {draw.gains_db[1]:.3f} dB",
              "its element draws, % of nominal:"]

    # The model draws R_g on every seed, so that a loop keeps its sequence, but a T-network takes its place.
    tee = model.passives.resonator_shunt is not None
    names = sorted(name for name in worst.elements if not (tee and name.startswith("r_g")))
    for start in range(0, len(names), 4):
        row = names[start:start + 4]
        lines.append("  " + "  ".join(f"{name:7} {worst.elements[name] * 100:+7.3f}" for name in row))

    clock = time.monotonic()
    seed_bins = robustness.seed_over_bins(model, draw)
    nominal_bins = robustness.sndr_over_bins(model)[0]
    timing.append(("worst seed and nominal on 14 bins", time.monotonic() - clock))
    lines += ["", f"Worst seed {draw.seed} on every tone bin, against the nominal loop", "",
              f"{'bin':>4} {'seed dB':>8} {'nominal':>8} {'diff':>6}"]
    for tone_bin, seeded, plain in zip(spectrum.TONE_BINS, seed_bins, nominal_bins):
        lines.append(f"{tone_bin:4d} {seeded:8.2f} {plain:8.2f} {seeded - plain:+6.2f}")
    lines.append(f"{'min':>4} {min(seed_bins):8.2f} {min(nominal_bins):8.2f}")
    lines.append(f"{'med':>4} {np.median(seed_bins):8.2f} {np.median(nominal_bins):8.2f}")
    return lines, worst, nominal_bins


def jitter_lines(model, timing):
    clock = time.monotonic()
    result = robustness.jitter(model, workers=WORKERS)
    timing.append(("jitter, 14 bins, with and without", time.monotonic() - clock))
    lines = ["", f"DAC jitter {robustness.JITTER_S * 1e12:g} ps rms at -3 dBFS, seed 0"
                 " (stretch row: at least 68 dB)", "",
             f"{'bin':>4} {'clean':>7} {'jitter':>7} {'diff':>6}"]
    for tone_bin, clean, jittered in zip(result.tone_bins, result.clean_db, result.jittered_db):
        lines.append(f"{tone_bin:4d} {clean:7.2f} {jittered:7.2f} {jittered - clean:+6.2f}")
    lines += [f"{'min':>4} {min(result.clean_db):7.2f} {min(result.jittered_db):7.2f}",
              f"{'med':>4} {np.median(result.clean_db):7.2f} {np.median(result.jittered_db):7.2f}",
              f"Bins below {STRETCH_DB:g} dB with jitter: {sum(value < STRETCH_DB for value in result.jittered_db)}"
              f" of {len(result.jittered_db)}."]

    tone = 10 * math.log10(result.tone)
    predicted = result.clean_noise + result.predicted_noise
    lines += ["", "Power means over the 14 bins (tone against in-band noise):",
              f"  clean {tone - 10 * math.log10(result.clean_noise):.2f} dB,"
              f" jittered {tone - 10 * math.log10(result.jittered_noise):.2f} dB,"
              f" clean plus eq. 3-14 from the runs' DAC transitions {tone - 10 * math.log10(predicted):.2f} dB",
              f"  jitter noise measured {result.jittered_noise - result.clean_noise:.3e},"
              f" predicted {result.predicted_noise:.3e} of full scale"]
    return lines, result


def power_up_lines(model, worst, timing):
    lines = ["", "Power-up from 0 V with the clock running, -3 dBFS, clip levels on", "",
             "The common mode has settled when both integrators' output common mode stays within",
             f"{robustness.CM_TOLERANCE_V * 1e3:g} mV of vdd/2. The differential swing has settled when each"
             " integrator's differential",
             "output stays inside the range that it spans over every run from rest of the same bin, after",
             f"their 256 settling periods, widened on each side by {robustness.SWING_MARGIN * 100:g} % of"
             " the span. Both are read",
             "at the sampling instants from period 0. Parting is the first period whose bit differs from the",
             "run from rest. Once the bits part, one record's SNDR differs by the record's own scatter, so",
             f"each bin runs at {POWER_UP_PHASES} tone phases pi k / {POWER_UP_PHASES} and the SNDR is the"
             " ensemble's mean tone power over",
             "its mean in-band noise, after 256 settling periods in both runs. Settling and parting are the",
             "worst phase's."]
    results = {}
    for label, design, seed, offset in (("nominal loop", model, 0, 0.0),
                                        (f"worst Monte Carlo seed {worst.draw.seed}",
                                         robustness.monte_carlo_model(model, worst.draw), worst.draw.seed,
                                         worst.draw.offset())):
        clock = time.monotonic()
        rows = robustness.power_up(design, phases=POWER_UP_PHASES, seed=seed, offset=offset, workers=WORKERS)
        timing.append((f"power-up, {label}, 14 bins x {POWER_UP_PHASES} phases", time.monotonic() - clock))
        results[label] = rows
        lines += ["", label, "",
                  f"{'bin':>4} {'CM':>5} {'swing':>6} {'SNDR':>7} {'rest':>7} {'diff':>6} {'parting':>8}"]
        for row in rows:
            lines.append(f"{row.tone_bin:4d} {periods(row.cm_periods):>5} {periods(row.swing_periods):>6}"
                         f" {row.sndr_db:7.2f} {row.nominal_db:7.2f} {row.sndr_db - row.nominal_db:+6.2f}"
                         f" {periods(row.first_parting):>8}")
        needed = [None if None in (row.cm_periods, row.swing_periods) else max(row.cm_periods, row.swing_periods)
                  for row in rows]
        last = None if None in needed else max(needed)
        largest = max(abs(row.sndr_db - row.nominal_db) for row in rows)
        enough = last is not None and last <= robustness.SETTLE
        lines.append(f"settled after {periods(last)} periods at the latest, {'within' if enough else 'beyond'}"
                     f" the 256 settling periods; largest |SNDR - rest| {largest:.2f} dB"
                     f" ({'within' if largest <= robustness.SNDR_TOLERANCE_DB else 'beyond'} 1 dB)")
    return lines, results


def recovery_lines(model, timing):
    clock = time.monotonic()
    rows = robustness.recovery(model, workers=WORKERS)
    timing.append((f"overload recovery, 14 bins x {robustness.RECOVERY_PHASES} phases", time.monotonic() - clock))
    starts = rows[0].starts
    lines = ["", f"Overload recovery: {robustness.SETTLE} periods at -3 dBFS, +3 dBFS for"
                 f" {robustness.OVERLOAD_PERIODS} periods, then -3 dBFS, clip levels on", "",
             "The tone's amplitude is stepped by scaling the cos and sin states of the continued state,",
             "which keeps its phase. The nominal is the same run without the overload, continued from the",
             "same state. One record's SNDR scatters by 1 to 2 dB with the loop's trajectory, so each bin",
             f"runs at {robustness.RECOVERY_PHASES} tone phases pi k / {robustness.RECOVERY_PHASES} and its SNDR"
             " is the ensemble's mean tone power",
             "over its mean in-band noise, for 4096-point records starting s periods after the step. The loop",
             "has recovered at the first s from which every later record is no more than 1 dB below the",
             "nominal. The swing and CM columns apply the power-up rule from the step, with the band taken",
             "from every nominal run of the bin, and give the worst phase.",
             "Clip counts the phases that reached a clip level at +3 dBFS, and fine is the most half periods",
             f"of one phase stepped finely there (of {2 * robustness.OVERLOAD_PERIODS}).", "",
             f"{'bin':>4} {'nominal':>7} " + " ".join(f"{'s=' + str(first):>6}" for first in starts)
             + f" {'after':>6} {'swing':>6} {'CM':>4} {'clip':>5} {'fine':>5}"]
    for row in rows:
        differences = " ".join(f"{after - nominal:+6.2f}" for after, nominal in zip(row.recovered_db, row.nominal_db))
        lines.append(f"{row.tone_bin:4d} {row.nominal_db[0]:7.2f} {differences}"
                     f" {periods(row.recovered_after):>6} {periods(row.swing_periods):>6}"
                     f" {periods(row.cm_periods):>4} {row.clipped:5d} {row.fine_intervals:5d}")

    worst = robustness.worst_recovery(rows)
    shortfall = max(nominal - after for nominal, after in zip(worst.nominal_db, worst.recovered_db))
    sides = ", ".join(f"integrator {stage} {clip_sides(low, high)}"
                      for stage, (low, high) in enumerate(worst.clip_sides, 1))
    lines += ["", "The columns s = 0 to 256 give the ensemble SNDR after the overload less the nominal, in dB.",
              f"Worst bin {worst.tone_bin}: recovered at s = {periods(worst.recovered_after)}, swing back after"
              f" {periods(worst.swing_periods)} periods, "
              + (f"at most {shortfall:.2f} dB below the nominal;" if shortfall > 0 else "never below the nominal;"),
              f"clip levels reached at +3 dBFS by {sides}.",
              f"A clip level was reached in {sum(row.clipped for row in rows)} of"
              f" {len(rows) * robustness.RECOVERY_PHASES} runs.",
              "The Hann window gives the first 16 samples of a record less than 1.5e-4 of its peak weight, so",
              "the SNDR rule can't resolve a recovery of a few tens of periods; the swing column can.",
              f"Worker time of the +3 dBFS runs: {rows[0].overload_seconds:.0f} s."]
    return lines, rows


def main():
    started = time.monotonic()
    spec = cli.read_spec(ROOT / SPEC)
    model = design_model(spec)
    timing = []

    lines = ["# generated by studies/robustness/run.py", "", f"Revision {revision()}.",
             "Every run is at -3 dBFS (amplitude 10^(-3/20) of the DAC level) with 4096-point records after",
             "256 settling periods from rest unless stated, and clip levels at 0.2 V and vdd - 0.2 V.",
             f"Worker processes: {WORKERS}, one thread each."]
    lines += loop_lines(spec, model)
    lines += distribution_lines()
    part, worst, _ = monte_carlo_lines(model, timing)
    lines += part
    part, _ = jitter_lines(model, timing)
    lines += part
    part, _ = power_up_lines(model, worst, timing)
    lines += part
    part, _ = recovery_lines(model, timing)
    lines += part

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    lines += ["", "Run time", "", f"{'part':52} {'wall s':>7}"]
    lines += [f"{label:52} {seconds:7.1f}" for label, seconds in timing]
    lines += [f"{'whole study':52} {time.monotonic() - started:7.1f}",
              f"{'processor time, this process and its workers':52} {processor:7.1f}"]

    text = "\n".join(lines) + "\n"
    (Path(__file__).parent / "results.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
