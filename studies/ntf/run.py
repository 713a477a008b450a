#!/usr/bin/env python3
"""NTF study: scales, judges and picks the loop's prototype NTF at the design's passives, judges the
specification's loop on them, and writes results.txt beside itself."""

import os

# one thread a worker, set before numpy is imported here or in a worker
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import argparse  # noqa: E402
import math  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ProcessPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from loopsizer import cli, conversion, ntf, spectrum  # noqa: E402

SPEC = "specs/ctdsm_sky130.toml"
WORKERS = 3
RESULTS = Path(__file__).resolve().parent / "results.txt"
QUICK_RESULTS = ROOT / "build" / "studies" / "ntf" / "results_quick.txt"

FULL = {
    "gains": ntf.OUT_OF_BAND_GAINS,
    "bins": spectrum.TONE_BINS,
    "levels": tuple(range(-20, 1)),
}
QUICK = {
    "gains": (1.5, 2.0),
    "bins": (3, 9, 17, 29),
    "levels": tuple(range(-20, 1, 2)),
}


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise SystemExit(f"ntf study: can't read the revision ({problem})")
    return done.stdout.strip()


def complex_text(values):
    return ", ".join(f"{float(value.real)!r} {'-' if value.imag < 0 else '+'} {abs(float(value.imag))!r}j"
                     for value in values)


def design_of(spec):
    """The specification's prototype, gains and loop, and the passives file it names, read once."""
    converted = spec["conversion"]
    candidate, gains = ntf.design_candidate(converted)
    path = spec["passives"]["sizing"]
    found = ntf.design_passives(converted.loop, ROOT / path, spec["kit"])
    return {"candidate": candidate, "gains": gains, "loop": converted.loop, "path": path, "passives": found}


def combinations(limits):
    return [(scale, name) for scale in ntf.RC_SCALES for name, _ in limits.corners]


def grid_header(limits, width, lead):
    """Two header lines over one cell per RC scale and corner."""
    corners = len(limits.corners)
    scales = " ".join(f"{f'RC {scale:g}':^{corners * (width + 1) - 1}}" for scale in ntf.RC_SCALES)
    names = " ".join(f"{name:>{width}}" for _, name in combinations(limits))
    return lead + scales, lead + names


# the runs

def run(settings, pool, limits, design, log):
    tt = [corner for corner in limits.corners if corner[0] == "tt"]
    bins = settings["bins"]
    found = {"outcomes": []}

    def own(candidate, gains):
        return ntf.passives_for(ntf.loop(candidate, gains), design["passives"])

    def batch(jobs):
        outcomes = list(pool.map(ntf.run_job, jobs))
        found["outcomes"] += outcomes
        return outcomes

    # gains from ideal runs at tt vdd, every bin and RC scale in one batch
    candidates = ntf.candidates(settings["gains"])
    ideal = batch([ntf.Job(candidate, ntf.REFERENCE_GAINS, ntf.cases(bins, ntf.RC_SCALES, tt),
                           own(candidate, ntf.REFERENCE_GAINS), clip=False) for candidate in candidates])
    gains, largest, spread, areas = {}, {}, {}, {}
    for candidate, outcome in zip(candidates, ideal):
        gains[candidate], largest[candidate] = ntf.gains_from([outcome], limits)
        per_case = ntf.excursions(outcome.swing, [case.vdd for case in outcome.job.cases])
        scales = np.array([case.rc_scale for case in outcome.job.cases])
        spread[candidate] = max((per_case[scales == s].max(axis=0) / np.median(per_case[scales == s], axis=0)).max()
                                for s in ntf.RC_SCALES)
        areas[candidate] = ntf.passive_area(ntf.loop(candidate, gains[candidate]), design["passives"])
    log(f"gains of {len(candidates)} prototypes")

    # every prototype at every RC scale, corner and summer pole, with clipping
    jobs = [ntf.Job(candidate, gains[candidate], ntf.cases(bins, [scale], limits.corners),
                    own(candidate, gains[candidate]), summer_wt=wt)
            for candidate in candidates for wt in ntf.SUMMER_WTS for scale in ntf.RC_SCALES]
    table = ntf.points(batch(jobs), limits, {c: areas[c].total for c in candidates})
    ranking = ntf.rank(table, limits)
    chosen = ntf.pick(table, limits).candidate
    log(f"judged {len(jobs)} batches, picked {chosen.label}")

    # The specification's loop at exactly the file's passives, which were drawn for its gains:
    # every point of the judging, the unit-delay form and the amplitude sweep.
    built, scaled, exact = design["candidate"], design["gains"], design["passives"]
    judge_jobs = [ntf.Job(built, scaled, ntf.cases(bins, [scale], limits.corners), exact, summer_wt=wt)
                  for wt in ntf.SUMMER_WTS for scale in ntf.RC_SCALES]
    unit_jobs = [ntf.Job(built, scaled, ntf.cases(bins, [scale], limits.corners), exact, summer_wt=wt, form="unit")
                 for wt in ntf.SUMMER_WTS for scale in ntf.RC_SCALES]
    sweep_jobs = [ntf.Job(built, scaled, ntf.cases(bins, ntf.RC_SCALES, tt, level), exact)
                  for level in settings["levels"]]
    outcomes = batch(judge_jobs + unit_jobs + sweep_jobs)
    area = ntf.passive_area(design["loop"], exact)
    judged = ntf.points(outcomes[:len(judge_jobs)], limits, {built: area.total})
    unit = ntf.points(outcomes[len(judge_jobs):len(judge_jobs) + len(unit_jobs)], limits, {built: area.total})
    log("the specification's loop, its unit-delay form and amplitude sweep")

    return {"candidates": candidates, "gains": gains, "largest": largest, "spread": spread, "areas": areas,
            "table": table, "ranking": ranking, "chosen": chosen, "design": design, "design_area": area,
            "judged": judged, "unit": unit, "sweep": outcomes[len(judge_jobs) + len(unit_jobs):],
            "outcomes": found["outcomes"]}


