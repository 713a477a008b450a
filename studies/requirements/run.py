"""Op-amp requirements of the default specification's loop on its passives, their SNDR confirmations and
current-limit costs."""

import os

# one thread a worker, set before numpy loads
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ[_name] = "1"

import math  # noqa: E402
import subprocess  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
import tomllib  # noqa: E402
from concurrent.futures import ProcessPoolExecutor  # noqa: E402
from dataclasses import replace  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from loopsizer import behavioural, cli, ntf, requirements, spectrum  # noqa: E402
from loopsizer import corners as corner_table  # noqa: E402
from loopsizer.requirements import with_opamp, with_summer  # noqa: E402

SPEC = ROOT / "specs/ctdsm_sky130.toml"
LIMITS = ROOT / "signoff/ctdsm_sky130.limits.toml"
SIGNOFF_RECORD = ROOT / "runs/ctdsm_sky130_signoff.md"
RESULTS = Path(__file__).parent / "results.txt"
WORKERS = 3
BINS = spectrum.TONE_BINS

# rows of the sign-off record with the op-amp's worst loaded gain and UGF over the corners
GAIN_ROW = "DC gain of each op-amp with the load it drives in the modulator"
UGF_ROW = "unity-gain frequency of each loaded op-amp"

# class-A sink a side of the first integrator's sized op-amp, from its design file, and the
# sinks that the limited runs sweep (27.5 uA was the first layout's)
SIGNED_OFF_SINK_A = tomllib.loads((ROOT / "sizing/sky130/opamp_design.toml").read_text())["search"]["sink_ua"] * 1e-6
SINK_LIMITS_A = (27.5e-6, 30e-6, 40e-6, 60e-6)

# +3 dBFS with clipping steps most half periods finely, so those runs keep 1024 points
SHORT_SETTLE = 64
SHORT_SAMPLES = 1024 + SHORT_SETTLE

# swing rows of the limits
SWING_LOW_V = 0.2
SWING_HIGH_V = 1.6


def signed_off_worst(path, row):
    """Worst value and its corner from one row of a sign-off record's specification table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    for line in path.read_text(encoding="utf-8").splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] != row:
            continue
        if len(cells) < 5:
            raise ValueError(f"{path}: row {row!r} has {len(cells)} cells")
        try:
            worst = float(cells[2])
        except ValueError:
            raise ValueError(f"{path}: row {row!r} has {cells[2]!r} as its worst, not a number") from None
        if not math.isfinite(worst):
            raise ValueError(f"{path}: row {row!r} has no finite worst")
        return worst, cells[4]
    raise ValueError(f"{path}: no row {row!r}")


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError(f"git rev-parse failed: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def both(model, **settings):
    """Both integrators with the same op-amp."""
    opamp = behavioural.OpAmp(**settings)
    return replace(model, opamps=(opamp, opamp))


# jobs, each run in a worker

def timed_compute(spec, corners, passives):
    start = time.perf_counter()
    figures = requirements.compute(spec, corners=corners, passives=passives)
    return figures, time.perf_counter() - start


def timed_searches(model, osr):
    start = time.perf_counter()
    reference, found = requirements.searches(model, osr)
    factors = requirements.joint(model, reference, found, osr)
    return reference, found, factors, time.perf_counter() - start


def sndr_run(model, dbfs=requirements.MINUS_3_DBFS, vdd=1.8):
    """SNDR and in-band noise of each tone bin, with the run's extremes and cost."""
    start = time.perf_counter()
    cases = behavioural.batch(tone_bin=list(BINS), amplitude=10 ** (dbfs / 20), vdd=vdd)
    result = behavioural.simulate(model, cases)
    estimates = [spectrum.estimate(bits.astype(float), k, settle=0) for bits, k in zip(result.bits, BINS)]
    return {
        "sndr": np.array([e["sndr_db"] for e in estimates]),
        "noise": float(np.mean([e["inband_noise"] for e in estimates])),
        "swing": result.swing,
        "current": result.current,
        "quantiser_peak": float(np.max(np.abs(result.quantiser))),
        "fine": int(result.fine_intervals.sum()),
        "seconds": time.perf_counter() - start,
    }


