"""In-band noise of the modulator referred to its input, for the passives step.

Every resistor's 4kTR and each op-amp's input noise, white and flicker, is carried to the
summer output through the differential half circuit of the loop filter with ideal op-amps,
and divided by the input's own transfer to that point. The quantiser and the NTF act on both
alike, so the ratio refers each source to the input exactly for a linear loop. The densities
are summed over the record's in-band bins, and the op-amps' densities come from the noise
factors of the gm/ID tables at each device's own length and current.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, fields
from functools import lru_cache
from pathlib import Path

import numpy as np

from loopsizer import gmid, opamp, render, sizer
from loopsizer.errors import KeyedError

ZERO_CELSIUS = 273.15
SIGNAL_DBFS = -3.0
REQUIRED_DB = 78.0
BINS = (3, 32)
POINTS = 4096
SAMPLING_RATE_HZ = 32e6


def record_band(fs_hz, bins=BINS, points=POINTS):
    """(lowest, highest) frequency in Hz of the in-band bins of a record of points samples at fs_hz."""
    return bins[0] * fs_hz / points, bins[1] * fs_hz / points


BAND_HZ = record_band(SAMPLING_RATE_HZ)

# A network must realise the loop it is judged with, within 1 % to leave room for sizes
# rounded to the drawing grid.
COEFFICIENT_TOLERANCE = 0.01
TEMPERATURE_TOLERANCE_K = 0.5

COEFFICIENTS = ("k1", "k2", "a0", "a1", "a2", "kb", "g")
SUMMER_INPUTS = {"ra0": "a0", "ra1": "a1", "ra2": "a2", "rkb": "kb"}

DESCRIPTIONS = {
    "r1": "input resistor R1",
    "rdac": "main DAC resistor",
    "rpu1": "first pull-up",
    "rt": "resonator arms",
    "rsh": "resonator shunt",
    "r2": "second integrator's input",
    "rpu2": "second pull-up",
    "ra0": "summer, input feed-in",
    "ra1": "summer, first integrator",
    "ra2": "summer, second integrator",
    "rkb": "summer, kb DAC",
    "rspu": "summer pull-up",
    "rsf": "summer feedback",
    "opamp1": "first integrator's op-amp",
    "opamp2": "second integrator's op-amp",
    "opamp3": "summer op-amp",
}


class NoiseError(KeyedError):
    """A network, coefficient, table or setting that the budget can't use, with a message that names the key."""


@dataclass(frozen=True)
class OpampNoise:
    """Differential input-referred density of an op-amp, S(f) = white + flicker / f.

    flicker is the coefficient of a 1 / f law that carries the devices' own flicker power over
    the band it was made for.
    """
    white_v2_hz: float
    flicker_v2: float


@dataclass(frozen=True)
class Network:
    """Resistors in ohms and capacitors in farads, each of one half.

    The main DAC resistor equals r1. rt and rsh are None without the resonator, and a summer
    input is None where its coefficient is zero.
    """
    r1: float
    rpu1: float
    rt: float
    rsh: float
    c1: float
    r2: float
    rpu2: float
    c2: float
    ra0: float
    ra1: float
    ra2: float
    rkb: float
    rspu: float
    rsf: float


NAMES = tuple(item.name for item in fields(Network))
OPTIONAL = {"rt", "rsh", *SUMMER_INPUTS}


@dataclass(frozen=True)
class Budget:
    """Each source's share in V rms at the input (differential), and the total against the signal."""
    sources: dict
    flicker: dict
    total_v: float
    signal_v: float
    margin_db: float
    required_db: float = REQUIRED_DB

    @property
    def passes(self):
        return self.margin_db >= self.required_db

    @property
    def largest(self):
        """The source with the largest share, the first listed of equal shares."""
        return max(self.sources, key=lambda name: self.sources[name])

    def table(self):
        """The budget as a Markdown table, largest share first, with the flicker part of each op-amp."""
        order = sorted(self.sources, key=lambda name: -self.sources[name])
        lines = ["| Source | Element | uV rms | Share of power | Flicker, uV rms |", "|---|---|---:|---:|---:|"]
        for name in order:
            value = self.sources[name]
            share = 100 * value ** 2 / self.total_v ** 2
            flicker = f"{self.flicker[name] * 1e6:.2f}" if name in self.flicker else ""
            lines.append(f"| {name} | {DESCRIPTIONS[name]} | {value * 1e6:.2f} | {share:.1f} % | {flicker} |")
        lines.append(f"| total | | {self.total_v * 1e6:.2f} | 100 % | |")
        verdict = "meets" if self.passes else "misses"
        lines += ["", f"Signal at {SIGNAL_DBFS:g} dBFS: {self.signal_v:.4g} V rms. The total lies "
                      f"{self.margin_db:.2f} dB below it and {verdict} the {self.required_db:g} dB limit."]
        return "\n".join(lines)


