"""gm/ID tables of single devices on SKY130 and SG13G2, swept with ngspice and read with pygmid.

Every device and corner is one batch ngspice process, which runs a nested .dc
sweep of VGS and VDS for each length and source-bulk voltage, and .noise runs at
three drain current densities for each length, for the noise factors. We convert
the planes into the dictionary that pygmid.Lookup reads, per micrometre of width,
and pickle it. Every lookup goes through pygmid, after a guard that refuses any
point outside the swept grid.
"""

import argparse
import math
import os
import pickle
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loopsizer import corners as corner_table

BOLTZMANN = 1.380649e-23
REFERENCE_WIDTH = 5.0
MAX_PROCESSES = 6
POLARITIES = ("nmos", "pmos")
QUANTITIES = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDB", "FT", "STH", "SFL")
AXES = ("L", "VGS", "VDS", "VSB")


class TableError(Exception):
    """A table that is missing, damaged or for another kit, or a point outside it."""


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs_step: float
    vds_step: float
    vsb: tuple

    def vgs(self, supply):
        return steps(supply, self.vgs_step)

    def vds(self, supply):
        return steps(supply, self.vds_step)


def steps(stop, step):
    return np.round(np.arange(round(stop / step) + 1) * step, 6)


# geometric lengths, kept on a 10 nm grid so every one can be drawn on either kit
def lengths(minimum, count):
    return tuple(float(x) for x in np.round(np.geomspace(minimum, 4.0, count), 2))


# full and test grids
def full_grid(kit):
    return Grid(lengths(KITS[kit].lmin, 8), 0.005, 0.05, (0.0, 0.2, 0.4))


def small_grid(kit):
    return Grid((KITS[kit].lmin, 1.0), 0.05, 0.2, (0.0, 0.4))


@dataclass(frozen=True)
class Kit:
    name: str
    devices: dict
    lmin: float
    supply: float

    def root(self):
        if not os.environ.get("PDK_ROOT"):
            raise TableError("PDK_ROOT is not set")
        return Path(os.environ["PDK_ROOT"])


class Sky130(Kit):
    flicker_suffix = ".1overf"

    def header(self, process):
        library = self.root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not library.is_file():
            raise TableError(f"no SKY130 model library at {library}")
        return [f".lib {library} {process}"], []

    def instance(self, polarity):
        return f"XM1 d g s b {self.devices[polarity]} W={REFERENCE_WIDTH} L={{len}} nf=1"

    def path(self, polarity):
        return f"m.xm1.m{self.devices[polarity]}"

    def saves(self, polarity):
        return ["gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cbd", "cgso", "cgdo", "cgbo", "capbd"]

    # BSIM4 reports the intrinsic capacitances as signed derivatives and the overlaps apart
    def convert(self, values):
        return {
            "ID": values["i(vd)"], "GM": values["gm"], "GDS": values["gds"], "GMB": values["gmbs"],
            "CGG": values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"],
            "CGS": -values["cgs"] + values["cgso"],
            "CGD": -values["cgd"] + values["cgdo"],
            "CDB": values["capbd"] - values["cbd"],
        }