# the results file

def passives_text(design):
    chosen = design["passives"]
    tee = chosen.resonator_arm is not None
    return [
        f"Passives of {design['path']}, the specification's own, one half in kOhm: r1 {chosen.r1 / 1e3:.6g},"
        f" r2 {chosen.r2 / 1e3:.6g}, pull-ups {chosen.pullup1 / 1e3:.6g} and {chosen.pullup2 / 1e3:.6g},"
        f" summer inputs on the first and second integrator {chosen.summer_first / 1e3:.6g} and"
        f" {chosen.summer_load / 1e3:.6g} at {chosen.summer_ground:g} vdd, resonator "
        + (f"T-network of {chosen.resonator_arm / 1e3:.6g} kOhm arms and a {chosen.resonator_shunt / 1e3:.6g} kOhm"
           f" shunt joining the halves ({ntf.resonator_error(design['loop'], chosen):+.2g} off k1 r1 / g)"
           if tee else "plain"),
        "Every prototype runs on them with the T-network's shunt derived again for its own k1 r1 / g (no T-network"
        " without the optimised zero); the specification's loop runs on them exactly.",
    ]


def settings_text(found, limits, settings, quick):
    up, down = ntf.allowed_excursion(limits)
    binding_up = max(limits.corners, key=lambda corner: corner[1])[0]
    binding_down = min(limits.corners, key=lambda corner: corner[1])[0]
    prototypes = len(found["candidates"])
    chosen = found["design"]["passives"]
    arms = (f"the design's {chosen.resonator_arm / 1e3:.6g} kOhm arms" if chosen.resonator_arm is not None
            else f"two {ntf.TEE_ARM_OHMS / 1e3:g} kOhm arms")
    return passives_text(found["design"]) + [
        "",
        f"mode {'quick' if quick else 'full'}: {prototypes} prototypes (out-of-band gain"
        f" {', '.join(f'{g:.1f}' for g in settings['gains'])}, with and without the optimised zero),"
        f" tone bins {', '.join(map(str, settings['bins']))}",
        f"judged at {ntf.LEVEL_DBFS:g} dBFS, RC {', '.join(f'{s:g}' for s in ntf.RC_SCALES)},"
        f" corners {', '.join(f'{n} {v:g} V' for n, v in limits.corners)} with clipping,"
        f" wp T {', '.join(f'{w:g}' for w in ntf.SUMMER_WTS)} (coefficients converted for {ntf.NOMINAL_WT:g})",
        f"SNDR rows {', '.join(f'{r:g} dB at RC {s:g}' for s, r in sorted(limits.sndr_rows.items()))},"
        f" held at every corner; window {limits.window[0]:g} to {limits.window[1]:g} V",
        "",
        f"Swing scaling: gains from an ideal run (no clipping, tt, wp T {ntf.NOMINAL_WT:g}) at k1, k2 ="
        f" {ntf.REFERENCE_GAINS[0]:g}, {ntf.REFERENCE_GAINS[1]:g}, largest per-half excursion around vdd/2"
        f" over the bins and RC scales",
        f"margin {ntf.SWING_MARGIN:g} V: allowed excursion {up:.4f} of vdd upwards ({binding_up}),"
        f" {down:.4f} of vdd downwards ({binding_down})",
        "",
        f"Area model: MIM at {ntf.MIM_F_PER_UM2 * 1e15:g} fF/um^2 (plate only), res_high_po at"
        f" {ntf.SHEET_OHMS:g} ohm/sq, {ntf.RESISTOR_WIDTH_UM:g} um wide at a {ntf.RESISTOR_SPACING_UM:g} um"
        f" spacing, strips of at most {ntf.STRIP_UM:g} um with a {ntf.CONTACT_HEAD_UM:g} um contact head at each end",
        f"counted: C1, C2, the input and DAC resistors ({chosen.r1 / 1e3:.6g} kOhm) and the second integrator's"
        f" input ({chosen.r2 / 1e3:.6g} kOhm), two halves each, and the resonator resistor R_g of an optimised"
        f" zero, plain or as T-networks with {arms} a half and one shunt joining the halves",
        "",
        "Score: eligible when the worst swing margin is not negative, nothing clipped and the passives (with the"
        f" T-network) take at most {ntf.AREA_SHARE:.0%} of the {limits.area_um2:g} um^2 row;"
        " eligible prototypes rank by the worst SNDR margin to the row of each point,"
        " an exact tie going to the smaller area, then the larger swing margin",
    ]