def clipped_overload(model, corners):
    start = time.perf_counter()
    runs = requirements.corner_runs(model, corners, requirements.OVERLOAD_TOP_DBFS, samples=SHORT_SAMPLES,
                                    settle=SHORT_SETTLE)
    return runs, time.perf_counter() - start


# the points that the thresholds fix

def threshold_points(model, least, wp_t_min, ugf_hz):
    """Models keyed 'group:label'; the groups are a1, g1, a2, g2 and s (threshold, then below), sweep and all."""
    points = {}
    for stage in requirements.STAGES:
        gain = least[f"integrator{stage}.dc_gain_db"]
        gbw = least[f"integrator{stage}.gbw_hz"]
        points[f"a{stage}:{gain:.1f} dB"] = with_opamp(model, stage, dc_gain=10 ** (gain / 20))
        weaker = 10 ** ((gain - 20) / 20)
        points[f"a{stage}:{gain - 20:.1f} dB, 20 dB less"] = with_opamp(model, stage, dc_gain=weaker)
        points[f"g{stage}:{gbw / 1e6:.1f} MHz"] = with_opamp(model, stage, gbw_hz=gbw)
        points[f"g{stage}:{gbw / 4e6:.1f} MHz, a quarter"] = with_opamp(model, stage, gbw_hz=gbw / 4)
    points[f"s:wp T {wp_t_min:.2f}"] = with_summer(model, wp_t_min)
    points[f"s:wp T {wp_t_min / 4:.2f}, a quarter of the GBW"] = with_summer(model, wp_t_min / 4)
    points[f"s:wp T {least['summer.wp_t']:.3f}, the in-band bound"] = with_summer(model, least["summer.wp_t"])

    for hz in (ugf_hz, 20e6, 10e6, 5e6, 2.5e6):
        points[f"sweep:integrator1 {hz / 1e6:g} MHz"] = with_opamp(model, 1, gbw_hz=hz)
    for hz in (16e6, 8e6, 4e6, 2e6):
        points[f"sweep:integrator2 {hz / 1e6:g} MHz"] = with_opamp(model, 2, gbw_hz=hz)
    for wp_t in (7.0, 5.0, 4.0, 3.0, 2.0, 1.5):
        points[f"sweep:summer wp T {wp_t:g}"] = with_summer(model, wp_t)

    every = model
    for stage in requirements.STAGES:
        every = with_opamp(every, stage, dc_gain=10 ** (least[f"integrator{stage}.dc_gain_db"] / 20),
                           gbw_hz=least[f"integrator{stage}.gbw_hz"])
    points["all:every op-amp at its threshold"] = with_summer(every, wp_t_min)
    return points


