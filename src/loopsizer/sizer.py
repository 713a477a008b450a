"""Two-stage Miller op-amp sizing from the gm/ID tables.

We pick gm/ID and L for every device from a short list, take each width from the
typical table at that current density, and predict the loaded gain, unity-gain
frequency, phase margin, noise and input window at every corner from that corner's
table at the same density. The sink is class A and carries the peak output current
of the behavioural model with margin. Among the candidates that meet every target
we keep the least area, and write the winner as a sizing file that the templates
render, with the design point that the hand calculation in loopsizer.opamp reads.
"""

import argparse
import itertools
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from loopsizer import area as area_model
from loopsizer import devices as kit_devices
from loopsizer import gmid, render
from loopsizer import noise as noise_model
from loopsizer import corners as corner_table
from loopsizer.corners import Corner
from loopsizer.errors import KeyedError

class SizerError(KeyedError):
    """Requirements or settings that can't be sized; the message names the key."""


# kit data: device names of the sizing files, passives and layout granularity
@dataclass(frozen=True)
class KitData:
    name: str
    resistor: str
    resistor_width: float
    sheet_ohm: float
    end_um: float
    head_ohm_um: float
    capacitor: str
    cap_f_per_um2: float
    cap_dw_um: float
    min_w: float
    choices: dict
    wiring: dict
    spread: tuple


# The SG13G2 rhigh figures fit a .op of two strips (10.0 and 55.4 kOhm at 0.5 by 3 and 17 um),
# and the cap_cmim edge term is folded into a side increment. The wiring capacitances a side
# are those that extraction of the SKY130 op-amp layout put on d1, on the node between the
# nulling resistor and Cc, and on each output; SG13G2 has no layout yet and takes the same.
WIRING_F = {"d1": 44e-15, "z": 24e-15, "out": 67e-15}

# Resistance and capacitance scales of the kit's low and high passive corners, from the SKY130
# parameter files (res_high_po sheet 325 Ohm -48/+45, MIM 2 fF/um2 -0.22/+0.23). SG13G2 has no
# crossing sweep yet and is sized at typical passives.
SKY130_SPREAD = ((1.0, 1.0), (277 / 325, 1.78 / 2.0), (370 / 325, 2.23 / 2.0))

# Lengths the search tries, all of them lengths of the tables, and the drivers' gm/ID. The SKY130
# layout rows are drawn for gates of 0.3 um and longer, and the SG13G2 devices need longer gates
# and more driver gm for their gain at 1.2 V. The SKY130 loads stay at 0.98 um, because their
# gates load the CMFB node and longer loads pulled its pole under the common-mode crossover.
SKY130_CHOICES = {"pair": (0.38, 0.61, 0.98), "driver": (0.38, 0.61), "long": (0.98, 1.57), "load": (0.98,),
                  "driver_gm_id": (10.0, 12.0, 14.0)}
SG13G2_CHOICES = {"pair": (0.92, 1.5, 2.45), "driver": (0.35, 0.56), "long": (1.5, 2.45, 4.0), "load": (1.5, 2.45, 4.0),
                  "driver_gm_id": (12.0, 14.0, 16.0, 18.0)}
KITS = {
    "sky130": KitData("sky130", "res_high_po", 0.69, 325.0, 0.247, 345.8, "cap_mim_m3_1", 2e-15, 0.15, 0.42,
                      SKY130_CHOICES, WIRING_F, SKY130_SPREAD),
    "sg13g2": KitData("sg13g2", "rhigh", 0.5, 1621.5, 0.0, 135.5, "cap_cmim", 1.5e-15, 0.05, 0.15,
                      SG13G2_CHOICES, WIRING_F, ((1.0, 1.0),)),
}


@dataclass(frozen=True)
class Role:
    """What one op-amp must do, with the surroundings that the passives give it.

    An integrator's output drives its capacitor into its virtual ground, so the load is the
    capacitor in series with the virtual ground's capacitance outside the op-amp, and the
    capacitor with that capacitance shunts the op-amp's input network. The summer's input
    network has its virtual ground's capacitance alone. The op-amp's noise reaches the
    modulator's input as white Gw + flicker Gf and must stay under noise_allowed_v there.
    """
    name: str
    cell: str
    key: str
    needed_gain_db: float
    gain_db: float
    gbw_hz: float
    sink_a: float
    source_a: float
    rload_ohm: float
    cload_f: float
    cwire_f: float
    vload_v: float
    budget_a: float
    input_ohm: float
    feedback_f: float = 0.0
    ground_f: float = 0.0
    noise_gains: tuple = (0.0, 0.0)
    noise_allowed_v: float = math.inf
    startup: bool = False


@dataclass
class Device:
    """A device choice: polarity, length, width per finger and fingers, with its current."""
    polarity: str
    length: float
    width: float
    fingers: int
    current: float
    planned: float = None

    @property
    def total_width(self):
        return self.width * self.fingers

    @property
    def density(self):
        return self.current / self.total_width


@dataclass
class Candidate:
    devices: dict
    cc_f: float
    rzero_ohm: float
    figures: dict = field(default_factory=dict)
    area_um2: float = 0.0
    rank_um2: float = None
    csense_f: float = 0.0

    @property
    def cost_um2(self):
        return self.area_um2 if self.rank_um2 is None else self.rank_um2


# settings of the search, each with its reason in doc/opamp.rst
IBIAS = 5e-6
BIAS_FINGERS = 2
MIRROR_WIDTH = 2.0
PAIR_GM_ID = (12.0, 14.0, 16.0, 18.0, 20.0)
LOAD_GM_ID = (8.0, 10.0)
CM_PAIR_GM_ID = 20.0
# The CMFB diodes carry 5 uA, which keeps their pole at the load gates well above the
# common-mode crossover, and the tail is a whole number of CMFB tails, so that the loads
# are a whole number of CMFB diodes.
CM_TAIL_FINGERS = 4

# The loads mirror the CMFB diodes at the ratio of the two tails. The common-mode crossover
# rises with that ratio and the diodes' pole at the loads' gates falls with it, so on SKY130
# the CMFB tail follows the main tail one to one, which costs its current but lets Cc stay
# nearer what the difference asks. SG13G2, which has no common-mode bench yet, keeps 2.
CM_RATIO = {"sky130": 1, "sg13g2": 2}

# The CMFB node's pole over the common-mode crossover of cm_pole_ratio(), which overstates the
# crossover about four times. The earlier SKY130 op-amp (revision 0eb75b0), with over 60 degrees
# of common-mode margin in benches/opamp_cmloop.sp, had 1.27 at tt; the first op-amp sized in
# this step, with 12 degrees, had 0.12. SG13G2 has no common-mode bench to calibrate it on, so
# its op-amps are not held to it.
CM_POLE_RATIO = {"sky130": 1.2}
TAIL_FINGERS = tuple(range(4, 25, 4))
SINK_MARGIN = 1.2
GAIN_MARGIN_DB = 3.0
UGF_MARGIN = 1.1
ROW_UGF_HZ = 32e6
ROW_GAIN_DB = 50.0
# The model leaves out about 10 degrees that the extracted layout loses besides its wiring
# capacitance (model 68 against 57 to 60 degrees at the first sizes), so the target sits that
# far above the specification's 50 degrees plus a few degrees of margin.
PM_TARGET_DEG = 66.0

# At the crossings of supply and passives the extraction lost 10 to 14 degrees against the model
# (model 60 and 59, extracted 50 and 45 at ss, 1.98 V, -40 C, low passives), so each crossing of a
# table's process with the supplies and passive corners keeps 64 degrees.
CROSSING_PM_TARGET_DEG = 64.0
WINDOW_MARGIN_V = 0.05
SENSE = {"sky130": {"w": 0.35, "l": 30.0, "segments": 5}, "sg13g2": {"w": 0.5, "l": 17.0, "segments": 10}}