def prototype_rows(found, limits):
    pairs = combinations(limits)
    blank = " " * 41
    sndr_scales, sndr_names = grid_header(limits, 7, "")
    lines = ["Prototypes: passive area in um^2 with plain resonator resistors and with the T-network, then the worst"
             " SNDR in dB and the worst swing margin in mV over the summer poles at each RC scale and corner,"
             " the score (worst SNDR margin, dB) and the rank",
             f"{blank}{'worst SNDR, dB':^{len(sndr_names)}} | {'worst swing margin, mV':^{len(sndr_names)}} |",
             f"{blank}{sndr_scales} | {sndr_scales} |",
             f"{'gain':>4} {'zero':>4} {'k1':>7} {'k2':>7} {'plain':>6} {'tee':>6}  {sndr_names} | {sndr_names} |"
             f" {'score':>6} {'rank':>4}"]
    table, ranking = found["table"], found["ranking"]
    order = {score.candidate: place for place, score in enumerate(ranking, 1)}
    swing = ntf.swing_margins(table, limits)
    for candidate in found["candidates"]:
        k1, k2 = found["gains"][candidate]
        area = found["areas"][candidate]
        mine = (table["gain"] == candidate.gain) & (table["optimised"] == candidate.optimised)
        sndr_cells, swing_cells = [], []
        for scale, corner in pairs:
            at = mine & np.isclose(table["rc_scale"], scale) & (table["corner"] == corner)
            sndr_cells.append(f"{table['sndr_db'][at].min():7.2f}")
            swing_cells.append(f"{swing[at].min() * 1e3:7.1f}")
        score = ranking[order[candidate] - 1]
        lines.append(f"{candidate.gain:4.1f} {'opt' if candidate.optimised else 'dc':>4} {k1:7.4f} {k2:7.4f}"
                     f" {area.plain_total:6.0f} {area.total:6.0f}  " + " ".join(sndr_cells) + " | "
                     + " ".join(swing_cells) + f" | {score.sndr_margin_db:+6.2f} {order[candidate]:4d}"
                     + (f"  rejected: {score.rejected}" if score.rejected else ""))
    return lines


def scaling_rows(found):
    lines = ["Excursions of the ideal runs at the reference gains (DAC units, largest over bins and RC scales),"
             " and the largest ratio of the largest to the median excursion over the bins at one RC scale",
             f"{'gain':>4} {'zero':>4} {'x1 up':>7} {'x1 down':>7} {'x2 up':>7} {'x2 down':>7} {'max/median':>10}"]
    for candidate in found["candidates"]:
        largest, spread = found["largest"][candidate], found["spread"][candidate]
        lines.append(f"{candidate.gain:4.1f} {'opt' if candidate.optimised else 'dc':>4}"
                     f" {largest[0, 0]:7.4f} {largest[0, 1]:7.4f} {largest[1, 0]:7.4f} {largest[1, 1]:7.4f}"
                     f" {spread:10.3f}")
    return lines


