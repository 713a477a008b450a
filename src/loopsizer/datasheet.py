"""Datasheet of the loop that a specification gives: coefficients, behavioural figures and plots.

One batch of the behavioural model (ideal op-amps, clipping on, the nominal summer
pole) runs the amplitude sweep at RC scales 0.8, 1.0 and 1.2 and the -3 dBFS case at
each corner on the bench's tone bin. The datasheet names these as behavioural figures,
which the circuit's sign-off replaces once the modulator exists.
"""

import math
from pathlib import Path

import numpy as np

from loopsizer import behavioural, conversion, spectrum

AMPLITUDES_DBFS = tuple(range(-20, 1, 2))
RC_SCALES = (0.8, 1.0, 1.2)
FULL_SCALE_STEP = -3


def _cases(corners):
    rows = []
    for rc_scale in RC_SCALES:
        for level in AMPLITUDES_DBFS:
            rows.append(("sweep", rc_scale, level, None))
    for corner in corners:
        rows.append(("corner", 1.0, FULL_SCALE_STEP, corner))
    cases = [behavioural.Case(spectrum.BENCH_BIN, 10 ** (level / 20), rc_scale=rc_scale,
                              vdd=corner.vdd if corner else corners[0].vdd)
             for _, rc_scale, level, corner in rows]
    return rows, cases


def figures(conversion_result, corners, fs_hz, passives=None):
    """Run the behavioural batch and return every figure of the datasheet."""
    loop = conversion_result.loop
    model = behavioural.Model(loop, fs_hz=fs_hz, clip=True, passives=passives or behavioural.Passives())
    rows, cases = _cases(corners)
    result = behavioural.simulate(model, cases)

    sweep = {rc_scale: [] for rc_scale in RC_SCALES}
    swing = {}
    reference = None
    for index, (kind, rc_scale, level, corner) in enumerate(rows):
        figure = spectrum.estimate(result.bits[index], spectrum.BENCH_BIN, settle=0)
        if kind == "sweep":
            sweep[rc_scale].append((level, figure["sndr_db"]))
        else:
            swing[corner.name] = (float(result.swing[index, :, 0].min()), float(result.swing[index, :, 1].max()),
                                  figure["sndr_db"])
            if corner is corners[0]:
                reference = index

    omega = np.linspace(1e-4, math.pi, 2048)
    ntf = behavioural.ntf_response(model, cases[reference], omega)
    prototype_b, prototype_a = conversion_result.prototype.loop_filter()
    inverse = np.exp(-1j * omega)
    numerator = np.polynomial.polynomial.polyval(inverse, prototype_a)
    prototype_ntf = numerator / (numerator + np.polynomial.polynomial.polyval(inverse, prototype_b))
    return {
        "result": result, "reference": reference, "sweep": sweep, "swing": swing,
        "omega": omega, "ntf": ntf, "prototype_ntf": prototype_ntf,
    }


def _plots(data, out, fs_hz):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = {}
    result, reference = data["result"], data["reference"]
    bits = result.bits[reference]
    power = spectrum.power_spectrum(bits, settle=0)
    frequency = np.arange(len(power)) * fs_hz / spectrum.POINTS

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-20)), linewidth=0.7)
    axes.axvline(fs_hz / (2 * spectrum.OSR), color="grey", linestyle="--", linewidth=0.7)
    axes.set(xlabel="frequency (Hz)", ylabel="power (dBFS)", title="Output spectrum at -3 dBFS, tt")
    names["spectrum"] = _save(figure, out / "spectrum.png", pyplot)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    for rc_scale, points in data["sweep"].items():
        levels, sndr = zip(*points)
        axes.plot(levels, sndr, marker="o", markersize=3, label=f"RC x {rc_scale}")
    axes.set(xlabel="input (dBFS)", ylabel="SNDR (dB)", title="SNDR against amplitude, tt")
    axes.legend()
    names["sndr"] = _save(figure, out / "sndr_vs_amplitude.png", pyplot)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    periods = np.arange(512)
    for column, label in enumerate(("o1a", "o1b", "o2a", "o2b")):
        axes.plot(periods, result.outputs[reference, :512, column], linewidth=0.7, label=label)
    for level in (0.2, 1.6):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.7)
    axes.set(xlabel="clock period", ylabel="output (V)", title="Integrator outputs at -3 dBFS, tt")
    axes.legend(ncol=4, fontsize="small")
    names["swing"] = _save(figure, out / "integrator_swing.png", pyplot)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    hertz = data["omega"] / (2 * math.pi) * fs_hz
    axes.semilogx(hertz, 20 * np.log10(np.abs(data["prototype_ntf"])), label="prototype", linewidth=0.8)
    axes.semilogx(hertz, 20 * np.log10(np.abs(data["ntf"])), label="loop with summer pole", linewidth=0.8,
                  linestyle="--")
    axes.set(xlabel="frequency (Hz)", ylabel="|NTF| (dB)", title="Noise transfer function")
    axes.legend()
    names["ntf"] = _save(figure, out / "ntf.png", pyplot)
    return names