def main():
    began = time.perf_counter()
    spec = cli.read_spec(SPEC)
    loop = spec["conversion"].loop
    osr = spec["fs_hz"] / (2 * spec["bandwidth_hz"])
    corners = requirements.corner_pairs(corner_table.read(LIMITS))
    highest_vdd = max(corners, key=lambda corner: corner[1])
    gain_db, gain_where = signed_off_worst(SIGNOFF_RECORD, GAIN_ROW)
    ugf_mhz, ugf_where = signed_off_worst(SIGNOFF_RECORD, UGF_ROW)
    chosen = ntf.design_passives(loop, ROOT / spec["passives"]["sizing"], spec["kit"])
    ideal = behavioural.Model(loop, fs_hz=spec["fs_hz"], passives=chosen)
    clipped = replace(ideal, clip=True)
    signed_off = {"dc_gain": 10 ** (gain_db / 20), "gbw_hz": ugf_mhz * 1e6}

    steps = round((requirements.OVERLOAD_TOP_DBFS - requirements.MINUS_3_DBFS) / requirements.OVERLOAD_STEP_DB)
    levels = [requirements.MINUS_3_DBFS + k * requirements.OVERLOAD_STEP_DB for k in range(steps + 1)]

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        # first wave: what needs no threshold, the slow runs first
        limited = {f"{sink * 1e6:g}": pool.submit(sndr_run, both(clipped, sink_a=sink)) for sink in SINK_LIMITS_A}
        limited[f"{SIGNED_OFF_SINK_A * 1e6:g}, signed-off gain and UGF"] = pool.submit(
            sndr_run, both(clipped, sink_a=SIGNED_OFF_SINK_A, **signed_off))
        limited[f"40 at {highest_vdd[0]}"] = pool.submit(
            sndr_run, both(clipped, sink_a=40e-6), requirements.MINUS_3_DBFS, highest_vdd[1])
        overload = pool.submit(clipped_overload, ideal, corners)
        computed = pool.submit(timed_compute, spec, corners, chosen)
        searched = pool.submit(timed_searches, ideal, osr)
        runs = {"ideal": pool.submit(sndr_run, ideal), "ideal:clip": pool.submit(sndr_run, clipped),
                "ideal:clip:highest": pool.submit(sndr_run, clipped, requirements.MINUS_3_DBFS, highest_vdd[1]),
                "signed-off": pool.submit(sndr_run, both(ideal, **signed_off))}
        amplitudes = {dbfs: pool.submit(sndr_run, ideal, dbfs) for dbfs in levels}

        # second wave: every point that the thresholds fix
        reference, found, factors, search_seconds = searched.result()
        least = {key: search.value for key, search in found.items()}
        wp_t_min = requirements.summer_wp_t_min(least["summer.wp_t"], loop.summer_wt)
        points = threshold_points(ideal, least, wp_t_min, ugf_mhz * 1e6)
        runs.update({key: pool.submit(sndr_run, model) for key, model in points.items()})

        data = {
            "spec": spec, "passives": chosen, "osr": osr, "corners": corners, "reference": reference, "found": found,
            "least": least, "factors": factors, "wp_t_min": wp_t_min,
            "signed_off": (gain_db, gain_where, ugf_mhz, ugf_where),
            "runs": {key: future.result() for key, future in runs.items()},
            "limited": {key: future.result() for key, future in limited.items()},
            "amplitudes": {dbfs: future.result() for dbfs, future in amplitudes.items()},
        }
        data["figures"], compute_seconds = computed.result()
        data["clipped_overload"], overload_seconds = overload.result()

    data["combined_db"] = requirements.penalty_db(points["all:every op-amp at its threshold"], reference, osr)
    data["signed_off_db"] = requirements.penalty_db(both(ideal, **signed_off), reference, osr)
    data["seconds"] = {"compute": compute_seconds, "searches": search_seconds, "overload": overload_seconds,
                       "study": time.perf_counter() - began}

    lines = ["# generated by studies/requirements/run.py", f"revision {revision()}"]
    for section in (loop_used, requirement_table, search_tables, confirmations, sweeps, amplitude_table,
                    current_table, swing_table, limit_table, signed_off_table, run_time):
        lines.append("")
        section(lines, data)
    text = "\n".join(lines) + "\n"
    RESULTS.write_text(text)
    print(text, end="")


# sections of results.txt

def loop_used(lines, data):
    spec = data["spec"]
    loop = spec["conversion"].loop
    chosen = data["passives"]
    prototype = spec["conversion"].prototype
    zero = prototype.zero_angle()
    poles = ", ".join(f"{pole.real:.4f}{pole.imag:+.4f}j" for pole in prototype.poles)
    gain = prototype.out_of_band_gain()
    lines += [f"Loop of {SPEC.relative_to(ROOT)}: prototype of out-of-band gain {gain:.3f},"
              f" NTF zeros at +-{zero:.5f} rad" + (" (optimised)" if zero else "") + f", poles {poles}",
              f"{spec['conversion'].form} delay, k1 = {loop.k1:.6g}, k2 = {loop.k2:.6g},"
              f" summer wp T = {loop.summer_wt:g}",
              f"a0 = {loop.a0:.6f}, a1 = {loop.a1:.6f}, a2 = {loop.a2:.6f}, kb = {loop.kb:.6f}, g = {loop.g:.6e};"
              f" fs = {spec['fs_hz'] / 1e6:g} MHz, OSR {data['osr']:g}",
              f"passives of {spec['passives']['sizing']}, one half: r1 = {chosen.r1 / 1e3:.6g} kOhm,"
              f" r2 = {chosen.r2 / 1e3:.6g} kOhm, pull-ups {chosen.pullup1 / 1e3:.6g} and"
              f" {chosen.pullup2 / 1e3:.6g} kOhm, summer inputs {chosen.summer_first / 1e3:.6g} and {chosen.summer_load / 1e3:.6g} kOhm at"
              f" {chosen.summer_ground:g} vdd, resonator "
              + (f"T-network of {chosen.resonator_arm / 1e3:.6g} kOhm arms and a {chosen.resonator_shunt / 1e3:.6g}"
                 " kOhm shunt joining the halves" if chosen.resonator_arm is not None else "plain"),
              "corners " + ", ".join(f"{name} {vdd:g} V" for name, vdd in data["corners"])]