class Sg13g2(Kit):
    flicker_suffix = "_flicker"

    def header(self, process):
        ngspice = self.root() / "ihp-sg13g2/libs.tech/ngspice"
        library = ngspice / "models/cornerMOSlv.lib"
        if not library.is_file():
            raise TableError(f"no SG13G2 model library at {library}")

        # Load the PSP model with pre_osdi, before the netlist is parsed, because the kit's
        # own .spiceinit does it with osdi and ngspice reads that only from the working folder.
        modules = [ngspice / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")]
        for module in modules:
            if not module.is_file():
                raise TableError(f"no SG13G2 OSDI module at {module}")
        return [f".lib {library} mos_{process}"], [f"pre_osdi {module}" for module in modules]

    def instance(self, polarity):
        return f"XM1 d g s b {self.devices[polarity]} w={REFERENCE_WIDTH}u l={{len*1u}} ng=1"

    def path(self, polarity):
        return f"n.xm1.n{self.devices[polarity]}"

    def saves(self, polarity):
        return ["gm", "gds", "gmb", "cgg", "cgs", "cgd", "cbd", "cgsol", "cgdol", "cjd"]

    # PSP reports off-diagonal capacitances as positive magnitudes and the overlaps apart
    def convert(self, values):
        return {
            "ID": values["i(vd)"], "GM": values["gm"], "GDS": values["gds"], "GMB": values["gmb"],
            "CGG": values["cgg"] + values["cgsol"] + values["cgdol"],
            "CGS": values["cgs"] + values["cgsol"],
            "CGD": values["cgd"] + values["cgdol"],
            "CDB": values["cjd"] + values["cbd"],
        }


KITS = {
    "sky130": Sky130("sky130", {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}, 0.15, 1.8),
    "sg13g2": Sg13g2("sg13g2", {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}, 0.13, 1.2),
}


def kit_of(name):
    if name not in KITS:
        raise TableError(f"unknown kit {name!r}; known kits are {', '.join(KITS)}")
    return KITS[name]


def corners(kit, root=Path(".")):
    """tt and the coldest and hottest corners of the kit's limits file, as {process: (process, temp)}."""
    kit_of(kit)
    found = corner_table.extremes(corner_table.read(corner_table.limits_path(kit, root)))
    return {process: (corner.process, corner.temp) for process, corner in found.items()}


# deck for one device and corner
def deck(kit, polarity, process, temp, grid, folder):
    kit = kit_of(kit)
    sign = 1 if polarity == "nmos" else -1
    library, preload = kit.header(process)
    vectors = " ".join(["i(vd)"] + [f"@{kit.path(polarity)}[{name}]" for name in kit.saves(polarity)])
    sweep = (f"dc vg 0 {sign * kit.supply} {sign * grid.vgs_step} "
             f"vd 0 {sign * kit.supply} {sign * grid.vds_step}")

    control = [*preload, "set num_threads=1", "set filetype=binary"]
    for i, length in enumerate(grid.lengths):
        control += [f"alterparam len={length}", "reset"]
        for j, vsb in enumerate(grid.vsb):
            control += [f"alter vb dc={-sign * vsb}", f"save {vectors}", sweep,
                        f"write {folder}/plane_{i}_{j}.raw", "destroy all"]
        control += noise_control(kit, polarity, folder, i, length)

    lines = [f"* gm/ID sweep of {kit.devices[polarity]}, {process} at {temp} C",
             *library, f".temp {temp}", f".param len={grid.lengths[0]}",
             kit.instance(polarity),
             "vd d 0 0", "vg g 0 dc 0 ac 1", "vs s 0 0", "vb b 0 0",
             "hsense out 0 vd 1",
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Noise is taken from .noise runs at every length of the grid, each at VDS of half the supply,
# VSB = 0 and one of three drain current densities. A density here is ID L / W in A, which puts
# a device at nearly the same gm/ID at every length, and the three give the SKY130 NMOS gm/ID of
# about 20, 15 and 8 in tt. The gate voltage of each run is read off a fine VGS sweep on log ID.
# The gate-referred density is fitted as white + K / f^AF from 10 kHz to 1 MHz, which holds the
# modulator's band (23.4 kHz to 250 kHz) with room on either side.
NOISE_DENSITIES = (0.3e-6, 1.5e-6, 7.5e-6)
NOISE_HZ = (1e4, 1e6)
NOISE_POINTS_PER_DECADE = 10
NOISE_VGS_STEP = 0.005
DENSITY_TOLERANCE = 0.01
FIT_TOLERANCE = 0.02


def noise_control(kit, polarity, folder, index, length):
    sign = 1 if polarity == "nmos" else -1
    low, high = NOISE_HZ

    # delete all drops the planes' save list, which would also keep the noise spectra out
    control = ["delete all", "alter vb dc=0", f"alter vd dc={sign * kit.supply / 2}",
               f"dc vg 0 {sign * kit.supply} {sign * NOISE_VGS_STEP}", "let logid = ln(abs(i(vd)))"]

    # The gate voltages are kept as variables, because destroy all takes the vectors with it.
    for k, density in enumerate(NOISE_DENSITIES):
        current = density * REFERENCE_WIDTH / length
        control += [f"meas dc crossing{k} find v-sweep when logid={math.log(current):.9g} cross=last",
                    f'set gate{k} = "$&crossing{k}"']
    control.append("destroy all")

    # The last argument of noise makes ngspice list each noise source of the device apart.
    for k in range(len(NOISE_DENSITIES)):
        control += [f"alter vg dc=$gate{k}",
                    f"noise v(out) vg dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g} 1",
                    "setplot noise1", f"write {folder}/noise_{index}_{k}.raw",
                    "op", f"let gm_reference = @{kit.path(polarity)}[gm]", "let id_reference = i(vd)",
                    f"wrdata {folder}/reference_{index}_{k}.txt gm_reference id_reference", "destroy all"]
    return control


# We fit the law to the model's own flicker part, which ngspice lists beside the other sources,
# and take the rest as the white floor. A floor read above the band would hold the PSP induced
# gate noise, which rises above 10 MHz and at the long SG13G2 gates exceeds the density at 1 MHz.
def flicker_law(frequency, density, flicker):
    """(K, AF, white) of a density that is white + K / f^AF, with K its flicker value at 1 Hz.

    flicker is the flicker part of the density. The law is fitted to it over NOISE_HZ on a log
    scale, and white is the mean of the rest over the same range.
    """
    frequency, density, flicker = (np.asarray(item, dtype=float) for item in (frequency, density, flicker))
    if frequency.ndim != 1 or density.shape != frequency.shape or flicker.shape != frequency.shape:
        raise TableError(f"the noise spectrum has {frequency.shape} frequencies, {density.shape} densities "
                         f"and {flicker.shape} flicker values")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density)) and np.all(np.isfinite(flicker))
            and np.all(frequency > 0) and np.all(density > 0) and np.all(flicker > 0)
            and np.all(np.diff(frequency) > 0)):
        raise TableError("the noise spectrum holds a frequency or density that is not positive and rising")
    low, high = NOISE_HZ
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 5 or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise TableError(f"the noise spectrum from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover "
                         f"the flicker fit from {low:g} Hz to {high:g} Hz")

    slope, intercept = np.polyfit(np.log(frequency[inside]), np.log(flicker[inside]), 1)
    exponent, coefficient = -float(slope), math.exp(intercept)
    white = float(np.mean(density[inside] - flicker[inside]))
    if white <= 0:
        raise TableError(f"the flicker part exceeds the noise density from {low:g} Hz to {high:g} Hz")

    # The fit must hold the density in its range, or the table would carry a law the model
    # does not follow.
    fitted = white + coefficient * frequency[inside] ** -exponent
    error = np.abs(fitted / density[inside] - 1)
    if np.max(error) > FIT_TOLERANCE:
        worst = frequency[inside][np.argmax(error)]
        raise TableError(f"white + K / f^AF misses the noise density by {100 * np.max(error):.1f} % at "
                         f"{worst:g} Hz, more than {100 * FIT_TOLERANCE:g} %")
    return coefficient, exponent, white