def area_rows(found):
    chosen = found["design"]["passives"]
    lines = ["Passive area (um^2)",
             f"{'gain':>4} {'zero':>4} {'C1 pF':>6} {'C2 pF':>6} {'caps':>6} {'main R':>6} {'R_g MOhm':>8}"
             f" {'shunt kOhm':>10} {'R_g':>6} {'tee':>5} {'plain':>6} {'with tee':>8}"]
    for candidate in found["candidates"]:
        k1, k2 = found["gains"][candidate]
        area = found["areas"][candidate]
        c1 = ntf.PERIOD / (k1 * chosen.r1) * 1e12
        c2 = ntf.PERIOD / (k2 * chosen.r2) * 1e12
        lines.append(f"{candidate.gain:4.1f} {'opt' if candidate.optimised else 'dc':>4} {c1:6.3f} {c2:6.3f}"
                     f" {area.capacitors:6.0f} {area.resistors:6.0f} {area.resonator_ohms / 1e6:8.3f}"
                     f" {area.shunt_ohms / 1e3:10.2f} {area.resonator:6.0f} {area.tee:5.0f}"
                     f" {area.plain_total:6.0f} {area.total:8.0f}")
    return lines


def ranking_rows(found, count=5):
    lines = [f"Top {count} at the design's passives",
             f"{'rank':>4} {'gain':>4} {'zero':>4} {'SNDR margin dB':>14} {'swing margin mV':>15} {'area um^2':>9}"]
    for place, score in enumerate(found["ranking"][:count], 1):
        lines.append(f"{place:4d} {score.gain:4.1f} {'opt' if score.optimised else 'dc':>4}"
                     f" {score.sndr_margin_db:+14.2f} {score.swing_margin_v * 1e3:15.1f} {score.area_um2:9.0f}")
    return lines


def point_rows(table, limits):
    sndr = ntf.sndr_margins(table, limits)
    swing = ntf.swing_margins(table, limits)
    lines = [f"{'RC':>4} {'corner':>8} {'wp T':>5} {'worst dB':>8} {'bin':>4} {'median':>7} {'margin':>7}"
             f" {'low V':>7} {'high V':>7} {'swing mV':>8} {'clipped':>7}"]
    for index in np.lexsort((table["summer_wt"], table["corner"], table["rc_scale"])):
        row = table[index]
        lines.append(f"{row['rc_scale']:4g} {row['corner']:>8} {row['summer_wt']:5g} {row['sndr_db']:8.2f}"
                     f" {row['worst_bin']:4d} {row['median_db']:7.2f} {sndr[index]:+7.2f} {row['swing_low']:7.4f}"
                     f" {row['swing_high']:7.4f} {swing[index] * 1e3:8.1f} {row['clipped']:7d}")
    return lines


def pick_rows(found):
    chosen = found["chosen"]
    k1, k2 = found["gains"][chosen]
    score = found["ranking"][0]
    design = found["design"]
    built = design["candidate"]
    same = chosen == built
    moved = [found_gain / given - 1 for found_gain, given in zip((k1, k2), design["gains"])]
    return [
        f"Pick at the design's passives: out-of-band gain {chosen.gain:.1f},"
        f" {'with' if chosen.optimised else 'without'} the optimised zero, k1 = {k1:.6g}, k2 = {k2:.6g}",
        f"worst SNDR margin {score.sndr_margin_db:+.2f} dB, worst swing margin {score.swing_margin_v * 1e3:.1f} mV,"
        f" meets every row: {'yes' if score.meets else 'no'}",
        f"{SPEC} holds out-of-band gain {built.gain:.1f} {'with' if built.optimised else 'without'} the optimised"
        f" zero at k1 = {design['gains'][0]:.6g}, k2 = {design['gains'][1]:.6g}: the pick "
        + ("is the same prototype" if same else "differs")
        + ("" if not same else " with the same gains" if max(map(abs, moved)) < 1e-9
           else f", its gains {moved[0]:+.3%} and {moved[1]:+.3%} off"),
    ]