def requirement_table(lines, data):
    least, wp_t_min = data["least"], data["wp_t_min"]
    loop = data["spec"]["conversion"].loop
    gain_db, _, ugf_mhz, _ = data["signed_off"]
    summer_gbw = requirements.summer_gbw_hz(wp_t_min, data["spec"]["fs_hz"])
    lines += [f"In-band noise power gain of the ideal loop (ideal op-amps, summer at wp T = {loop.summer_wt:g}),"
              f" {requirements.BAND_POINTS} points over 0 to pi/{data['osr']:g}: {data['reference']:.6e}",
              f"Each threshold holds it within {requirements.LIMIT_DB} dB with every NTF pole that the feedback"
              f" reaches inside the unit circle, the other parameters ideal.",
              "",
              f"{'op-amp':12} {'DC gain dB':>11} {'GBW MHz':>9} {'wp T':>7}"]
    for stage in requirements.STAGES:
        lines.append(f"{'integrator' + str(stage):12} {least[f'integrator{stage}.dc_gain_db']:11.2f}"
                     f" {least[f'integrator{stage}.gbw_hz'] / 1e6:9.1f}")
    lines += [f"{'summer':12} {'floor ' + format(requirements.SUMMER_GAIN_FLOOR_DB, 'g'):>11}"
              f" {summer_gbw / 1e6:9.1f} {wp_t_min:7.3f}",
              "",
              f"The summer's in-band figure holds down to wp T = {least['summer.wp_t']:.3f}, where the loop turns"
              f" unstable, so the SNDR budget's spread of {requirements.SUMMER_SPREAD:.0%} below the nominal"
              f" {loop.summer_wt:g} binds.",
              f"Its GBW is wp T fs times a noise gain of {requirements.SUMMER_NOISE_GAIN:g} over 2 pi. Its DC gain"
              f" scales all its inputs alike and can't change a 1-bit decision, so it has only the"
              f" {requirements.SUMMER_GAIN_FLOOR_DB:g} dB floor of the op-amp gain row.",
              f"Every op-amp at its threshold together: {data['combined_db']:+.3f} dB. The signed-off op-amp"
              f" ({gain_db:g} dB, {ugf_mhz:g} MHz) in both integrators: {data['signed_off_db']:+.3f} dB."]
    figures, factors = data["figures"], data["factors"]
    step_db = 20 * math.log10(factors["dc_gain"])
    lines += ["",
              f"Both integrators' least gains raised by one step ({step_db:+.2f} dB) and their least GBWs by one"
              f" factor ({factors['gbw']:.3f}) until the two together hold {requirements.LIMIT_DB} dB, on these"
              " passives:",
              f"{'op-amp':12} {'DC gain dB':>11} {'GBW MHz':>9}"]
    for stage in requirements.STAGES:
        lines.append(f"{'integrator' + str(stage):12}"
                     f" {least[f'integrator{stage}.dc_gain_db'] + step_db:11.2f}"
                     f" {least[f'integrator{stage}.gbw_hz'] * factors['gbw'] / 1e6:9.1f}")
    lines += ["",
              "requirements.compute on the same specification, corners and passives, as loopsizer design writes it"
              " to requirements.json:",
              f"{'op-amp':12} {'DC gain dB':>11} {'GBW MHz':>9} {'alone dB':>9} {'alone MHz':>9}"]
    for stage in requirements.STAGES:
        name = f"integrator{stage}"
        lines.append(f"{name:12} {figures[f'{name}.dc_gain_db_min']:11.2f} {figures[f'{name}.gbw_hz_min'] / 1e6:9.1f}"
                     f" {figures[f'{name}.dc_gain_db_alone']:9.2f} {figures[f'{name}.gbw_hz_alone'] / 1e6:9.1f}")