# A capacitor across each sense string, at this many times the CMFB pair's gate capacitance
# at tt. Alone, the strings and that gate make a pole inside the common-mode loop (on the
# SKY130 op-amp sized without them, at R1 104.6 kOhm, the loop had 28 to 31 degrees of margin
# in benches/opamp_cmloop.sp). With the capacitors the sense node follows the outputs through
# a pole and zero whose ratio is 1 + Cgg / (2 Cs), 1.3 here. On that op-amp, 167 fF a side
# (1.7 times its 99 fF) gave 74 to 75 degrees at tt, ss_cold and ff_hot, and cost 2 % of its
# unity-gain frequency; doc/opamp.rst gives the runs.
SENSE_CAP_RATIO = 1.7

# virtual ground as a fraction of the supply, set by the pull-ups, and the current shares
VX_FRACTION = 0.6
BUDGETS_A = {"integrator1": 220e-6, "integrator2": 120e-6, "summer": 100e-6}

# The summer's output is the loop's sum scaled for a noise gain of 2, which stays well within
# this of vdd/2 a side (about 0.05 V at -3 dBFS in the behavioural model); the passives hold
# its load current and the sizer its sink to the same swing.
SUMMER_SWING_V = 0.25

# the integrators' feedback factor that the passives hold, which prices an op-amp's input capacitance
FEEDBACK_MIN = 0.9

# Class-A sinks beyond the peak current the loop asks, which buy the driver's gm; the
# search tries the peak and each of these that lies above it.
SINK_CHOICES_A = (20e-6, 30e-6, 40e-6, 60e-6, 80e-6)

# frequencies of the small-signal model's response
RESPONSE_F = np.geomspace(1e5, 1e10, 201)
RESPONSE_S = 2j * np.pi * RESPONSE_F
RESPONSE_LOG_F = np.log(RESPONSE_F)


def table_set(kit, folder):
    """The tables of both polarities at tt, ss and ff."""
    tables = {}
    for polarity in ("nmos", "pmos"):
        for process in ("tt", "ss", "ff"):
            try:
                tables[polarity, process] = gmid.open_table(kit, polarity, process, folder)
            except gmid.TableError as error:
                raise SizerError("tables", str(error)) from None
    return tables


def read_requirements(path):
    """requirements.json as a dictionary; a missing or garbled file stops with its path."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SizerError(str(path), "no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizerError(str(path), f"not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise SizerError(str(path), "not a JSON object")
    return data


ROLES = {"integrator1": ("integrator", "opamp"), "integrator2": ("integrator", "opamp2"),
         "summer": ("summer", "summer")}
SURROUNDINGS = {"integrator": ("load_ohm", "input_ohm", "feedback_f", "ground_f", "wire_f", "noise_white_gain",
                               "noise_flicker_gain", "noise_allowed_v"),
                "summer": ("load_ohm", "input_ohm", "ground_f", "wire_f", "noise_white_gain", "noise_flicker_gain",
                           "noise_allowed_v")}


def read_roles(data, surroundings, corners, vdd, keys=tuple(ROLES)):
    """The op-amp roles from the requirements and the passives' surroundings; every key checked."""
    def value(key, source=data, name=None):
        if key not in source:
            raise SizerError(name or key, "missing")
        return render.number(name or key, source[key], float, SizerError)

    # an op-amp that never sources or sinks has a peak of zero
    def peak(key):
        if key not in data:
            raise SizerError(key, "missing")
        given = data[key]
        if given == 0 and not isinstance(given, bool):
            return 0.0
        return value(key)

    names = [corner.name for corner in corners]
    roles = []
    for key in keys:
        if key not in ROLES:
            raise SizerError("roles", f"unknown op-amp {key!r}, expected one of {list(ROLES)}")
        kind, cell = ROLES[key]
        around = surroundings.get(key) if isinstance(surroundings, dict) else None
        if not isinstance(around, dict):
            raise SizerError(f"opamp.{key}", "missing")
        given = {name: value(name, around, f"opamp.{key}.{name}") for name in SURROUNDINGS[kind]}
        load = given["load_ohm"]
        gains = (given["noise_white_gain"], given["noise_flicker_gain"])
        if kind == "integrator":
            sink = max(peak(f"{key}.{name}.sink_ua_peak") for name in names) * 1e-6
            overload = max(peak(f"{key}.{name}.sink_ua_peak_overload") for name in names) * 1e-6
            source = max(peak(f"{key}.{name}.source_ua_peak") for name in names) * 1e-6
            roles.append(Role(key, cell, key, value(f"{key}.dc_gain_db_min"),
                              max(value(f"{key}.dc_gain_db_min"), ROW_GAIN_DB), value(f"{key}.gbw_hz_min"),
                              max(SINK_MARGIN * sink, overload), source, load, 0.0, given["wire_f"],
                              VX_FRACTION * vdd, BUDGETS_A[key], given["input_ohm"], given["feedback_f"],
                              given["ground_f"], gains, given["noise_allowed_v"]))
        else:
            # The summer's output drives its own feedback resistor and the comparator, so its
            # peak current is the feedback current at the low end of its swing. Past that, in
            # overload, the sink may limit the swing, which the comparator after it never sees.
            sink = (VX_FRACTION * vdd - (vdd / 2 - SUMMER_SWING_V)) / load
            roles.append(Role(key, cell, key, value("summer.dc_gain_db_min"),
                              max(value("summer.dc_gain_db_min"), ROW_GAIN_DB), value("summer.gbw_hz_min"),
                              SINK_MARGIN * sink, sink, load, 0.0, given["wire_f"], VX_FRACTION * vdd,
                              BUDGETS_A[key], given["input_ohm"], 0.0, given["ground_f"], gains,
                              given["noise_allowed_v"], startup=True))
    return roles


def operating_curve(table, length, vds, vsb):
    """ID per um and VGS along the table's VGS axis, for inverting a current density."""
    vgs = table.axes["VGS"]
    current = np.atleast_1d(table.look_up("ID", L=length, VGS=vgs, VDS=vds, VSB=vsb))
    return vgs, current


def gate_voltage(table, length, density, vds, vsb):
    vgs, current = operating_curve(table, length, vds, vsb)

    # invert on the last stretch where the current is positive and rises at every step
    flat = np.nonzero((current[:-1] <= 0) | (np.diff(current) <= 0))[0]
    start = flat[-1] + 1 if flat.size else 0
    if current.size - start < 2 or not current[start] < density < current[-1]:
        raise SizerError("density", f"{density:.3g} A/um lies outside the table at L = {length}")
    return float(np.interp(np.log(density), np.log(current[start:]), vgs[start:]))


def small_signal(table, length, density, vds, vsb):
    """gm/ID, gds/ID, cgg and cdb per um, and VGS, of a device at a density.

    We find VGS from the ID curve and look every quantity up at that VGS, because
    pygmid's ratio-against-ratio mode fails where the PMOS current is flat near VGS = 0.
    """
    vds = float(np.clip(vds, 0.05, max(table.axes["VDS"])))
    vsb = float(np.clip(vsb, 0.0, max(table.axes["VSB"])))
    vgs = gate_voltage(table, length, density, vds, vsb)
    point = dict(L=length, VGS=vgs, VDS=vds, VSB=vsb)
    current = float(table.look_up("ID", **point))
    return {
        "gm_id": float(table.look_up("GM", **point)) / current,
        "gds_id": float(table.look_up("GDS", **point)) / current,
        "cgg_w": float(table.look_up("CGG", **point)),
        "cdb_w": float(table.look_up("CDB", **point)),
        "cgd_w": float(table.look_up("CGD", **point)),
        "vgs": vgs,
    }