def worst_grid(table, limits):
    """Worst bin at each summer pole, RC scale and corner, then over the poles with the swing margin and clips."""
    pairs = combinations(limits)
    swing = ntf.swing_margins(table, limits)

    def cells(value, wt=None):
        found = []
        for scale, corner in pairs:
            at = np.isclose(table["rc_scale"], scale) & (table["corner"] == corner)
            if wt is not None:
                at &= np.isclose(table["summer_wt"], wt)
            found.append(value(at))
        return " ".join(found)

    lines = list(grid_header(limits, 7, " " * 14))
    for wt in ntf.SUMMER_WTS:
        lines.append(f"{f'wp T {wt:g}':>9} {'dB':>4} " + cells(lambda at: f"{table['sndr_db'][at].min():7.2f}", wt))
    return lines + [f"{'worst':>9} {'dB':>4} " + cells(lambda at: f"{table['sndr_db'][at].min():7.2f}"),
                    f"{'':>9} {'mV':>4} " + cells(lambda at: f"{swing[at].min() * 1e3:7.1f}"),
                    f"{'':>9} {'clips':>4} " + cells(lambda at: f"{table['clipped'][at].sum():7d}")]


def design_rows(found, limits):
    design = found["design"]
    built, (k1, k2) = design["candidate"], design["gains"]
    converted = ntf.conversion_of(built, (k1, k2))
    loop = converted.loop
    prototype = converted.prototype
    zeros, poles = loop.ntf()
    judged = found["judged"]
    score = ntf.rank(judged, limits)[0]
    area = found["design_area"]
    chosen = design["passives"]
    peak, in_band = conversion.ntf_figures(*loop.dt_equivalent(), ntf.OSR)
    _, ideal_band = conversion.ntf_figures(*prototype.loop_filter(), ntf.OSR)
    lines = [
        f"Specification's loop at the passives of {design['path']}: out-of-band gain {built.gain:.1f},"
        f" {'with' if built.optimised else 'without'} the optimised zero",
        f"k1 = {k1!r}",
        f"k2 = {k2!r}",
        f"worst SNDR margin {score.sndr_margin_db:+.2f} dB, worst swing margin {score.swing_margin_v * 1e3:.1f} mV,"
        f" {score.clipped} clipped half periods, meets every row: {'yes' if score.meets else 'no'}",
        f"passive area {area.total:.0f} um^2 with the T-network ({area.total / limits.area_um2:.1%} of the row),"
        f" {area.plain_total:.0f} um^2 with plain resonator resistors, C1 {ntf.PERIOD / (k1 * chosen.r1) * 1e12:.4g} pF"
        f" and C2 {ntf.PERIOD / (k2 * chosen.r2) * 1e12:.4g} pF a half",
        f"prototype NTF zeros: {complex_text(prototype.zeros)}",
        f"prototype NTF poles: {complex_text(prototype.poles)}",
        f"half-delay coefficients at wp T {ntf.NOMINAL_WT:g}: a0 = {float(loop.a0)!r}, a1 = {float(loop.a1)!r},"
        f" a2 = {float(loop.a2)!r}, kb = {float(loop.kb)!r}, g = {float(loop.g)!r}",
        f"exact DT equivalent's NTF zeros: {complex_text(zeros)}",
        f"exact DT equivalent's NTF poles: {complex_text(poles)}",
        f"peak |NTF| {peak:.4f}, in-band noise power gain {10 * math.log10(in_band / ideal_band):+.4f} dB"
        " against the prototype",
        f"resonator R_g {area.resonator_ohms:.6g} ohm a half"
        + (f"; T-network of the file: arms {chosen.resonator_arm:.6g} ohm, shunt joining the halves"
           f" {chosen.resonator_shunt:.6g} ohm" if chosen.resonator_arm is not None else ", plain"),
        "",
        "Worst bin of the specification's loop at each summer pole, RC scale and corner, then over the summer"
        " poles with the worst swing margin and the clipped half periods",
    ]
    lines += worst_grid(judged, limits)
    return lines + ["", "Points of the specification's loop"] + point_rows(judged, limits)


def unit_rows(found, limits):
    chosen = found["design"]["candidate"]
    gains = found["design"]["gains"]
    half, unit = found["judged"], found["unit"]
    lines = ["Unit-delay form of the specification's loop, same gains and passives, wp T 7, 10, 13 with"
             " coefficients converted for 10"]
    for form in ("half", "unit"):
        loop = ntf.conversion_of(chosen, gains, form).loop
        peak, in_band = conversion.ntf_figures(*loop.dt_equivalent(), ntf.OSR)
        lines.append(f"{form:4}: a1 = {loop.a1:.6f}, a2 = {loop.a2:.6f}, kb = {loop.kb:.6f},"
                     f" peak |NTF| {peak:.4f}, in-band noise power gain {10 * math.log10(in_band):.3f} dB")
    pairs = combinations(limits)
    lines += grid_header(limits, 7, " " * 13)
    for name, table in (("half", half), ("unit", unit)):
        swing = ntf.swing_margins(table, limits)
        sndr_cells, swing_cells, clip_cells = [], [], []
        for scale, corner in pairs:
            at = np.isclose(table["rc_scale"], scale) & (table["corner"] == corner)
            sndr_cells.append(f"{table['sndr_db'][at].min():7.2f}")
            swing_cells.append(f"{swing[at].min() * 1e3:7.1f}")
            clip_cells.append(f"{table['clipped'][at].sum():7d}")
        lines += [f"{name:>4} {'dB':>6}  " + " ".join(sndr_cells),
                  f"{'':>4} {'mV':>6}  " + " ".join(swing_cells),
                  f"{'':>4} {'clips':>6}  " + " ".join(clip_cells)]
    lines += ["", "Points of the unit-delay form"] + point_rows(unit, limits)
    return lines