def search_tables(lines, data):
    lines.append("Searches: the grid, then bisection in the cell above the highest failing grid point")
    units = {"dc_gain_db": "dB", "gbw_hz": "Hz", "wp_t": "wp T"}
    for key, search in data["found"].items():
        lines += ["", f"{key}: least {search.value:.6g} {units[key.split('.', 1)[1]]}, {search.evaluations}"
                      f" evaluations, {search.changes} pass/fail change along the grid,"
                      f" largest rise of |penalty| with the parameter {search.largest_rise_db:.5f} dB",
                  f"{'parameter':>12} {'penalty dB':>11}  verdict"]
        for value, penalty in search.grid:
            if not math.isfinite(penalty):
                lines.append(f"{value:12.5g} {'':>11}  unstable")
            else:
                verdict = "pass" if requirements.passes(penalty) else "fail"
                lines.append(f"{value:12.5g} {penalty:+11.5f}  {verdict}")


def confirmations(lines, data):
    runs = data["runs"]
    ideal = runs["ideal"]
    factor = requirements.ERROR_FACTOR
    lines += [f"SNDR confirmations at -3 dBFS on the {len(BINS)} tone bins, 4096 points, against the ideal model"
              f" on the same bins (worst {ideal['sndr'].min():.2f} dB, median {np.median(ideal['sndr']):.2f} dB)",
              f"mean and sd: of the per-bin SNDR difference; se = sd / sqrt({len(BINS)}). A threshold is confirmed"
              f" when the mean loss is within {requirements.LIMIT_DB} dB + {factor:g} se (tol).",
              "noise: rise of the 14-bin mean in-band noise. The point below a threshold costs measurably more"
              f" when its paired per-bin difference from the threshold's run has a mean below -{factor:g} se.",
              "",
              f"{'point':40} {'mean':>6} {'sd':>5} {'se':>5} {'tol':>6} {'noise':>6}  verdict"]
    groups = {}
    for key in runs:
        if ":" in key and key.split(":")[0] in ("a1", "g1", "a2", "g2", "s", "all"):
            groups.setdefault(key.split(":")[0], []).append(key)
    names = {"a1": "integrator1", "g1": "integrator1", "a2": "integrator2", "g2": "integrator2", "s": "summer"}
    for group, keys in groups.items():
        for index, key in enumerate(keys):
            label = key.split(":", 1)[1]
            run = runs[key]
            rise = 10 * math.log10(run["noise"] / ideal["noise"])
            ok, change = requirements.confirms(run["sndr"], ideal["sndr"])
            below = group != "all" and index == 1
            if below:
                more, paired = requirements.costs_more(run["sndr"], runs[keys[0]]["sndr"])
                verdict = (f"{paired.mean_db:+.2f} dB on the threshold, 3 se {factor * paired.error_db:.2f}:"
                           f" {'costs measurably more' if more else 'no measurable cost'}")
                label = "  " + label
            else:
                tolerance = requirements.LIMIT_DB + factor * change.error_db
                verdict = f"{-tolerance:+6.2f} {rise:+6.2f}  {'confirmed' if ok else 'NOT confirmed'}"
                label = f"{names.get(group, '')} {label}".strip()
            if below:
                lines.append(f"{label:40} {change.mean_db:+6.2f} {change.spread_db:5.2f} {change.error_db:5.2f}"
                             f" {'':6} {rise:+6.2f}  {verdict}")
            else:
                lines.append(f"{label:40} {change.mean_db:+6.2f} {change.spread_db:5.2f} {change.error_db:5.2f}"
                             f" {verdict}")