def density_for(table, gm_id, length, vds, vsb):
    try:
        return float(table.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb))
    except gmid.TableError as error:
        raise SizerError("gm_id", f"{gm_id} at L = {length}: {error}") from None


def fingers_for(total_width, finger_width, even=False):
    count = max(1, round(total_width / finger_width))
    if even and count % 2:
        count += 1
    return count


def resistor_for(ohms, kit):
    """Length of one strip of the kit's width for a resistance, from the kit's model."""
    return kit_devices.draw_resistor(kit.name, ohms, kit.resistor_width, 1).l


def resistor_ohm(entry, kit):
    return kit_devices.resistor_ohm(kit.name, entry["w"], entry["l"], entry["segments"])


def capacitor_side(farads, kit):
    """Side of a square plate for a capacitance, on the layout grid."""
    return kit_devices.square_side(kit.name, farads)


def capacitor_f(side, kit):
    return kit_devices.capacitor_f(kit.name, side, side)


def planned_bias(vdd):
    """Node voltages for the search, as fractions of the supply; the winner is re-biased exactly."""
    return {"pair": (0.25 * vdd, 0.15 * vdd), "tail": (0.15 * vdd, 0.0), "load": (0.45 * vdd, 0.0),
            "driver": (0.5 * vdd, 0.0), "sink": (0.5 * vdd, 0.0), "bias": (0.4 * vdd, 0.0),
            "cm_pair": (0.25 * vdd, 0.15 * vdd)}