def noise_factors(folder, kit, polarity, index, length, density, kelvin):
    """(K in V^2 um^2 at 1 Hz, AF, gamma, gm/ID) of the .noise run of one length and density.

    index is the run's (length, density) position. A device of width W and length L in um at
    that bias has a gate-referred flicker density of K / (W L f^AF) and a white drain current
    density of 4 k T gamma gm.
    """
    stem = f"{index[0]}_{index[1]}"
    run = f"the .noise run at L = {length:g} um and ID L / W = {density:g} A"
    sign = 1 if polarity == "nmos" else -1
    try:
        names, values = raw_columns(Path(folder) / f"noise_{stem}.raw")
        reference = np.loadtxt(Path(folder) / f"reference_{stem}.txt", ndmin=2)
        gm, current = float(reference[0, 1]), -sign * float(reference[0, 3])
    except (OSError, ValueError, IndexError, TableError) as error:
        raise TableError(f"{run} left no readable spectrum, gm and current in {folder} ({error})") from None
    expected = density * REFERENCE_WIDTH / length
    if not (math.isfinite(gm) and gm > 0 and math.isfinite(current)):
        raise TableError(f"{run} gave gm = {gm!r} and ID = {current!r}")
    if abs(current / expected - 1) > DENSITY_TOLERANCE:
        raise TableError(f"{run} ran at ID = {current:.4g} A, not {expected:.4g} A")
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise TableError(f"{run} wrote no frequency and onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    if not (math.isclose(frequency[0], NOISE_HZ[0], rel_tol=1e-9)
            and math.isclose(frequency[-1], NOISE_HZ[1], rel_tol=1e-9)):
        raise TableError(f"{run} swept {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                         f"not {NOISE_HZ[0]:g} Hz to {NOISE_HZ[1]:g} Hz")
    parts = [k for k, name in enumerate(names) if name.startswith("onoise") and name.endswith(kit.flicker_suffix)]
    if not parts:
        raise TableError(f"{run} lists no flicker source ending in {kit.flicker_suffix}")

    # ngspice gives noise spectra per root hertz, and hsense makes the output one volt per
    # ampere, so the squares over gm^2 are gate-referred densities. A PSP device lists two
    # flicker sources of the same name, so we sum every one.
    total = values[:, names.index("onoise_spectrum")] ** 2 / gm ** 2
    flicker = np.sum(values[:, parts] ** 2, axis=1) / gm ** 2
    try:
        coefficient, exponent, white = flicker_law(frequency, total, flicker)
    except TableError as error:
        raise TableError(f"{run}: {error}") from None
    return (coefficient * REFERENCE_WIDTH * length, exponent, white * gm / (4 * BOLTZMANN * kelvin),
            gm / current)


def along_density(values, density):
    """Factors of the noise runs, length by density, at every point of a table's ID L / W.

    Their logarithms are interpolated in log density, and a point outside the runs' densities
    takes the nearest run's factor.
    """
    logs = np.log(NOISE_DENSITIES)
    points = np.log(np.maximum(density, 1e-30))
    result = np.empty_like(points)
    for i in range(points.shape[0]):
        result[i] = np.exp(np.interp(points[i], logs, np.log(values[i])))
    return result


def raw_columns(path):
    """Names and values (point by name) of an ngspice binary raw file with real data; a name may repeat."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not a binary raw file")
    try:
        header = data[:marker].decode().splitlines()
        count = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        start = header.index("Variables:") + 1
        names = [line.split()[1] for line in header[start:]]
    except (UnicodeDecodeError, StopIteration, ValueError, IndexError):
        raise TableError(f"{path} has no readable header") from None
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * len(names):
        raise TableError(f"{path} holds {values.size} values, expected {count * len(names)}")
    return names, values.reshape(count, len(names))


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, as {name: array}."""
    names, values = raw_columns(path)
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def plane(path, kit, polarity, vgs, vds):
    """One VGS by VDS plane, per micrometre of width, with PMOS as magnitudes."""
    raw = read_raw(path)
    sign = 1 if polarity == "nmos" else -1
    nvgs, nvds = len(vgs), len(vds)
    swept = raw.get("v(v-sweep)", np.zeros(0))
    if swept.size != nvgs * nvds or not np.allclose(sign * swept[:nvgs], vgs, atol=1e-9):
        raise TableError(f"{path}: the VGS sweep does not match the grid")
    prefix = f"@{kit.path(polarity)}["
    values = {}
    for name, vector in raw.items():
        key = name[len(prefix):-1] if name.startswith(prefix) else name
        if vector.size != nvgs * nvds:
            raise TableError(f"{path}: {name} has {vector.size} points, expected {nvgs * nvds}")
        values[key] = vector.reshape(nvds, nvgs).T
    converted = kit.convert(values)

    # ngspice counts a source's current positive into its positive node, so an NMOS drain
    # current shows as negative in i(vd) and a PMOS one as positive
    converted["ID"] = -sign * converted["ID"]
    return {key: value / REFERENCE_WIDTH for key, value in converted.items()}


def run_deck(text, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in output or "Fatal" in output:
        raise TableError(f"ngspice failed on {path}:\n{output[-3000:]}")
    return output


# Keep the planes as text, because the project ignores *.raw files, with the vectors exactly
# as ngspice wrote them, for whole device width and with their signs.
def keep_planes(folder, raw, stem, grid):
    Path(raw).mkdir(parents=True, exist_ok=True)
    for i, length in enumerate(grid.lengths):
        for j, vsb in enumerate(grid.vsb):
            vectors = read_raw(Path(folder) / f"plane_{i}_{j}.raw")
            header = (f"generated by python3 -m loopsizer.gmid build --small --raw, L={length} VSB={vsb},"
                      f" VDS outer and VGS inner\n" + " ".join(vectors))
            np.savetxt(Path(raw) / f"{stem}_plane_{i}_{j}.txt", np.column_stack(list(vectors.values())),
                       header=header, fmt="%.17g")


def sweep(kit_name, polarity, corner, grid, out, raw=None, root=Path(".")):
    """Sweep one device at one corner and write its table; returns the table's path."""
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    kit = kit_of(kit_name)
    process, temp = corners(kit_name, root)[corner]
    vgs, vds = grid.vgs(kit.supply), grid.vds(kit.supply)
    shape = (len(grid.lengths), len(vgs), len(vds), len(grid.vsb))
    noise_shape = (len(grid.lengths), len(NOISE_DENSITIES))
    kelvin = temp + 273.15

    with tempfile.TemporaryDirectory(prefix="loopsizer-gmid-") as folder:
        run_deck(deck(kit_name, polarity, process, temp, grid, folder), folder)
        table = {key: np.zeros(shape) for key in QUANTITIES}
        for i in range(len(grid.lengths)):
            for j in range(len(grid.vsb)):
                values = plane(Path(folder) / f"plane_{i}_{j}.raw", kit, polarity, vgs, vds)
                for key, value in values.items():
                    table[key][i, :, :, j] = value
        coefficient, exponent, gamma, gm_id = (np.zeros(noise_shape) for _ in range(4))
        for i, length in enumerate(grid.lengths):
            for k, density in enumerate(NOISE_DENSITIES):
                (coefficient[i, k], exponent[i, k], gamma[i, k],
                 gm_id[i, k]) = noise_factors(folder, kit, polarity, (i, k), length, density, kelvin)
        if raw is not None:
            keep_planes(folder, raw, f"{kit_name}_{polarity}_{corner}", grid)

    # derived quantities
    with np.errstate(divide="ignore", invalid="ignore"):
        table["FT"] = np.nan_to_num(table["GM"] / (2 * math.pi * table["CGG"]))
    lengths = np.array(grid.lengths)[:, None, None, None]
    density = table["ID"] * lengths
    table["STH"] = 4 * BOLTZMANN * kelvin * along_density(gamma, density) * table["GM"]

    # SFL is the flicker density at 1 Hz, which falls as 1 / f^AF with AF taken from AFLICKER
    # in the same way
    table["SFL"] = along_density(coefficient, density) * table["GM"] ** 2 / lengths

    table.update({
        "INFO": f"{kit_name} {kit.devices[polarity]} {corner}, per um of width at W = {REFERENCE_WIDTH} um",
        "KIT": kit_name, "DEVICE": kit.devices[polarity], "POLARITY": polarity,
        "CORNER": process, "TEMP": kelvin, "W": 1.0, "WREF": REFERENCE_WIDTH, "NFING": 1,
        "KFLICKER": coefficient, "AFLICKER": exponent, "GAMMA": gamma,
        "NOISE_DENSITY": np.array(NOISE_DENSITIES), "NOISE_GM_ID": gm_id,
        "L": np.array(grid.lengths), "VGS": vgs, "VDS": vds, "VSB": np.array(grid.vsb),
    })
    Path(out).mkdir(parents=True, exist_ok=True)
    path = Path(out) / f"{kit_name}_{polarity}_{corner}.pkl"
    with open(path, "wb") as handle:
        pickle.dump(table, handle)
    return path


def build(out, kits=tuple(KITS), small=False, raw=None, root=Path("."), polarities=POLARITIES,
          processes=("tt", "ss", "ff")):
    jobs = [(kit, polarity, corner) for kit in kits for polarity in polarities for corner in processes]
    with ThreadPoolExecutor(max_workers=MAX_PROCESSES) as pool:
        futures = [pool.submit(sweep, kit, polarity, corner,
                               small_grid(kit) if small else full_grid(kit), out, raw, root)
                   for kit, polarity, corner in jobs]
        return [future.result() for future in futures]


class Table:
    """One device and corner, looked up through pygmid inside its swept grid only."""

    def __init__(self, path, kit):
        # pygmid is imported here because only lookups need it, not the build
        import pygmid

        kit_of(kit)
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table")
        try:
            with open(path, "rb") as handle:
                data = pickle.load(handle)
        except (pickle.UnpicklingError, EOFError, ValueError, AttributeError) as error:
            raise TableError(f"{path}: not a readable table ({error})") from error
        if not isinstance(data, dict):
            raise TableError(f"{path}: not a readable table")
        missing = [key for key in (*AXES, *QUANTITIES, "KIT") if key not in data]
        if missing:
            raise TableError(f"{path}: missing {', '.join(missing)}")
        if data["KIT"] != kit:
            raise TableError(f"{path}: table is for kit {data['KIT']}, not {kit}")
        shape = tuple(len(data[axis]) for axis in AXES)
        for key in QUANTITIES:
            if np.shape(data[key]) != shape:
                raise TableError(f"{path}: {key} has shape {np.shape(data[key])}, expected {shape}")

        self.path = path
        self.kit = kit
        self.data = data
        self.lookup = pygmid.Lookup(str(path))

    @property
    def axes(self):
        return {axis: np.array(self.data[axis]) for axis in AXES}

    def check(self, **point):
        for axis in AXES:
            if axis not in point:
                continue
            values = np.atleast_1d(np.asarray(point[axis], dtype=float))
            grid = self.data[axis]
            low, high = float(np.min(grid)), float(np.max(grid))
            tolerance = 1e-9 * max(1.0, abs(high))
            outside = values[(values < low - tolerance) | (values > high + tolerance)]
            if outside.size:
                raise TableError(f"{axis} = {outside[0]:g} is outside the table's {axis} range "
                                 f"{low:g} to {high:g}")

    def look_up(self, out, **kwargs):
        """pygmid's look_up, after the grid guard; the first keyword may be a ratio such as GM_ID."""
        point = {key.upper(): value for key, value in kwargs.items()}
        self.check(**point)
        names = list(point)
        if names and "_" in names[0]:
            self.check_ratio(names[0], point)
        result = self.lookup.look_up(out, **kwargs)
        if isinstance(result, list):
            raise TableError(f"pygmid can't look up {out} against {names[0] if names else 'nothing'}; "
                             "a ratio argument needs a ratio output")
        return result

    # pygmid interpolates a ratio argument on one branch of its VGS curve only (right of the
    # gm/ID peak, or left of the peak when dividing by CGG), so we accept a value only inside
    # the range of that branch at every requested L, VDS and VSB.
    def check_ratio(self, name, point):
        numerator, denominator = name.split("_")
        for axis in ("VGS", "VDS", "VSB"):
            if axis in point and np.size(point[axis]) != 1:
                raise TableError(f"{axis} must be a single value when looking up against {name}")
        wanted = np.atleast_1d(np.asarray(point[name], dtype=float))
        for length in np.atleast_1d(point.get("L", min(self.data["L"]))):
            curve = self.lookup.look_up(name, L=length, VGS=self.data["VGS"],
                                        VDS=point.get("VDS", max(self.data["VDS"]) / 2),
                                        VSB=point.get("VSB", 0.0))
            curve = np.atleast_1d(curve)
            peak = int(np.argmax(curve))
            if (numerator, denominator) == ("GM", "ID"):
                branch = curve[peak:-1]
            elif denominator == "CGG":
                branch = curve[:peak]
            else:
                branch = curve
            if branch.size == 0:
                raise TableError(f"{name} has no usable branch at L = {length:g}")
            low, high = float(np.min(branch)), float(np.max(branch))
            outside = wanted[(wanted < low) | (wanted > high)]
            if outside.size:
                raise TableError(f"{name} = {outside[0]:g} is outside the table's {name} range "
                                 f"{low:g} to {high:g} at L = {length:g}")


def open_table(kit, polarity, corner, folder="build/gmid"):
    return Table(Path(folder) / f"{kit}_{polarity}_{corner}.pkl", kit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-gmid", description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=["build"])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--kit", action="append", choices=list(KITS))
    parser.add_argument("--polarity", action="append", choices=list(POLARITIES))
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"])
    parser.add_argument("--small", action="store_true", help="the coarse grid of the test tables")
    parser.add_argument("--raw", help="also keep the raw planes in this folder")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        paths = build(arguments.out, tuple(arguments.kit or KITS), arguments.small, arguments.raw,
                      polarities=tuple(arguments.polarity or POLARITIES),
                      processes=tuple(arguments.corner or ("tt", "ss", "ff")))
    except (TableError, corner_table.CornerError) as error:
        print(f"loopsizer-gmid: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    print(f"built {len(paths)} tables in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