def sweeps(lines, data):
    runs = data["runs"]
    ideal = runs["ideal"]
    lines += ["SNDR against GBW and the summer pole at -3 dBFS, each alone, 14 bins",
              f"{'point':30} {'worst':>6} {'median':>6} {'mean diff':>9} {'se':>5} {'noise':>6}"]
    keys = ["signed-off"] + [key for key in runs if key.startswith("sweep:")]
    for key in keys:
        run = runs[key]
        change = requirements.difference(run["sndr"], ideal["sndr"])
        rise = 10 * math.log10(run["noise"] / ideal["noise"])
        label = "signed-off gain and UGF, both" if key == "signed-off" else key.split(":", 1)[1]
        lines.append(f"{label:30} {run['sndr'].min():6.2f} {np.median(run['sndr']):6.2f} {change.mean_db:+9.2f}"
                     f" {change.error_db:5.2f} {rise:+6.2f}")


def amplitude_table(lines, data):
    amplitudes = data["amplitudes"]
    limit = requirements.STABLE_GROWTH * amplitudes[requirements.MINUS_3_DBFS]["quantiser_peak"]
    lines += ["Unclipped ideal loop against amplitude, 14 bins",
              f"{'dBFS':>5} {'peak |y|':>9} {'worst':>6} {'median':>6} {'lowest V':>9} {'highest V':>9}  verdict"]
    unstable = False
    for dbfs, run in amplitudes.items():
        unstable |= run["quantiser_peak"] > limit
        lines.append(f"{dbfs:+5.1f} {run['quantiser_peak']:9.3g} {run['sndr'].min():6.2f}"
                     f" {np.median(run['sndr']):6.2f} {run['swing'][:, :, 0].min():9.3f}"
                     f" {run['swing'][:, :, 1].max():9.3f}  {'unstable' if unstable else 'stable'}")
    lines.append(f"An amplitude is stable while the peak quantiser input stays within"
                 f" {requirements.STABLE_GROWTH:g} times its -3 dBFS peak ({limit:.3g}). +3 dBFS is unstable, so"
                 f" the overload figures are taken at {data['figures']['overload_dbfs']:+g} dBFS.")


def current_table(lines, data):
    figures, overload = data["figures"], data["clipped_overload"]
    lines += ["Peak output current of each integrator op-amp, uA, ideal op-amps with clipping, the largest over"
              " the 14 bins and both halves",
              f"{'op-amp':12} {'corner':8} {'vdd':>5} {'-3 dBFS':>13} {'overload':>13} {'+3 dBFS clipped':>15}",
              f"{'':12} {'':8} {'V':>5}" + f" {'source':>6} {'sink':>6}" * 3]
    for stage in requirements.STAGES:
        for name, vdd in data["corners"]:
            key = f"integrator{stage}.{name}"
            source, sink = requirements.peaks(overload[name]["current"], stage)
            lines.append(f"{'integrator' + str(stage):12} {name:8} {vdd:5.2f}"
                         f" {figures[key + '.source_ua_peak']:6.1f} {figures[key + '.sink_ua_peak']:6.1f}"
                         f" {figures[key + '.source_ua_peak_overload']:6.1f}"
                         f" {figures[key + '.sink_ua_peak_overload']:6.1f} {source * 1e6:6.1f} {sink * 1e6:6.1f}")
    share = ", ".join(f"{run['fine_intervals'].mean() / (2 * SHORT_SAMPLES):.0%} at {name}"
                      for name, run in overload.items())
    lines += [f"overload: {figures['overload_dbfs']:+g} dBFS, 4096 points. The +3 dBFS runs keep 1024 points after"
              f" {SHORT_SETTLE} settling periods on the same bins,",
              f"with the outputs held at a clip level in part of their half periods ({share})."]
    own = data["runs"]["signed-off"]
    ideal = data["runs"]["ideal"]
    for stage in requirements.STAGES:
        source, sink = requirements.peaks(own["current"], stage)
        ideal_source, ideal_sink = requirements.peaks(ideal["current"], stage)
        lines.append(f"integrator{stage} at tt with the signed-off gain and UGF: {source * 1e6:.1f} uA source,"
                     f" {sink * 1e6:.1f} uA sink (ideal op-amps {ideal_source * 1e6:.1f} and"
                     f" {ideal_sink * 1e6:.1f} uA)")