# input checks

def _positive(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NoiseError(key, f"{value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise NoiseError(key, f"{value!r} is not a positive number")
    return float(value)


def _temperature(temp_c):
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not temp_c > -ZERO_CELSIUS:
        raise NoiseError("temp_c", f"{temp_c!r} is not a temperature")
    return float(temp_c)


def _coefficients(coefficients):
    if not isinstance(coefficients, dict):
        raise NoiseError("coefficients", "not a dictionary")
    loop = {}
    for name in COEFFICIENTS:
        if name not in coefficients:
            raise NoiseError(name, "missing from the coefficients")
        value = coefficients[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(name, f"{value!r} is not a number")
        if value < 0 or (value == 0 and name in ("k1", "k2", "a1")):
            raise NoiseError(name, f"{value!r} is out of range")
        loop[name] = float(value)
    return loop


def _agrees(key, realised, wanted, what):
    if abs(realised - wanted) > COEFFICIENT_TOLERANCE * abs(wanted):
        raise NoiseError(key, f"the network gives {what} = {realised:.6g}, the coefficients {wanted:.6g}")


def _check_network(network, loop, period):
    if not isinstance(network, Network):
        raise NoiseError("network", "not a Network")
    values = {}
    for name in NAMES:
        value = getattr(network, name)
        values[name] = None if value is None and name in OPTIONAL else _positive(name, value)

    # resonator
    if (values["rt"] is None) != (values["rsh"] is None):
        raise NoiseError("rt" if values["rt"] is None else "rsh", "the T-network needs both rt and rsh")
    if loop["g"] == 0 and values["rt"] is not None:
        raise NoiseError("rt", "the coefficients have no resonator (g = 0)")
    if loop["g"] > 0 and values["rt"] is None:
        raise NoiseError("rt", f"missing for the resonator g = {loop['g']:g}")

    # the loop the network realises
    _agrees("c1", period / (values["r1"] * values["c1"]), loop["k1"], "k1")
    _agrees("c2", period / (values["r2"] * values["c2"]), loop["k2"], "k2")
    if values["rt"] is not None:
        rg = 2 * values["rt"] + 2 * values["rt"] ** 2 / values["rsh"]
        _agrees("rsh", period / (rg * values["c1"]), loop["g"], "g")
    if values["ra1"] is None:
        raise NoiseError("ra1", f"missing for a1 = {loop['a1']:g}")
    reference = values["ra1"] * loop["a1"]
    for key, coefficient in SUMMER_INPUTS.items():
        if loop[coefficient] == 0:
            if values[key] is not None:
                raise NoiseError(key, f"the coefficients have {coefficient} = 0, so the input must be None")
            continue
        if values[key] is None:
            raise NoiseError(key, f"missing for {coefficient} = {loop[coefficient]:g}")
        _agrees(key, reference / values[key], loop[coefficient], f"{coefficient} (from ra1 a1 / {key})")
    return values


def _check_settings(fs_hz, temp_c, vdd, bins, points):
    _positive("fs_hz", fs_hz)
    _positive("vdd", vdd)
    _temperature(temp_c)
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise NoiseError("points", f"{points!r} is not a record length")
    if (not isinstance(bins, (tuple, list)) or len(bins) != 2
            or not all(isinstance(b, int) and not isinstance(b, bool) for b in bins)
            or not 1 <= bins[0] <= bins[1] <= points // 2):
        raise NoiseError("bins", f"{bins!r} is not a range of bins from 1 to {points // 2}")


def _check_opamps(opamps):
    if not isinstance(opamps, (tuple, list)) or len(opamps) != 3:
        raise NoiseError("opamps", "expected three OpampNoise, the two integrators' and the summer's")
    for index, item in enumerate(opamps):
        if not isinstance(item, OpampNoise):
            raise NoiseError(f"opamps[{index}]", "not an OpampNoise")
        for name in ("white_v2_hz", "flicker_v2"):
            value = getattr(item, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value < 0:
                raise NoiseError(f"opamps[{index}].{name}", f"{value!r} is not a density")
    return opamps


# transfers of the half circuit

def _conductance(ohms):
    return 0.0 if ohms is None else 1 / ohms


def _gains(values, frequency):
    """|transfer to the summer output / the input's transfer|^2 for a unit source at each node.

    x1, x2 and xs are currents into the three virtual grounds, e1, e2 and e3 voltages in
    series with the op-amps' inputs. With ideal op-amps each virtual ground follows its
    op-amp's noise voltage.
    """
    s = 2j * np.pi * frequency
    r1, c1, c2, r2, rsf = values["r1"], values["c1"], values["c2"], values["r2"], values["rsf"]

    # first integrator and the T-network's driving-point conductance
    a = 1 / (s * c1)
    g1 = 2 / r1 + 1 / values["rpu1"]
    rho = 0.0
    if values["rt"] is not None:
        rg = 2 * values["rt"] + 2 * values["rt"] ** 2 / values["rsh"]
        g1 += 1 / values["rt"] - 1 / rg
        rho = a / rg

    # second integrator
    b = 1 / (s * c2 * r2)
    g2 = 1 / r2 + 1 / values["rpu2"]

    # summer, with the resonator loop closed
    ga1, ga2 = _conductance(values["ra1"]), _conductance(values["ra2"])
    loop = 1 + rho * b
    w1 = rsf / loop * (ga1 + b * ga2)
    w2 = rsf / loop * (rho * ga1 - ga2)
    gs = sum(_conductance(values[key]) for key in (*SUMMER_INPUTS, "rspu"))
    signal = -rsf * _conductance(values["ra0"]) - w1 * a / r1

    transfers = {
        "x1": -a * w1,
        "e1": w1 * (1 + a * g1),
        "x2": -w2 / (s * c2),
        "e2": w2 * (1 + g2 / (s * c2)),
    }
    inverse = 1 / (signal.real ** 2 + signal.imag ** 2)
    gains = {node: (transfer.real ** 2 + transfer.imag ** 2) * inverse for node, transfer in transfers.items()}
    gains["xs"] = rsf ** 2 * inverse
    gains["e3"] = (1 + rsf * gs) ** 2 * inverse
    return gains


def _resistor_sources(values):
    """(node, conductance of the noise current) of every resistor's source, in one half."""
    sources = {"r1": ("x1", 1 / values["r1"]), "rdac": ("x1", 1 / values["r1"]),
               "rpu1": ("x1", 1 / values["rpu1"])}

    # The arm at the virtual ground passes 1 - beta of its current on, the other arm and the
    # shunt beta, where beta = rt / rg. The shunt joins both halves, so a half sees rsh / 2.
    if values["rt"] is not None:
        rt, rsh = values["rt"], values["rsh"]
        beta = rt / (2 * rt + 2 * rt ** 2 / rsh)
        sources["rt"] = ("x1", (beta ** 2 + (1 - beta) ** 2) / rt)
        sources["rsh"] = ("x1", beta ** 2 * 2 / rsh)

    sources.update({"r2": ("x2", 1 / values["r2"]), "rpu2": ("x2", 1 / values["rpu2"])})
    for key in (*SUMMER_INPUTS, "rspu", "rsf"):
        if values[key] is not None:
            sources[key] = ("xs", 1 / values[key])
    return sources


def budget(network, opamps, coefficients, fs_hz, temp_c, vdd, bins=BINS, points=POINTS):
    """The in-band noise budget at the input, summed over bins of fs / points."""
    loop = _coefficients(coefficients)
    _check_settings(fs_hz, temp_c, vdd, bins, points)
    values = _check_network(network, loop, 1 / fs_hz)
    opamps = _check_opamps(opamps)

    width = fs_hz / points
    frequency = width * np.arange(bins[0], bins[1] + 1)
    gains = _gains(values, frequency)
    summed = {node: float(gain.sum()) * width for node, gain in gains.items()}
    four_kt = 4 * gmid.BOLTZMANN * (temp_c + ZERO_CELSIUS)

    # Each half has its own resistor, uncorrelated with its mirror, so a resistor counts twice.
    # An op-amp's density is already the differential one.
    sources, flicker = {}, {}
    for name, (node, conductance) in _resistor_sources(values).items():
        sources[name] = math.sqrt(2 * four_kt * conductance * summed[node])
    for index, node in enumerate(("e1", "e2", "e3")):
        name = f"opamp{index + 1}"
        white = opamps[index].white_v2_hz * summed[node]
        pink = opamps[index].flicker_v2 * float((gains[node] / frequency).sum()) * width
        sources[name] = math.sqrt(white + pink)
        flicker[name] = math.sqrt(pink)

    total = math.sqrt(sum(value ** 2 for value in sources.values()))
    signal = 10 ** (SIGNAL_DBFS / 20) * vdd / math.sqrt(2)
    margin = 20 * math.log10(signal / total) if total > 0 else math.inf
    return Budget(sources, flicker, total, signal, margin)


# op-amp noise from the tables

@lru_cache(maxsize=None)
def _table(folder, kit, polarity, process):
    return gmid.open_table(kit, polarity, process, folder)


def table_of(kit, polarity, process, tables):
    """The gm/ID table, kept after its first reading because a table takes most of a second to load.

    Note that a table rebuilt while the process runs is therefore not seen.
    """
    if kit not in gmid.KITS:
        raise NoiseError("kit", f"unknown kit {kit!r} (known kits: {', '.join(gmid.KITS)})")
    try:
        return _table(str(Path(tables).resolve()), kit, polarity, process)
    except gmid.TableError as error:
        raise NoiseError("tables", str(error)) from None


NOISE_FACTORS = ("KFLICKER", "AFLICKER", "GAMMA")

# A point this close to the edge of the noise runs, in log scale, is taken on the edge.
GRID_TOLERANCE = 1e-9


def _noise_grid(data, name):
    """Lengths in um, densities ID L / W in A and the three factors (length by density) of a table."""
    for key in ("L", "NOISE_DENSITY", *NOISE_FACTORS, "TEMP"):
        if key not in data:
            raise NoiseError("tables", f"the {name} table holds no {key}")
    axes = []
    for key in ("L", "NOISE_DENSITY"):
        axis = _array(data[key])
        if axis is None or axis.ndim != 1 or axis.size < 2 or not np.all(np.isfinite(axis)) \
                or not np.all(axis > 0) or not np.all(np.diff(axis) > 0):
            raise NoiseError("tables", f"the {name} table's {key} is not a rising row of positive numbers")
        axes.append(axis)
    lengths, densities = axes
    shape = (lengths.size, densities.size)
    factors = []
    for key in NOISE_FACTORS:
        values = _array(data[key])
        if values is None or values.shape != shape:
            raise NoiseError("tables", f"the {name} table's {key} has shape {np.shape(data[key])}, expected {shape}")
        bad = np.argwhere(~(np.isfinite(values) & (values > 0)))
        if bad.size:
            i, k = bad[0]
            raise NoiseError("tables", f"the {name} table holds {key} = {values[i, k]:g} at L = {lengths[i]:g} um "
                                       f"and ID L / W = {densities[k]:g} A")
        factors.append(values)
    return lengths, densities, factors


@lru_cache(maxsize=None)
def _grid(folder, kit, polarity, process):
    return _noise_grid(_table(folder, kit, polarity, process).data, f"{kit} {polarity} {process}")


def _array(value):
    if isinstance(value, (bool, str, bytes)):
        return None
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        return None


def _position(key, what, value, axis, unit):
    """(index, fraction) of value between axis[index] and axis[index + 1], in log scale."""
    point, logs = math.log(value), np.log(axis)
    if point < logs[0] - GRID_TOLERANCE or point > logs[-1] + GRID_TOLERANCE:
        raise NoiseError(key, f"{what} = {value:g} {unit} is outside the noise runs' {what} range "
                              f"{axis[0]:g} to {axis[-1]:g} {unit}")
    point = min(max(point, logs[0]), logs[-1])
    index = min(int(np.searchsorted(logs, point, side="right")) - 1, axis.size - 2)
    return index, (point - logs[index]) / (logs[index + 1] - logs[index])


def _noise_factors(kit, polarity, process, temp_c, device, current, tables, keys):
    width, length = _device(keys[0], device)
    current = _positive(keys[1], current)
    kelvin = _temperature(temp_c) + ZERO_CELSIUS
    name = f"{kit} {polarity} {process}"
    data = table_of(kit, polarity, process, tables).data
    lengths, densities, factors = _grid(str(Path(tables).resolve()), kit, polarity, process)
    temperature = data["TEMP"]
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        raise NoiseError("tables", f"the {name} table holds TEMP = {temperature!r}")
    if abs(temperature - kelvin) > TEMPERATURE_TOLERANCE_K:
        raise NoiseError("temp_c", f"{temp_c:g} C, but the {name} table was built at "
                                   f"{temperature - ZERO_CELSIUS:g} C")

    # bilinear in the logarithms
    i, x = _position(f"{keys[0]}.l_um", "L", length, lengths, "um")
    k, y = _position(keys[1], "ID L / W", current * length / width, densities, "A")
    weights = ((i, k, (1 - x) * (1 - y)), (i + 1, k, x * (1 - y)), (i, k + 1, (1 - x) * y), (i + 1, k + 1, x * y))
    return tuple(math.exp(sum(weight * math.log(values[a, b]) for a, b, weight in weights)) for values in factors)


def noise_factors(kit, polarity, process, temp_c, device, current, tables="build/gmid"):
    """(K in V^2 um^2, AF, gamma) of one device of (total width, length) in um at a drain current in A.

    The device has the gate-referred flicker density K / (W L f^AF) and the white drain current
    density 4 k T gamma gm. The factors are interpolated between the table's .noise runs,
    linearly in log L and log (ID L / W) for their logarithms. A device outside the runs'
    lengths or densities fails, because the factors move too much with both to extrapolate.
    """
    return _noise_factors(kit, polarity, process, temp_c, device, current, tables, ("device", "current"))


def _device(key, device):
    if not isinstance(device, (tuple, list)) or len(device) != 2:
        raise NoiseError(key, f"{device!r} is not (w_um_total, l_um)")
    return _positive(f"{key}.w_um", device[0]), _positive(f"{key}.l_um", device[1])


def _band(band_hz):
    if not isinstance(band_hz, (tuple, list)) or len(band_hz) != 2:
        raise NoiseError("band_hz", f"{band_hz!r} is not (lowest, highest) in Hz")
    low, high = _positive("band_hz", band_hz[0]), _positive("band_hz", band_hz[1])
    if not low < high:
        raise NoiseError("band_hz", f"{band_hz!r} does not rise")
    return low, high


def power_law_integral(exponent, band_hz):
    """The integral of 1 / f^exponent over the band, in Hz^(1 - exponent)."""
    low, high = _band(band_hz)
    if abs(1 - exponent) < 1e-9:
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def opamp_noise(kit, process, temp_c, pair, load, pair_gm, load_gm, tables="build/gmid", band_hz=BAND_HZ,
                pair_current=None, load_current=None):
    """Differential input-referred noise of a two-stage op-amp with an NMOS pair and PMOS loads.

    pair and load are (total width, length) in um of one device, and the gm in S of one device.
    Each side adds its pair device's gate noise and its load's drain noise referred through
    the pair, white as 4 k T gamma / gm and flicker as K / (W L f^AF), with the factors of each
    device's own length and drain current. A current left out is found from the device's gm in
    the tables, at the bias the sizer plans for it. The flicker part is returned as the
    coefficient of a 1 / f law with the same integral over band_hz, because the budget sums
    flicker_v2 / f over the band.
    """
    pair_w, pair_l = _device("pair", pair)
    load_w, load_l = _device("load", load)
    gm1, gm3 = _positive("pair_gm", pair_gm), _positive("load_gm", load_gm)
    band = _band(band_hz)
    if pair_current is None:
        pair_current = _device_current(kit, "nmos", process, pair, gm1, tables, ("pair", "pair_gm"))
    if load_current is None:
        load_current = _device_current(kit, "pmos", process, load, gm3, tables, ("load", "load_gm"))
    pair_k, pair_af, pair_gamma = _noise_factors(kit, "nmos", process, temp_c, pair, pair_current, tables,
                                                 ("pair", "pair_current"))
    load_k, load_af, load_gamma = _noise_factors(kit, "pmos", process, temp_c, load, load_current, tables,
                                                 ("load", "load_current"))

    four_kt = 4 * gmid.BOLTZMANN * (temp_c + ZERO_CELSIUS)
    ratio = gm3 / gm1
    white = 2 * four_kt * (pair_gamma / gm1 + load_gamma * gm3 / gm1 ** 2)

    # flicker power in the band
    power = 2 * (pair_k / (pair_w * pair_l) * power_law_integral(pair_af, band)
                 + load_k / (load_w * load_l) * ratio ** 2 * power_law_integral(load_af, band))
    return OpampNoise(white, power / power_law_integral(1.0, band))


def device_gm(kit, polarity, process, device, current, tables="build/gmid"):
    """gm in S of one device of (total width, length) at a drain current, at the sizer's planned bias."""
    width, length = _device("device", device)
    _positive("current", current)
    table = table_of(kit, polarity, process, tables)
    bias = sizer.planned_bias(gmid.KITS[kit].supply)["pair" if polarity == "nmos" else "load"]
    try:
        point = sizer.small_signal(table, length, current / width, *bias)
    except (sizer.SizerError, gmid.TableError) as error:
        raise NoiseError(f"{polarity}.L{length:g}", str(error)) from None
    return point["gm_id"] * current


@lru_cache(maxsize=None)
def _curves(folder, kit, polarity, process, length, vds, vsb):
    """gm and ID per um against the table's VGS, kept because the sizer asks for the same few lengths."""
    table = _table(folder, kit, polarity, process)
    point = dict(L=length, VGS=table.axes["VGS"], VDS=vds, VSB=vsb)
    return np.atleast_1d(table.look_up("GM", **point)), np.atleast_1d(table.look_up("ID", **point))


def _device_current(kit, polarity, process, device, gm, tables, keys):
    width, length = _device(keys[0], device)
    gm = _positive(keys[1], gm)
    table = table_of(kit, polarity, process, tables)
    vds, vsb = sizer.planned_bias(gmid.KITS[kit].supply)["pair" if polarity == "nmos" else "load"]
    vds = float(np.clip(vds, 0.05, max(table.axes["VDS"])))
    vsb = float(np.clip(vsb, 0.0, max(table.axes["VSB"])))
    try:
        gm_w, id_w = _curves(str(Path(tables).resolve()), kit, polarity, process, length, vds, vsb)
    except gmid.TableError as error:
        raise NoiseError(f"{polarity}.L{length:g}", str(error)) from None

    # the rising part of gm against VGS, up to its peak
    rising = np.maximum.accumulate(gm_w[:int(np.argmax(gm_w)) + 1])
    wanted = gm / width
    if not rising[0] < wanted <= rising[-1]:
        raise NoiseError(keys[1], f"{gm:g} S is outside the {polarity}'s reach of {rising[0] * width:g} to "
                                  f"{rising[-1] * width:g} S at W = {width:g} um and L = {length:g} um")
    index = int(np.searchsorted(rising, wanted))
    fraction = (wanted - rising[index - 1]) / (rising[index] - rising[index - 1])
    return float((id_w[index - 1] + fraction * (id_w[index] - id_w[index - 1])) * width)


def device_current(kit, polarity, process, device, gm, tables="build/gmid"):
    """Drain current in A of one device of (total width, length) at a gm in S, the inverse of device_gm."""
    return _device_current(kit, polarity, process, device, gm, tables, ("device", "gm"))


def opamp_noise_from_sizing(sizing_toml, design_toml, kit, process, temp_c, tables="build/gmid",
                            band_hz=BAND_HZ):
    """OpampNoise of a committed sizing and its design file.

    The pair's current follows from the design's bias current and the mirror ratios, and each
    gm and each device's noise factors from the tables at that current, which the load carries too.
    """
    try:
        file_kit, _, sizes = render.load(sizing_toml)
    except render.SizingError as error:
        key = error.key if error.key == str(Path(sizing_toml)) else f"{sizing_toml}: {error.key}"
        raise NoiseError(key, error.problem) from None
    if file_kit != kit:
        raise NoiseError("kit", f"{sizing_toml} is sized for {file_kit}, not {kit}")
    design = render.read_toml(design_toml, NoiseError)
    if "ibias_a" not in design:
        raise NoiseError(f"{design_toml}: ibias_a", "missing")
    ibias = render.number(f"{design_toml}: ibias_a", design["ibias_a"], float, NoiseError)

    current = opamp.currents(sizes, ibias)["pair"]
    pair = (sizes["pair"]["w"] * sizes["pair"]["m"], sizes["pair"]["l"])
    load = (sizes["load"]["w"] * sizes["load"]["m"], sizes["load"]["l"])
    pair_gm = device_gm(kit, "nmos", process, pair, current, tables)
    load_gm = device_gm(kit, "pmos", process, load, current, tables)
    return opamp_noise(kit, process, temp_c, pair, load, pair_gm, load_gm, tables, band_hz,
                       pair_current=current, load_current=current)


# command line

def _network(items):
    given = {}
    for item in items:
        name, equals, text = item.partition("=")
        if not equals or name not in NAMES:
            raise NoiseError(item, "expected name=value with a name of the network")
        try:
            given[name] = None if text.lower() == "none" else float(text)
        except ValueError:
            raise NoiseError(name, f"{text!r} is not a number") from None
    missing = [name for name in NAMES if name not in given]
    if missing:
        raise NoiseError(missing[0], "missing")
    return Network(**given)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-noise", description=__doc__.splitlines()[0])
    parser.add_argument("network", nargs="+", help="name=value for every field of the network, none for no element")
    parser.add_argument("--coefficients", required=True, help="coefficients.json of the design")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--process", required=True)
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--tables", default="build/gmid")
    arguments = parser.parse_args(argv)

    folder = Path("sizing") / arguments.kit
    try:
        try:
            data = json.loads(Path(arguments.coefficients).read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise NoiseError(arguments.coefficients, f"not readable JSON ({error})") from None
        if not isinstance(data, dict) or not isinstance(data.get("coefficients"), dict) or "fs_hz" not in data:
            raise NoiseError(arguments.coefficients, "holds no coefficients and fs_hz")
        band = record_band(_positive("fs_hz", data["fs_hz"]))
        integrator = opamp_noise_from_sizing(folder / "opamp.toml", folder / "opamp_design.toml", arguments.kit,
                                             arguments.process, arguments.temp, arguments.tables, band)
        summer = opamp_noise_from_sizing(folder / "summer.toml", folder / "summer_design.toml", arguments.kit,
                                         arguments.process, arguments.temp, arguments.tables, band)
        result = budget(_network(arguments.network), (integrator, integrator, summer), data["coefficients"],
                        data["fs_hz"], arguments.temp, arguments.vdd)
    except NoiseError as error:
        print(f"loopsizer-noise: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.kit} {arguments.process} at {arguments.temp:g} C and {arguments.vdd:g} V, "
          f"bins {BINS[0]} to {BINS[1]} of {POINTS}")
    for name, item in (("integrator op-amp", integrator), ("summer op-amp", summer)):
        print(f"{name}: white {math.sqrt(item.white_v2_hz) * 1e9:.2f} nV/sqrt(Hz), "
              f"flicker {item.flicker_v2:.4g} V^2 as 1 / f over the band (differential)")
    print()
    print(result.table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