class Sizer:
    def __init__(self, kit, corners, tables, role, folder="build/gmid", band_hz=None):
        if kit not in KITS:
            raise SizerError("kit", f"no passives known for kit {kit!r}")
        self.kit = KITS[kit]
        self.corners = corners
        self.tables = tables
        self.role = role
        self.folder = folder
        self.band_hz = band_hz or noise_model.BAND_HZ
        self.rsense = resistor_ohm(SENSE[kit], self.kit)
        self.cache = {}
        self.densities = {}
        try:
            self.typical = corner_table.typical(corners)
            self.hottest = corner_table.hottest(corners)
        except corner_table.CornerError as error:
            raise SizerError("corners", error.problem) from None

    # device figures at a corner, from the table of its process
    def figures(self, polarity, length, density, corner, vds, vsb):
        key = (polarity, length, round(density, 15), corner.process, round(vds, 3), round(vsb, 3))
        if key not in self.cache:
            table = self.tables[polarity, corner.process]
            try:
                self.cache[key] = small_signal(table, length, density, vds, vsb)
            except gmid.TableError as error:
                raise SizerError(f"{polarity}.L{length}", str(error)) from None
        return self.cache[key]

    def device(self, name, polarity, length, current, gm_id=None, density=None, finger=None):
        if density is None:
            vds, vsb = planned_bias(self.typical.vdd)[name]
            key = (name, polarity, length, gm_id)
            if key not in self.densities:
                self.densities[key] = density_for(self.tables[polarity, "tt"], gm_id, length, vds, vsb)
            density = self.densities[key]
        total = current / density
        # Fingers stay near the tables' 5 um reference width, because the kit's models are
        # binned by width and a 1 um finger has a visibly different gds.
        if finger is None:
            finger = float(np.clip(round(total / 2 * 2) / 2, 2.0, gmid.REFERENCE_WIDTH))
        finger = max(finger, self.kit.min_w)
        return Device(polarity, length, finger, fingers_for(total, finger), current, density)

    # the device set of one choice of gm/ID and L
    def devices(self, choice):
        role = self.role
        unit = IBIAS / BIAS_FINGERS
        mirror_density = unit / MIRROR_WIDTH
        tail_current = unit * choice["tail_fingers"]
        sink_fingers = math.ceil(max(role.sink_a, choice["sink_a"]) / unit - 1e-9)
        cm_tail_fingers = max(CM_TAIL_FINGERS, choice["tail_fingers"] // CM_RATIO[self.kit.name])
        devices = {
            "bias": Device("nmos", choice["mirror_l"], MIRROR_WIDTH, BIAS_FINGERS, IBIAS),
            "tail": Device("nmos", choice["mirror_l"], MIRROR_WIDTH, choice["tail_fingers"], tail_current),
            "sink": Device("nmos", choice["mirror_l"], MIRROR_WIDTH, sink_fingers, unit * sink_fingers),
            "cm_tail": Device("nmos", choice["mirror_l"], MIRROR_WIDTH, cm_tail_fingers, unit * cm_tail_fingers),
            "pair": self.device("pair", "nmos", choice["pair_l"], tail_current / 2, choice["pair_gm_id"],
                                finger=gmid.REFERENCE_WIDTH),
            "load": self.device("load", "pmos", choice["load_l"], tail_current / 2, choice["load_gm_id"]),
            "cm_pair": self.device("cm_pair", "nmos", self.kit.choices["pair"][1], unit * cm_tail_fingers / 2,
                                   CM_PAIR_GM_ID),
        }
        driver_current = devices["sink"].current - self.load_current(self.typical)
        devices["driver"] = self.device("driver", "pmos", choice["driver_l"], driver_current, choice["driver_gm_id"])

        # The CMFB diode mirrors into the loads at the ratio of the two tails, so the loads take
        # that many fingers of the diode's own width; unequal finger widths would skew the ratio
        # and with it the output common mode.
        load = devices["load"]
        ratio = choice["tail_fingers"] // cm_tail_fingers
        per_ratio = math.ceil(load.total_width / ratio / gmid.REFERENCE_WIDTH - 1e-9)
        width = max(round(load.total_width / (ratio * per_ratio), 2), MIRROR_WIDTH)
        devices["load"] = Device("pmos", load.length, width, ratio * per_ratio, load.current, load.planned)
        devices["cm_load"] = Device("pmos", load.length, width, per_ratio, devices["cm_tail"].current / 2)
        assert abs(devices["bias"].density - mirror_density) < 1e-18
        return devices

    def sense_cap(self, devices):
        """Each sense capacitor, SENSE_CAP_RATIO times the CMFB pair's gate at tt, on a square plate's grid.

        The drawn plate (sense_plate) may be longer than square beside a small Miller plate; it keeps
        this capacitance to within a grid step of its width.
        """
        cm_pair = devices["cm_pair"]
        key = ("sense_cap", cm_pair.length, cm_pair.total_width, round(cm_pair.density, 15))
        if key not in self.cache:
            vds, vsb = planned_bias(self.typical.vdd)["cm_pair"]
            gate = self.figures("nmos", cm_pair.length, cm_pair.density, self.typical, vds, vsb)["cgg_w"]
            try:
                side = capacitor_side(SENSE_CAP_RATIO * gate * cm_pair.total_width, self.kit)
            except kit_devices.DeviceError as error:
                raise SizerError(f"{self.role.key}.sense_cap", error.problem) from None
            self.cache[key] = capacitor_f(side, self.kit)
        return self.cache[key]

    def load_current(self, corner):
        """DC current from the load into the output at the output common mode."""
        return (self.role.vload_v / self.typical.vdd * corner.vdd - corner.vdd / 2) / self.role.rload_ohm

    def bias_point(self, devices, corner, exact):
        """Node voltages at a corner: planned fractions during the search, solved for the winner."""
        vdd = corner.vdd
        vx = self.role.vload_v / self.typical.vdd * vdd
        planned = planned_bias(vdd)
        pair, driver = devices["pair"], devices["driver"]

        # the search solves the bias on a 50 mV grid at the planned densities, so that the
        # lookups repeat between candidates
        def snap(value):
            return value if exact else round(value / 0.05) * 0.05

        pair_density = pair.density if exact or not pair.planned else pair.planned
        driver_density = self.driver_density(devices, corner) if exact or not driver.planned else driver.planned
        tail = planned["pair"][1]
        for _ in range(4 if exact else 2):
            vgs1 = self.figures("nmos", pair.length, pair_density, corner, snap(planned["pair"][0]), snap(tail))["vgs"]
            tail = max(vx - vgs1, 0.0)
        vsg5 = self.figures("pmos", driver.length, driver_density, corner, snap(vdd / 2), 0.0)["vgs"]
        d1 = vdd - abs(vsg5)
        bias = dict(planned)
        bias.update({"pair": (snap(d1 - tail), snap(tail)), "tail": (snap(tail), 0.0), "load": (snap(abs(vsg5)), 0.0),
                     "driver": (snap(vdd / 2), 0.0), "sink": (snap(vdd / 2), 0.0)})
        return vx, bias

    def mirror_ratio(self, devices, corner, vds):
        """Current of a mirror output at its drain voltage over the diode's, from the same table."""
        bias = devices["bias"]
        table = self.tables["nmos", corner.process]
        gate = bias_vgs = self.figures("nmos", bias.length, bias.density, corner, 0.4 * corner.vdd, 0.0)["vgs"]
        for _ in range(3):
            gate = self.figures("nmos", bias.length, bias.density, corner, bias_vgs, 0.0)["vgs"]
            bias_vgs = gate
        limit = float(max(table.axes["VDS"]))
        diode = float(table.look_up("ID", L=bias.length, VGS=gate, VDS=min(gate, limit), VSB=0.0))
        output = float(table.look_up("ID", L=bias.length, VGS=gate, VDS=float(np.clip(vds, 0.0, limit)), VSB=0.0))
        return output / diode

    def driver_density(self, devices, corner):
        current = devices["sink"].current - self.load_current(corner)
        return current / devices["driver"].total_width

    def evaluate(self, devices, corner, exact=False):
        """Small-signal figures at one corner, without the compensation."""
        vx, bias = self.bias_point(devices, corner, exact)
        sink, driver = devices["sink"], devices["driver"]
        tail_current, sink_current = devices["tail"].current, sink.current
        if exact:
            tail_current *= self.mirror_ratio(devices, corner, bias["tail"][0])
            sink_current *= self.mirror_ratio(devices, corner, bias["sink"][0])
        pair_current = tail_current / 2
        driver_current = sink_current - self.load_current(corner)
        if driver_current <= 0:
            raise SizerError(f"{self.role.key}.load_ohm", "the load takes more than the sink current")

        # the search looks devices up at their planned densities, so that rounding the
        # finger counts does not multiply the table lookups
        def look(name, density=None):
            device = devices[name]
            vds, vsb = bias[name]
            if not exact and device.planned:
                density = device.planned
            return self.figures(device.polarity, device.length, density or device.density, corner, vds, vsb)

        pair, load, drv, snk, tail = look("pair"), look("load"), look("driver", driver_current / driver.total_width), \
            look("sink"), look("tail")
        gm1 = pair["gm_id"] * pair_current
        gm3 = load["gm_id"] * pair_current
        gm5 = drv["gm_id"] * driver_current
        rsense = self.rsense
        gload = 1 / self.role.rload_ohm + 1 / rsense
        cin = pair["cgg_w"] * devices["pair"].total_width
        a1 = gm1 / ((pair["gds_id"] + load["gds_id"]) * pair_current)
        own = drv["gds_id"] * driver_current + snk["gds_id"] * sink_current
        a2 = gm5 / (own + gload)
        a2_unloaded = gm5 / (own + 1 / rsense)
        c1 = ((drv["cgg_w"] - drv["cgd_w"]) * driver.total_width + pair["cdb_w"] * devices["pair"].total_width
              + load["cdb_w"] * devices["load"].total_width + self.kit.wiring["d1"])
        # each sense capacitor loads its output, the sense node being the difference's ground
        csense = self.sense_cap(devices)
        cl = (self.load_capacitance(cin) + self.role.cwire_f + csense + drv["cdb_w"] * driver.total_width
              + snk["cdb_w"] * sink.total_width + self.kit.wiring["out"])

        # headroom: tail, input pair, load and driver each keep 2/(gm/ID) plus a margin
        vtail = vx - pair["vgs"]
        d1 = corner.vdd - abs(drv["vgs"])
        window = min(vtail - 2 / tail["gm_id"], d1 - vtail - 2 / pair["gm_id"],
                     abs(drv["vgs"]) - 2 / load["gm_id"], corner.vdd / 2 - 2 / drv["gm_id"]) - WINDOW_MARGIN_V
        cm_pair = look("cm_pair")

        # common-mode loop: the CMFB pair's gm, the diode that mirrors it into the loads, and the
        # loads' and the diode's gates on the CMFB node
        cm_current = devices["cm_tail"].current / 2
        cm_load = devices["cm_load"]
        diode = self.figures("pmos", cm_load.length, cm_current / cm_load.total_width, corner, *bias["load"])
        gm_cm = cm_pair["gm_id"] * cm_current
        gm_diode = diode["gm_id"] * cm_current
        c_cmfb = load["cgg_w"] * devices["load"].total_width * 2 + diode["cgg_w"] * cm_load.total_width * 2
        devices_out = {"pair": pair, "load": load, "driver": drv, "sink": snk, "cm_pair": cm_pair,
                       "c1_f": c1, "cout_f": cl - self.load_capacitance(cin) - self.role.cwire_f - csense,
                       "cload_f": self.load_capacitance(cin)}
        scale = (tail_current / devices["tail"].current, sink_current / sink.current)
        supply = (devices["bias"].current + devices["tail"].current * scale[0] + 2 * sink_current
                  + devices["cm_tail"].current * scale[0])
        return {"devices": devices_out, "g1": (pair["gds_id"] + load["gds_id"]) * pair_current,
                "g2": drv["gds_id"] * driver_current + snk["gds_id"] * sink_current + gload,
                "rin": self.role.input_ohm, "cin": cin, "own": own + 1 / rsense,
                "cfb": self.role.feedback_f + self.role.ground_f,
                "cm_gain_bandwidth": gm_cm * gm3 / gm_diode, "cm_pole": gm_diode / c_cmfb,
                "gm1": gm1, "gm3": gm3, "gm5": gm5, "a1": a1, "a2": a2, "gain_db": 20 * math.log10(a1 * a2),
                "gain_unloaded_db": 20 * math.log10(a1 * a2_unloaded),
                "c1": c1, "cl": cl, "cz": self.kit.wiring["z"], "cgd": drv["cgd_w"] * driver.total_width,
                "window_v": window, "vx": vx, "vtail": vtail, "d1": d1, "sink_current": sink_current,
                "pair_current": pair_current,
                "supply_current": supply}

    def induced_um2(self, points):
        """The integrating capacitors' area that the op-amp's input capacitance costs.

        Both integrators hold their feedback factor C / (C + Cvg) at FEEDBACK_MIN, so each femtofarad
        at the input takes FEEDBACK_MIN / (1 - FEEDBACK_MIN) of capacitor a half. The summer has none.
        """
        if self.role.feedback_f <= 0:
            return 0.0
        _, capacitor = kit_devices.rules(self.kit.name)
        cin = max(point["cin"] for point in points.values())
        return 2 * FEEDBACK_MIN / (1 - FEEDBACK_MIN) * cin / capacitor.f_per_um2

    def load_capacitance(self, cin):
        """What the feedback network puts on the output with the op-amp's input left open.

        For an integrator that is its capacitor in series with the virtual ground's own
        capacitance outside the op-amp; the op-amp's input device loads the input side, where
        the capacitor shunts the input network. The summer's load is its own.
        """
        role = self.role
        if role.feedback_f > 0:
            return role.feedback_f * role.ground_f / (role.feedback_f + role.ground_f)
        return role.cload_f

    def noise(self, devices, point, corner):
        """The op-amp's own input noise at a corner, white and flicker, from the tables' factors."""
        pair, load = devices["pair"], devices["load"]
        try:
            return noise_model.opamp_noise(self.kit.name, corner.process, corner.temp,
                                           (pair.total_width, pair.length), (load.total_width, load.length),
                                           point["gm1"], point["gm3"], self.folder, self.band_hz,
                                           pair_current=point["pair_current"], load_current=point["pair_current"])
        except noise_model.NoiseError as error:
            raise SizerError(f"{self.role.key}.noise", str(error)) from None

    def referred_noise_v(self, devices, point, corner):
        """The op-amp's noise at the modulator's input, through the gains the passives give."""
        density = self.noise(devices, point, corner)
        white, flicker = self.role.noise_gains
        return math.sqrt(density.white_v2_hz * white + density.flicker_v2 * flicker)

    @staticmethod
    def response(point, cc, rz):
        """Unity-gain frequency and phase margin of the three-node small-signal model.

        The first-stage output, the node between the nulling resistor and Cc, and the output
        each have their conductance and capacitance, and the bench's input network divides the
        input with the pair's gate capacitance. We solve the node equations at each frequency,
        which keeps the weak-second-stage case that the pole-splitting formulas get wrong.
        """
        ugf, pm = Sizer.responses([point], np.array([cc]), np.array([rz]))
        return float(ugf[0]), float(pm[0])

    @staticmethod
    def responses(points, cc, rz):
        """response() of several points at once, each with its own Cc and Rz; arrays of UGF and PM."""
        def column(name, default=None):
            return np.array([[point.get(name, default) if default is not None else point[name]]
                             for point in points])

        s = RESPONSE_S[None, :]
        gz = 1 / np.asarray(rz, float)[:, None]
        cc = np.asarray(cc, float)[:, None]
        bridge = s * column("cgd", 0.0)

        # Cramer's rule on the 3 x 3 node matrix, driven at the first node only
        m00 = column("g1") + s * column("c1") + gz + bridge
        m01, m02 = -gz, -bridge
        m10, m11, m12 = -gz, gz + s * (column("cz", 0.0) + cc), -s * cc
        m20, m21, m22 = column("gm5") - bridge, -s * cc, column("g2") + s * (column("cl") + cc) + bridge
        determinant = (m00 * (m11 * m22 - m12 * m21) - m01 * (m10 * m22 - m12 * m20)
                       + m02 * (m10 * m21 - m11 * m20))
        gain = -column("gm1") * (m10 * m21 - m11 * m20) / determinant

        # the input network, which the integrating capacitor shunts at high frequencies
        network = column("rin") / (1 + s * column("rin") * column("cfb", 0.0))
        gain = gain / (1 + s * column("cin") * network)

        magnitude = np.abs(gain)
        below = magnitude < 1
        found = below.any(axis=1) & ~below[:, 0]
        index = np.where(found, np.argmax(below, axis=1), 1)
        rows = np.arange(len(points))
        x0, x1 = RESPONSE_LOG_F[index - 1], RESPONSE_LOG_F[index]
        y0, y1 = np.log(magnitude[rows, index - 1]), np.log(magnitude[rows, index])
        log_ugf = x0 - y0 * (x1 - x0) / (y1 - y0)

        # phase unwrapped from the steps between neighbouring points
        steps = np.angle(gain[:, 1:] / gain[:, :-1])
        phase = np.degrees(np.angle(gain[:, :1]) + np.concatenate([np.zeros((len(points), 1)),
                                                                    np.cumsum(steps, axis=1)], axis=1))
        fraction = (log_ugf - x0) / (x1 - x0)
        margin = 180 + phase[rows, index - 1] + fraction * (phase[rows, index] - phase[rows, index - 1])
        return np.where(found, np.exp(log_ugf), 0.0), np.where(found, margin, -180.0)

    def compensate(self, points, goal):
        """Cc for the goal at the slowest corner, and the nulling resistor on the second pole at tt."""
        typical = points[self.typical.name]
        listed = list(points.values())
        cc = typical["gm1"] / (2 * math.pi * goal)
        for _ in range(3):
            rz = (1 + (typical["cl"] + typical["c1"]) / cc) / typical["gm5"]
            worst = self.responses(listed, np.full(len(listed), cc), np.full(len(listed), rz))[0].min()
            if worst <= 0:
                return cc, rz
            cc *= worst / goal
        rz = (1 + (typical["cl"] + typical["c1"]) / cc) / typical["gm5"]
        return cc, rz

    def area(self, devices, cc, rz, csense):
        """The drawn area of a candidate, from the layout's floorplan on SKY130.

        SG13G2 has no layout yet, so there we sum the devices' footprints and the capacitors'
        squares, which the SKY130 layouts showed to be about a third of the drawn area.
        """
        try:
            sizes = sizes_of(devices, cc, rz, self.role, self.kit.name, csense)
        except kit_devices.DeviceError as error:
            raise SizerError(f"{self.role.key}.capacitor", error.problem) from None
        if self.kit.name == "sky130":
            try:
                return area_model.opamp_um2(sizes, "sky130", area_model.EXTRA_ROWS[
                    "summer" if self.role.startup else "opamp"])
            except area_model.AreaError as error:
                raise SizerError(f"{self.role.key}.area", str(error)) from None
        mos = sum(d.fingers * (d.width + 0.6) * (d.length + 0.8) for d in devices.values())
        capacitors = sum(2 * (sizes[name]["w"] + 2.0) * (sizes[name]["l"] + 2.0) for name in ("miller", "sense_cap"))
        resistors = sum(2 * entry["segments"] * (entry["w"] + 1.0) * entry["l"]
                        for entry in (sizes["zero"], sizes["sense"]))
        return mos + capacitors + resistors

    def choices(self):
        lengths = self.kit.choices
        for axis in ("pair", "driver", "long", "load"):
            for length in lengths[axis]:
                if not np.any(np.isclose(self.tables["nmos", "tt"].axes["L"], length)):
                    raise SizerError(f"choices.{axis}", f"{length} um is not a length of the tables")
        sinks = (self.role.sink_a,) + tuple(value for value in SINK_CHOICES_A if value > self.role.sink_a)
        for values in itertools.product(PAIR_GM_ID, lengths["pair"], LOAD_GM_ID, lengths["load"], lengths["driver_gm_id"],
                                        lengths["driver"], lengths["long"], TAIL_FINGERS, sinks):
            yield dict(zip(("pair_gm_id", "pair_l", "load_gm_id", "load_l", "driver_gm_id", "driver_l",
                            "mirror_l", "tail_fingers", "sink_a"), values))

    def current(self, devices):
        return (devices["bias"].current + devices["tail"].current + 2 * devices["sink"].current
                + devices["cm_tail"].current)

    def search(self):
        """Least-area candidate at the highest reachable unity-gain goal within the current budget.

        The gain goals, each at every corner and at tt: the specification's row with a margin,
        the row alone, the loop's own need from the requirements with the row at tt, and the
        need alone. The first that any candidate meets is kept.
        """
        role = self.role
        margin = role.gain_db + GAIN_MARGIN_DB
        goals = [(margin, margin), (role.gain_db, role.gain_db), (role.needed_gain_db, role.gain_db),
                 (role.needed_gain_db, role.needed_gain_db)]
        evaluated = []
        reached_gain = reached_unloaded = -math.inf
        for choice in self.choices():
            devices = self.devices(choice)
            if self.current(devices) > role.budget_a * (1 + 1e-9):
                continue
            points = {corner.name: self.evaluate(devices, corner) for corner in self.corners}
            gain = min(point["gain_db"] for point in points.values())
            reached_gain = max(reached_gain, gain)
            reached_unloaded = max(reached_unloaded, min(point["gain_unloaded_db"] for point in points.values()))
            if min(point["window_v"] for point in points.values()) < 0:
                continue
            if self.referred_noise_v(devices, points[self.hottest.name], self.hottest) > role.noise_allowed_v:
                continue
            evaluated.append((gain, choice, devices, points))

        for goal in goals:
            static = [(choice, devices, points) for gain, choice, devices, points in evaluated
                      if gain >= goal[0] and points[self.typical.name]["gain_db"] >= goal[1]]
            best = self.compensated(static, goal) if static else None
            if best is not None:
                return best
        if not any(gain >= role.needed_gain_db for gain, *_ in evaluated):
            if reached_unloaded >= role.needed_gain_db:
                raise SizerError(f"{role.key}.load_ohm",
                                 f"{role.rload_ohm:g} Ohm leaves at most {reached_gain:.1f} dB against the "
                                 f"{role.needed_gain_db:.1f} dB needed; without it {reached_unloaded:.1f} dB")
            raise SizerError(f"{role.key}.dc_gain_db_min",
                             f"no candidate within {role.budget_a * 1e6:.0f} uA reaches {role.needed_gain_db:.1f} dB "
                             f"with headroom at every corner (best gain {reached_gain:.1f} dB)")
        raise SizerError(f"{role.key}.gbw_hz_min",
                         f"no candidate reaches {ROW_UGF_HZ * UGF_MARGIN / 1e6:.1f} MHz with {PM_TARGET_DEG:.0f} deg "
                         "at every corner")

    def levels(self):
        """Unity-gain goals from the requirement with its margin down to the row's, in 5 % steps."""
        floor = ROW_UGF_HZ * UGF_MARGIN
        goal = max(self.role.gbw_hz * UGF_MARGIN, floor)
        levels = []
        while goal >= floor:
            levels.append(goal)
            goal /= 1.05
        return levels

    def meets_goal(self, points, goal):
        """(Cc, Rz) that meet the goal with the phase margins at every corner and passive spread, or None."""
        cc, rz = self.compensate(points, goal)
        listed = list(points.values())
        count = len(listed)
        ugf, pm = self.responses(listed, np.full(count, cc), np.full(count, rz))
        if ugf.min() < goal * 0.999 or pm.min() < PM_TARGET_DEG:
            return None
        spread = [(point, res, cap) for point in listed for res, cap in self.kit.spread]
        _, pm = self.responses([point for point, _, _ in spread], np.array([cc * cap for _, _, cap in spread]),
                               np.array([rz * res for _, res, _ in spread]))
        if pm.min() < CROSSING_PM_TARGET_DEG:
            return None
        limit = CM_POLE_RATIO.get(self.kit.name)
        if limit is not None and min(self.cm_pole_ratio(point, cc) for point in listed) < limit:
            return None
        return cc, rz

    @staticmethod
    def cm_pole_ratio(point, cc):
        """The CMFB node's pole over the common-mode loop's crossover.

        For the common mode, the CMFB pair drives the loads through their diode, and the first
        stage's output integrates on Cc as it does for the difference, so the loop crosses over
        near gm_cm (gm3 / gm_diode) / Cc. The diode's pole on the loads' gates comes next.
        """
        return point["cm_pole"] / (point["cm_gain_bandwidth"] / cc)

    def highest_level(self, points, levels):
        """Index of the highest goal a candidate meets, or None.

        A lower goal takes a larger Cc and so more phase margin, so the goals a candidate
        meets are the lower end of the list, and bisection finds where they begin.
        """
        if self.meets_goal(points, levels[-1]) is None:
            return None
        if self.meets_goal(points, levels[0]) is not None:
            return 0
        failing, passing = 0, len(levels) - 1
        while passing - failing > 1:
            middle = (failing + passing) // 2
            if self.meets_goal(points, levels[middle]) is None:
                failing = middle
            else:
                passing = middle
        return passing

    def compensated(self, static, gain_goal):
        """The least-area candidate at the highest unity-gain goal that any of them reaches, or None."""
        levels = self.levels()
        floor = ROW_UGF_HZ * UGF_MARGIN
        reached = []
        for choice, devices, points in static:
            index = self.highest_level(points, levels)
            if index is not None:
                reached.append((index, choice, devices, points))

        for index in sorted({index for index, *_ in reached}):
            goal = levels[index]
            passing = []
            for highest, choice, devices, points in reached:
                if highest <= index:
                    cc, rz = self.compensate(points, goal)
                    csense = self.sense_cap(devices)
                    try:
                        area = self.area(devices, cc, rz, csense)
                    except SizerError as error:
                        # a Miller or sense plate outside the kit's sides, or a sense plate that
                        # doesn't fit beside this Miller plate, refuses the candidate, not the search
                        if error.key != f"{self.role.key}.capacitor":
                            raise
                        continue
                    passing.append(Candidate(devices, cc, rz, {"choice": choice}, area,
                                             area + self.induced_um2(points), csense))

            # the search's figures are approximate, so the winner is the smallest candidate
            # whose exact figures still meet every target
            for candidate in in_area_order(passing):
                rows = self.predict(candidate)
                if (min(row["gain_db"] for row in rows.values()) >= gain_goal[0]
                        and rows[self.typical.name]["gain_db"] >= gain_goal[1]
                        and min(row["ugf_mhz"] for row in rows.values()) * 1e6 >= goal * 0.999
                        and min(row["pm_deg"] for row in rows.values()) >= PM_TARGET_DEG
                        and min(row["source_ua"] for row in rows.values()) * 1e-6 >= SINK_MARGIN * self.role.source_a):
                    spread = self.crossings(candidate)
                    if spread["pm_deg"] < CROSSING_PM_TARGET_DEG or spread["ugf_mhz"] * 1e6 < floor:
                        continue
                    candidate.figures["goal_hz"] = goal
                    candidate.figures["gain_goal_db"] = gain_goal
                    candidate.figures["corners"] = rows
                    candidate.figures["crossings"] = spread
                    return candidate
        return None

    def reachable(self):
        """Refuse a GBW above the output driver's transit frequency, which bounds the second pole."""
        table = self.tables["pmos", "tt"]
        shortest = float(min(table.axes["L"]))
        vds = self.typical.vdd / 2
        fastest = max(float(table.look_up("GM_CGG", GM_ID=value, L=shortest, VDS=vds, VSB=0.0))
                      for value in self.kit.choices["driver_gm_id"]) / (2 * math.pi)
        if self.role.gbw_hz >= fastest:
            raise SizerError(f"{self.role.key}.gbw_hz_min",
                             f"{self.role.gbw_hz / 1e6:.4g} MHz is above the driver's transit frequency "
                             f"{fastest / 1e6:.4g} MHz at every gm/ID of the search")

    def predict(self, candidate):
        """Figures of the winner at every corner at its solved bias."""
        rows = {}
        candidate.figures["exact"] = {}
        for corner in self.corners:
            point = self.evaluate(candidate.devices, corner, exact=True)
            candidate.figures["exact"][corner.name] = point["devices"]
            ugf, pm = self.response(point, candidate.cc_f, candidate.rzero_ohm)
            density = self.noise(candidate.devices, point, corner)
            rows[corner.name] = {"gain_db": point["gain_db"], "ugf_mhz": ugf / 1e6, "pm_deg": pm,
                                 "source_ua": self.source_current(candidate.devices, corner) * 1e6,
                                 "vx_v": point["vx"], "tail_v": point["vtail"], "d1_v": point["d1"],
                                 "window_v": point["window_v"] + WINDOW_MARGIN_V,
                                 "noise_white_nv2_hz": density.white_v2_hz * 1e18,
                                 "noise_flicker_nv2": density.flicker_v2 * 1e18,
                                 "noise_at_input_uv": self.referred_noise_v(candidate.devices, point, corner) * 1e6,
                                 "gm1_us": point["gm1"] * 1e6, "gm5_us": point["gm5"] * 1e6,
                                 "first_stage_gain": point["a1"], "own_us": point["own"] * 1e6,
                                 "input_ff": point["cin"] * 1e15, "load_ff": point["devices"]["cload_f"] * 1e15,
                                 "sink_ua": point["sink_current"] * 1e6, "current_ua": point["supply_current"] * 1e6}
        return rows

    def source_current(self, devices, corner):
        """Largest current a driver can source, with its gate pulled to vss and its drain at vdd/2, less its sink."""
        driver = devices["driver"]
        table = self.tables["pmos", corner.process]
        limit = float(max(table.axes["VGS"]))
        per_width = float(table.look_up("ID", L=driver.length, VGS=min(corner.vdd, limit),
                                        VDS=min(corner.vdd / 2, limit), VSB=0.0))
        return abs(per_width) * driver.total_width - devices["sink"].current

    def crossings(self, candidate):
        """Least phase margin and UGF over each table's process at every supply and passive corner."""
        supplies = sorted({corner.vdd for corner in self.corners})
        worst = {"pm_deg": math.inf, "pm_at": "", "ugf_mhz": math.inf, "ugf_at": ""}
        for corner in self.corners:
            for vdd in supplies:
                crossing = Corner(f"{corner.process}_{vdd:g}", corner.process, vdd, corner.temp)
                point = self.evaluate(candidate.devices, crossing, exact=True)
                for (res, cap), passives in zip(self.kit.spread, ("typical", "low", "high")):
                    ugf, pm = self.response(point, candidate.cc_f * cap, candidate.rzero_ohm * res)
                    where = f"{crossing.name}_{passives}"
                    if pm < worst["pm_deg"]:
                        worst.update(pm_deg=pm, pm_at=where)
                    if ugf / 1e6 < worst["ugf_mhz"]:
                        worst.update(ugf_mhz=ugf / 1e6, ugf_at=where)
        return worst

    def size(self):
        self.reachable()
        best = self.search()
        best.figures["current_ua"] = self.current(best.devices) * 1e6
        best.figures["sink_ua"] = best.devices["sink"].current * 1e6
        best.figures["vocm_v"] = self.typical.vdd / 2
        best.figures["hottest"] = self.hottest.name
        return best


def in_area_order(candidates):
    """Candidates from the least cost up (their area where no rank is given), equals in their given order."""
    return sorted(candidates, key=lambda candidate: candidate.cost_um2)


DEVICE_ORDER = ("bias", "pair", "tail", "load", "driver", "sink", "cm_pair", "cm_tail", "cm_load")
STARTUP = {"w": 0.42, "l": 4.0, "m": 1}


def sizes_of(devices, cc, rz, role, kit, csense):
    """The sizing groups of a candidate, as render.load gives them from its sizing file."""
    kit_data = KITS[kit]
    names = {"nmos": "nfet", "pmos": "pfet"}
    sizes = {}
    for name in DEVICE_ORDER:
        device = devices[name]
        sizes[name] = {"device": names[device.polarity], "w": device.width, "l": device.length, "m": device.fingers}
    if role.startup:
        sizes["startup"] = {"device": "nfet", "w": max(kit_data.min_w, STARTUP["w"]), "l": STARTUP["l"],
                            "m": STARTUP["m"]}
    sizes["zero"] = {"device": kit_data.resistor, "w": kit_data.resistor_width, "l": resistor_for(rz, kit_data),
                     "segments": 1}
    sizes["sense"] = {"device": kit_data.resistor, **SENSE[kit]}
    side = capacitor_side(cc, kit_data)
    sizes["miller"] = {"device": kit_data.capacitor, "w": side, "l": side}
    sizes["sense_cap"] = {"device": kit_data.capacitor, **sense_plate(csense, side, kit)}
    return sizes


def sense_plate(farads, miller_side, kit):
    """The sense capacitor's plate: square where it fits beside the Miller capacitors, else as long as fits."""
    square = kit_devices.square_side(kit, farads)
    grid = kit_devices.rules(kit)[1].grid_um
    # the layout puts it beside the Miller capacitors, between their bottom-plate runs
    band = math.floor((miller_side / 2 - area_model.SENSE_CAP_CLEAR_UM) / grid + 1e-9) * grid
    if square <= band:
        return {"w": square, "l": square}
    band = round(band, 9)
    return {"w": kit_devices.plate_width(kit, farads, band), "l": band}


def sizing_text(candidate, role, kit, source):
    sizes = sizes_of(candidate.devices, candidate.cc_f, candidate.rzero_ohm, role, kit, candidate.csense_f)
    lines = [f"# generated by loopsizer.sizer from {source} and the gm/ID tables; rerun it, do not edit",
             f'kit = "{kit}"', f'cell = "{role.cell}"', "",
             "# Widths and lengths in um. A transistor is m parallel fingers of width w."]
    for name in (*DEVICE_ORDER, *(("startup",) if role.startup else ())):
        entry = sizes[name]
        lines += [f"[{name}]", f'device = "{entry["device"]}"', f"w = {entry['w']:g}", f"l = {entry['l']:g}",
                  f"m = {entry['m']}", ""]
    lines += ["# Resistors: strips of width w and length l, segments in series"]
    for name in ("zero", "sense"):
        entry = sizes[name]
        lines += [f"[{name}]", f'device = "{entry["device"]}"', f"w = {entry['w']:g}", f"l = {entry['l']:g}",
                  f"segments = {entry['segments']}", ""]
    lines += ["# Capacitors: one plate of w by l"]
    for name in ("miller", "sense_cap"):
        entry = sizes[name]
        lines += [f"[{name}]", f'device = "{entry["device"]}"', f"w = {entry['w']:g}", f"l = {entry['l']:g}", ""]
    lines.pop()
    return "\n".join(lines) + "\n"


def kit_lines(kit):
    """The kit's passive figures in the form of loopsizer.opamp's hand calculation, at the zero resistor's width.

    The model's end resistance is written as the head term, and the MIM perimeter as a
    side increment dw with f (w + dw)^2 = f w^2 + 2 f dw w + f dw^2.
    """
    resistor, capacitor = kit_devices.rules(kit)
    width = KITS[kit].resistor_width
    return ["[kit]", f"mim_f_per_um2 = {capacitor.f_per_um2:.6g}",
            f"mim_dw_um = {2 * capacitor.f_per_um / capacitor.f_per_um2:.6g}",
            f"res_high_po_ohm_sq = {resistor.sheet_ohm[width]:.6g}", "res_high_po_dl_um = 0",
            f"res_high_po_head_ohm_um = {resistor.end_ohm[width] * width:.6g}"]


def design_text(candidate, role, kit, source):
    """The design point at tt for loopsizer.opamp.hand, with the predicted figures at every corner."""
    tt = candidate.figures["exact"]["tt"]
    lines = [f"# generated by loopsizer.sizer from {source} and the gm/ID tables; rerun it, do not edit",
             f"ibias_a = {IBIAS:g}", "",
             "[gm_id]", f"pair = {tt['pair']['gm_id']:.4g}", f"driver = {tt['driver']['gm_id']:.4g}",
             f"cm_pair = {tt['cm_pair']['gm_id']:.4g}", "",
             "[gds_id]", f"pair = {tt['pair']['gds_id']:.4g}", f"load = {tt['load']['gds_id']:.4g}",
             f"driver = {tt['driver']['gds_id']:.4g}", f"sink = {tt['sink']['gds_id']:.4g}", "",
             "[load]", f"rnext_ohm = {role.rload_ohm:g}", f"vnext_v = {role.vload_v:.4g}",
             f"vocm_v = {candidate.figures['vocm_v']:.4g}", f"cint_f = {tt['cload_f']:.4g}",
             f"cwire_f = {role.cwire_f:.4g}", f"c1_f = {tt['c1_f']:.4g}", f"cout_f = {tt['cout_f']:.4g}", "",
             "# the CMFB pair's gate, on the sense node", "[cmfb]",
             f"pair_cgg_f = {tt['cm_pair']['cgg_w'] * candidate.devices['cm_pair'].total_width:.4g}", "",
             *kit_lines(kit), "",
             "[search]"]
    for key, value in candidate.figures["choice"].items():
        lines.append(f"{key} = {value:g}")
    lines += [f"goal_mhz = {candidate.figures['goal_hz'] / 1e6:.4g}",
              f"required_gbw_mhz = {role.gbw_hz / 1e6:.4g}", f"required_gain_db = {role.needed_gain_db:.4g}",
              f"row_gain_db = {role.gain_db:.4g}", f"gain_goal_db = {candidate.figures['gain_goal_db'][0]:.4g}",
              f"gain_goal_tt_db = {candidate.figures['gain_goal_db'][1]:.4g}",
              f"sink_ua = {candidate.figures['sink_ua']:.4g}", f"required_sink_ua = {role.sink_a * 1e6:.4g}",
              f"current_ua = {candidate.figures['current_ua']:.4g}", f"budget_ua = {role.budget_a * 1e6:.4g}",
              f"cc_pf = {candidate.cc_f * 1e12:.4g}", f"rzero_kohm = {candidate.rzero_ohm / 1e3:.4g}",
              f"csense_ff = {candidate.csense_f * 1e15:.4g}",
              f"area_um2 = {candidate.area_um2:.1f}", "",
              "[currents]"]
    for name in ("bias", "tail", "sink", "cm_tail"):
        lines.append(f"{name}_ua = {candidate.devices[name].current * 1e6:.4g}")
    for corner, row in candidate.figures["corners"].items():
        lines += ["", f"[predicted.{corner}]"] + [f"{key} = {value:.4g}" for key, value in row.items()]
    spread = candidate.figures["crossings"]
    lines += ["", "# worst over each table's process at every supply and passive corner",
              "[predicted.crossings]", f"pm_deg = {spread['pm_deg']:.4g}", f'pm_at = "{spread["pm_at"]}"',
              f"ugf_mhz = {spread['ugf_mhz']:.4g}", f'ugf_at = "{spread["ugf_at"]}"']
    return "\n".join(lines) + "\n"


def figures_of(candidate):
    """What the passives step reads of a sized op-amp, from its predicted rows."""
    rows = candidate.figures["corners"]
    hottest = candidate.figures["hottest"]
    return {"noise": (rows[hottest]["noise_white_nv2_hz"] * 1e-18, rows[hottest]["noise_flicker_nv2"] * 1e-18),
            "input_f": max(row["input_ff"] for row in rows.values()) * 1e-15,
            "sink_a": {name: row["sink_ua"] * 1e-6 for name, row in rows.items()},
            "gain": {name: (row["first_stage_gain"], row["gm5_us"] * 1e-6, row["own_us"] * 1e-6)
                     for name, row in rows.items()},
            "area_um2": candidate.area_um2,
            "current_a": {name: row["current_ua"] * 1e-6 for name, row in rows.items()}}


def _size_role(kit, corners, tables_folder, role, band_hz):
    tables = table_set(kit, tables_folder)
    best = Sizer(kit, corners, tables, role, tables_folder, band_hz).size()
    return best


def size_roles(kit, corners, roles, tables_folder="build/gmid", band_hz=None, workers=3):
    """Size every role, each in its own process; returns {role key: candidate} in the roles' order."""
    if workers <= 1 or len(roles) == 1:
        return {role.key: _size_role(kit, corners, tables_folder, role, band_hz) for role in roles}
    with ProcessPoolExecutor(max_workers=min(workers, len(roles))) as pool:
        futures = {role.key: pool.submit(_size_role, kit, corners, tables_folder, role, band_hz) for role in roles}
        return {key: future.result() for key, future in futures.items()}


def spec_roles(spec, needs, surroundings, corners):
    """The roles a specification names: every integrator op-amp it lists and the summer if it lists one."""
    keys = [key for key, (_, cell) in ROLES.items() if cell in spec]
    return read_roles(needs, surroundings, corners, spec["vdd"], keys)


def texts_of(best, roles, kit, source):
    """{cell: (sizing file, design file)} of the sized roles."""
    return {role.cell: (sizing_text(best[role.key], role, kit, source), design_text(best[role.key], role, kit, source))
            for role in roles}


def size_spec(spec_path, needs, surroundings, tables_folder="build/gmid", source=None, workers=3):
    """Size every op-amp role of a specification; returns ({cell: (sizing, design)}, {key: candidate})."""
    spec = render.read_toml(spec_path, SizerError)
    kit, vdd = spec.get("kit"), spec.get("vdd")
    if kit not in KITS:
        raise SizerError("kit", f"no passives known for kit {kit!r}")
    render.number("vdd", vdd, float, SizerError)
    fs_hz = render.number("fs_hz", spec.get("fs_hz"), float, SizerError)
    stem = Path(spec_path).stem
    source = source or f"build/{stem}/requirements.json"
    limits = Path("signoff") / f"{stem}.limits.toml"
    try:
        corners = list(corner_table.read(limits))
    except corner_table.CornerError as error:
        raise SizerError(error.key, error.problem) from None

    roles = spec_roles(spec, needs, surroundings, corners)
    best = size_roles(kit, corners, roles, tables_folder, noise_model.record_band(fs_hz), workers)
    return texts_of(best, roles, kit, source), best


def write(texts, folder):
    """Write every sizing and design file, after all were made."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cell, (sizing, design) in texts.items():
        (folder / f"{cell}.toml").write_text(sizing)
        (folder / f"{cell}_design.toml").write_text(design)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-sizer", description=__doc__.splitlines()[0])
    parser.add_argument("spec")
    parser.add_argument("--out", required=True, help="folder of the sizing files")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--requirements", help="default: build/<spec>/requirements.json")
    parser.add_argument("--passives", help="default: build/<spec>/sizing/passives.toml")
    arguments = parser.parse_args(argv)
    stem = Path(arguments.spec).stem
    path = Path(arguments.requirements or Path("build") / stem / "requirements.json")
    passives_path = Path(arguments.passives or Path("build") / stem / "sizing" / "passives.toml")
    try:
        needs = read_requirements(path)
        surroundings = read_surroundings(passives_path)
        texts, _ = size_spec(arguments.spec, needs, surroundings, arguments.tables, path.as_posix())
        write(texts, arguments.out)
    except SizerError as error:
        print(f"loopsizer-sizer: {error}", file=sys.stderr)
        return 1
    print(f"loopsizer-sizer: sizing files in {arguments.out}")
    return 0


def read_surroundings(path):
    """The [opamp.*] tables of a passives file, which the roles read; a missing or garbled file stops."""
    data = render.read_toml(path, SizerError)
    tables = data.get("opamp")
    if not isinstance(tables, dict):
        raise SizerError(f"{path}: opamp", "missing")
    return tables


if __name__ == "__main__":
    sys.exit(main())