def swing_table(lines, data):
    figures = data["figures"]
    lines += ["Output swing of each integrator at -3 dBFS, V, over the 14 bins, and its margin to the swing rows",
              f"{'op-amp':12} {'corner':8} {'lowest':>7} {'highest':>8} {'margin low':>11} {'margin high':>12}"]
    for stage in requirements.STAGES:
        for name, _ in data["corners"]:
            low = figures[f"integrator{stage}.{name}.swing_v_low"]
            high = figures[f"integrator{stage}.{name}.swing_v_high"]
            lines.append(f"{'integrator' + str(stage):12} {name:8} {low:7.3f} {high:8.3f}"
                         f" {low - SWING_LOW_V:11.3f} {SWING_HIGH_V - high:12.3f}")


def limit_table(lines, data):
    clipped = data["runs"]["ideal:clip"]
    lines += ["Sink limit on both integrator op-amps, source unlimited, -3 dBFS, tt unless named, clipping on,"
              " full 4096-point records on all 14 bins",
              f"{'sink uA':>27} {'worst':>6} {'median':>6} {'mean diff':>9} {'se':>5} {'noise':>6}"
              f" {'lowest V':>8} {'fine':>6} {'seconds':>7}",
              f"{'none':>27} {clipped['sndr'].min():6.2f} {np.median(clipped['sndr']):6.2f} {'':>22}"
              f" {clipped['swing'][:, :, 0].min():8.3f} {clipped['fine']:6d} {clipped['seconds']:7.1f}"]
    for label, run in data["limited"].items():
        reference = data["runs"]["ideal:clip:highest"] if " at " in label else clipped
        change = requirements.difference(run["sndr"], reference["sndr"])
        rise = 10 * math.log10(run["noise"] / reference["noise"])
        lines.append(f"{label:>27} {run['sndr'].min():6.2f} {np.median(run['sndr']):6.2f} {change.mean_db:+9.2f}"
                     f" {change.error_db:5.2f} {rise:+6.2f} {run['swing'][:, :, 0].min():8.3f} {run['fine']:6d}"
                     f" {run['seconds']:7.1f}")
    lines.append("mean diff and noise are against the clipped ideal run at the same vdd; fine: half periods"
                 " stepped finely.")


def signed_off_table(lines, data):
    gain_db, gain_where, ugf_mhz, ugf_where = data["signed_off"]
    least, figures = data["least"], data["figures"]
    required_gain = least["integrator1.dc_gain_db"]
    required_gbw = least["integrator1.gbw_hz"] / 1e6
    sink = max(figures[f"integrator{stage}.sink_ua_peak"] for stage in requirements.STAGES)
    sink_overload = max(figures[f"integrator{stage}.sink_ua_peak_overload"] for stage in requirements.STAGES)
    signed_off_sink = SIGNED_OFF_SINK_A * 1e6
    lines += ["Signed-off integrator op-amp against the first integrator's requirements",
              f"{'figure':38} {'signed off':>10} {'required':>9} {'margin':>9}",
              f"{'DC gain, dB, worst at ' + gain_where:38} {gain_db:10.2f} {required_gain:9.2f}"
              f" {gain_db - required_gain:+9.2f}",
              f"{'UGF, MHz, worst at ' + ugf_where:38} {ugf_mhz:10.2f} {required_gbw:9.1f}"
              f" {ugf_mhz / required_gbw:8.2f}x",
              f"{'class-A sink a side, uA, -3 dBFS':38} {signed_off_sink:10.1f} {sink:9.1f}"
              f" {signed_off_sink - sink:+9.1f}",
              f"{'class-A sink a side, uA, overload':38} {signed_off_sink:10.1f} {sink_overload:9.1f}"
              f" {signed_off_sink - sink_overload:+9.1f}",
              "Gain and UGF are the worst over the corners of the sign-off record, the required sink the worst"
              " corner's with ideal op-amps."]


def run_time(lines, data):
    seconds = data["seconds"]
    lines += ["Run time",
              f"requirements.compute on the default specification: {seconds['compute']:.1f} s in a worker beside"
              f" two others; the five searches and the joint step take {seconds['searches']:.1f} s",
              f"+3 dBFS clipped runs at the three corners: {seconds['overload']:.1f} s",
              f"whole study with {WORKERS} workers: {seconds['study']:.1f} s"]


if __name__ == "__main__":
    main()