def sweep_rows(found, settings):
    lines = ["Amplitude sweep of the specification's loop: tt with clipping, wp T 10; worst and median over the bins,"
             " and the half periods that clipped",
             f"{'dBFS':>5} " + " ".join(f"{f'RC {s:g} worst':>13} {'median':>7} {'clips':>6}" for s in ntf.RC_SCALES)]
    by_scale = {scale: {"worst": [], "median": [], "clipped": []} for scale in ntf.RC_SCALES}
    levels = settings["levels"]
    for level, outcome in zip(levels, found["sweep"]):
        cells = []
        for scale in ntf.RC_SCALES:
            mine = np.array([math.isclose(case.rc_scale, scale) for case in outcome.job.cases])
            worst = float(outcome.sndr_db[mine].min())
            median = float(np.median(outcome.sndr_db[mine]))
            clipped = int(outcome.clipped[mine].sum())
            by_scale[scale]["worst"].append(worst)
            by_scale[scale]["median"].append(median)
            by_scale[scale]["clipped"].append(clipped)
            cells.append(f"{worst:13.2f} {median:7.2f} {clipped:6d}")
        lines.append(f"{level:5d} " + " ".join(cells))
    lines += ["", f"Overload: the lowest level at which an output clips, or above the worst-bin peak the worst bin"
                  f" falls more than {ntf.OVERLOAD_DROP_DB:g} dB below that peak"]
    for scale, columns in by_scale.items():
        peak = int(np.argmax(columns["worst"]))
        overload = ntf.overload_level(levels, columns["worst"], columns["clipped"])
        clean = [level for level in levels if overload is None or level < overload]
        lines.append(f"RC {scale:g}: worst-bin peak {columns['worst'][peak]:.2f} dB at {levels[peak]} dBFS,"
                     f" median peak {max(columns['median']):.2f} dB,"
                     + (f" overload from {overload:g} dBFS, last clean level {clean[-1]:g} dBFS"
                        if overload is not None else f" no overload up to {levels[-1]} dBFS"))
    return lines


def cost_rows(found, seconds):
    outcomes = found["outcomes"]
    simulated = sum(outcome.seconds for outcome in outcomes)
    cases = sum(len(outcome.job.cases) for outcome in outcomes)
    return [f"Run time {seconds:.0f} s on {WORKERS} worker processes: {len(outcomes)} batches, {cases} cases"
            f" of 4352 periods, {simulated:.0f} s of simulation summed over the batches"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--quick", action="store_true",
                        help="4 prototypes, 4 tone bins and 2 dB sweep steps, written under build/")
    args = parser.parse_args(argv)
    settings = QUICK if args.quick else FULL
    limits = ntf.read_limits(ROOT / ntf.LIMITS)
    design = design_of(cli.read_spec(ROOT / SPEC))
    started = time.perf_counter()
    stamp = revision()

    def log(message):
        print(f"{time.perf_counter() - started:7.0f} s  {message}", file=sys.stderr, flush=True)

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found = run(settings, pool, limits, design, log)
    seconds = time.perf_counter() - started

    lines = ["# generated by studies/ntf/run.py", f"revision {stamp}", ""]
    for part in (settings_text(found, limits, settings, args.quick), prototype_rows(found, limits),
                 scaling_rows(found), area_rows(found), ranking_rows(found), pick_rows(found),
                 design_rows(found, limits), unit_rows(found, limits), sweep_rows(found, settings),
                 cost_rows(found, seconds)):
        lines += part + [""]
    path = QUICK_RESULTS if args.quick else RESULTS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[:-1]) + "\n")
    print(f"wrote {path.relative_to(ROOT)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