def _save(figure, path, pyplot):
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path.name


def write(spec_path, spec, out, corners, requirements=None, passives=None):
    """Write datasheet.md and its plots into the build folder `out`, the model with the given passives."""
    converted = spec["conversion"]
    loop = converted.loop
    fs_hz = spec["fs_hz"]
    data = figures(converted, corners, fs_hz, passives)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plots = _plots(data, out, fs_hz)
    products = converted.rc_products(fs_hz)
    peak, in_band = conversion.ntf_figures(*loop.dt_equivalent(), spec["fs_hz"] / (2 * spec["bandwidth_hz"]))

    lines = [f"# Datasheet: {Path(spec_path).stem}", "",
             f"Written by `loopsizer design {spec_path}`. Every figure here comes from the behavioural model with"
             " ideal op-amps, the nominal summer pole and clipping at each corner's vdd, on tone bin"
             f" {spectrum.BENCH_BIN} of a 4096-point record. The circuit's figures come from sign-off.", "",
             "## Loop", "",
             "| Quantity | Value |", "|---|---|",
             f"| sampling rate | {fs_hz / 1e6:g} MHz |",
             f"| band | {spec['bandwidth_hz'] / 1e3:g} kHz (OSR {fs_hz / (2 * spec['bandwidth_hz']):g}) |",
             f"| delay form | {converted.form} |",
             f"| NTF zeros | {_roots(converted.prototype.zeros)} |",
             f"| NTF poles | {_roots(converted.prototype.poles)} |",
             f"| out-of-band gain | {converted.prototype.out_of_band_gain():.3f} (exact DT equivalent {peak:.3f}) |",
             f"| summer pole wp T | {loop.summer_wt:g} |"]
    for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g"):
        lines.append(f"| {name} | {getattr(loop, name):.6g} |")
    for name, value in products.items():
        lines.append(f"| RC of {name} | {'none' if value is None else f'{value * 1e9:.4g} ns'} |")
    if passives is not None:
        lines += ["", "## Passives of one half", "", "| Element | Value |", "|---|---|",
                  f"| R1, input and main DAC | {passives.r1 / 1e3:.4g} kOhm |",
                  f"| C1 | {converted.rc_products(fs_hz)['integrator1'] / passives.r1 * 1e12:.4g} pF |",
                  f"| R2 | {passives.r2 / 1e3:.4g} kOhm |",
                  f"| C2 | {converted.rc_products(fs_hz)['integrator2'] / passives.r2 * 1e12:.4g} pF |",
                  f"| pull-ups | {passives.pullup1 / 1e3:.4g} and {passives.pullup2 / 1e3:.4g} kOhm |",
                  f"| summer inputs from the integrators | {passives.summer_first / 1e3:.4g} and "
                  f"{passives.summer_load / 1e3:.4g} kOhm |"]
        if passives.resonator_shunt is not None:
            lines.append(f"| resonator T-network | arms {passives.resonator_arm / 1e3:.4g} kOhm, shunt "
                         f"{passives.resonator_shunt / 1e3:.4g} kOhm |")
    lines += ["", "## SNDR against amplitude (typical supply)", "",
              "| Input (dBFS) | " + " | ".join(f"RC x {rc}" for rc in RC_SCALES) + " |",
              "|---|" + "---|" * len(RC_SCALES)]
    for index, level in enumerate(AMPLITUDES_DBFS):
        cells = [f"{data['sweep'][rc][index][1]:.1f}" for rc in RC_SCALES]
        lines.append(f"| {level} | " + " | ".join(cells) + " |")
    lines += ["", "## At -3 dBFS on each corner's supply", "",
              "| Corner | vdd (V) | SNDR (dB) | Lowest output (V) | Highest output (V) |", "|---|---|---|---|---|"]
    for corner in corners:
        low, high, sndr = data["swing"][corner.name]
        lines.append(f"| {corner.name} | {corner.vdd:g} | {sndr:.1f} | {low:.3f} | {high:.3f} |")
    if requirements:
        lines += ["", "## Op-amp requirements", "", "| Figure | Value |", "|---|---|"]
        lines += [f"| {key} | {value:.4g} |" if isinstance(value, float) else f"| {key} | {value} |"
                  for key, value in _flat(requirements)]
    lines += ["", "## Plots", ""] + [f"![{name}]({path})" for name, path in plots.items()]
    (out / "datasheet.md").write_text("\n".join(lines) + "\n")
    return out / "datasheet.md"


def _roots(values):
    return ", ".join(f"{value.real:.6f}{value.imag:+.6f}j" for value in values)


def _flat(data, prefix=""):
    for key, value in data.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from _flat(value, f"{name}.")
        else:
            yield name, value
