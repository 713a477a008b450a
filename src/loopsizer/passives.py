"""Resistors and capacitors of the modulator for the least area, iterated with the op-amp sizer.

Three resistances are free: R1 (the first integrator's input and main DAC resistors), R2 (the
second integrator's input) and Rs (the summer's input resistance, the parallel of its four
paths); with a resonator, its T-network's shunt is a fourth. The pull-ups, the summer's paths
and feedback, the T-networks and both integrating capacitors follow from them and the loop's
coefficients, and every value is drawn as the kit's device. scipy minimises the drawn area
over the logs of the free values under the noise, linearity, feedback-factor, delay and load
constraints, and iterate() alternates that choice with the op-amp sizer until no resistor
moves by more than 2 %.
"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from loopsizer import behavioural, devices, linearity, noise, render, requirements, sizer
from loopsizer import corners as corner_table
from loopsizer.errors import KeyedError

# constraints
NOISE_DB = noise.REQUIRED_DB
FEEDBACK_MIN = sizer.FEEDBACK_MIN
SINK_MARGIN = 1.2
GAIN_MIN_DB = 50.0
MOVE_LIMIT = 0.02
ROUNDS = 10
ACTIVE_MARGIN = 1e-3

# The pull-ups hold every virtual ground at this fraction of vdd, which the op-amps' NMOS
# input window needs at ss_cold, and the summer's noise gain is held near 2.
VX_FRACTION = 0.6
SUMMER_NOISE_GAIN = 2.0

# Shape choices of ours, not rules of the kit. Segments of at most 50 um keep a bank's
# aspect near that of the op-amps' resistor banks.
MAX_SEGMENT_UM = 50.0
UNITS_EACH = (1, 2, 3, 4, 6, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64)
RISING_COUNTS = 4

# A DAC edge reaches its virtual ground through the distributed RC of its strips, and so do
# the integrators' outputs the summer. Our allotment of 0.5 ns for each keeps the main and kb
# DAC edges well inside the loop-timing test's T/2 +- 2 ns and the summer's fast inputs near
# a sixth of its nominal time constant, T/10, inside its +-30 % spread.
EDGE_DELAY_S = 0.5e-9
SUMMER_DELAY_S = 0.5e-9

# Each op-amp's resistive load may take at most 20 uA a side with the output at the low end
# of its swing and the far end at Vx, so that the class-A output stages keep near their
# planned current. Our choice, which the supply-current table then shows. The integrators
# swing down to the limits' 0.2 V, the summer as far as sizer.SUMMER_SWING_V.
LOAD_CURRENT_A = 20e-6
SWING_LOW_V = 0.2
SUMMER_SWING_V = sizer.SUMMER_SWING_V

# Estimates until the modulator is laid out: wiring on each virtual ground and each op-amp
# output, and the comparator's input on the summer output. A distributed strip with one end
# at AC ground puts about a third of its capacitance on the other end, and we count half.
GROUND_WIRING_F = 15e-15
OUTPUT_WIRING_F = 30e-15
COMPARATOR_INPUT_F = 15e-15
STRIP_SHARE = 0.5

# First round: the op-amps' share of the noise power and a guess at their input capacitance;
# later rounds use the sized op-amps' own figures. SPLIT divides the share among them, and
# the sizer keeps each op-amp to its part.
FIRST_SHARE = 0.7
FIRST_INPUT_F = 40e-15

# bounds of the free resistances, and the search
BOUNDS = {"r1": (5e3, 2e6), "r2": (5e3, 2e6), "rs": (5e3, 2e6), "rsh": (5e3, 200e3)}
GRID_POINTS = 3
STARTS = 3
COBYLA_STEP = 0.5
COBYLA_TOLERANCE = 1e-4
COBYLA_STEPS = 600

# The sizer gives the first op-amp's sink 1.2 times the peak current at the chosen R1, so the
# DAC-sink margin holds by its construction; judged against an earlier op-amp's sink it would
# only keep R1 from falling, so the optimiser reports it and the last round must meet it.
SIZED_BY_SIZER = ("dac_sink",)

# the blocks that are not sized yet, as area estimates in um2 (doc/passives.rst), and the
# share of the bounding box that placement and wiring between the blocks add
OTHER_BLOCKS_UM2 = {"comparator": 450.0, "latch": 150.0, "clock phases": 250.0, "DAC switches": 200.0,
                    "bias": 1200.0}
PLACEMENT_FACTOR = 1.25
OTHER_BLOCKS_UA = {"comparator and digital": 40.0, "bias": 40.0}

RESISTORS = ("r1", "rdac", "rpu1", "rt", "rsh", "r2", "rpu2", "ra0", "ra0_arm", "ra0_shunt", "ra1", "ra2", "rkb",
             "rkb_arm", "rkb_shunt", "rspu", "rsf")
# the summer paths that become T-networks when they are large, and what counts as large
SUMMER_TEES = ("ra0", "rkb")
TEE_RATIO = 3.0
OPTIONAL = ("rt", "rsh", "ra0_arm", "ra0_shunt", "rkb_arm", "rkb_shunt")
CAPACITORS = ("c1", "c2")


class PassivesError(KeyedError):
    """Input or a result that can't give passives; the message names the key."""


@dataclass(frozen=True)
class Loop:
    """The coefficients and the supply that the passives realise."""
    k1: float
    k2: float
    a0: float
    a1: float
    a2: float
    kb: float
    g: float
    fs_hz: float
    vdd: float

    @property
    def period(self):
        return 1 / self.fs_hz

    def coefficients(self):
        return {name: getattr(self, name) for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g")}


def loop_of(coefficients, fs_hz, vdd):
    """Loop from a coefficients mapping as coefficients.json holds it."""
    values = {}
    for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g"):
        value = coefficients.get(name) if isinstance(coefficients, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PassivesError(f"coefficients.{name}", f"{value!r} is not a finite number")
        values[name] = float(value)
    for name in ("k1", "k2", "a1", "a2"):
        if values[name] <= 0:
            raise PassivesError(f"coefficients.{name}", f"{values[name]:g} is not positive")
    for name in ("a0", "kb", "g"):
        if values[name] < 0:
            raise PassivesError(f"coefficients.{name}", f"{values[name]:g} is negative")
    for key, value in (("fs_hz", fs_hz), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise PassivesError(key, f"{value!r} is not a positive number")
    return Loop(**values, fs_hz=float(fs_hz), vdd=float(vdd))


@dataclass(frozen=True)
class OpampFigures:
    """What the passives need of one sized op-amp."""
    noise: noise.OpampNoise         # differential input-referred density at the hottest corner
    input_f: float                  # gate capacitance of one input device, largest over the corners
    sink_a: dict = None             # {corner: class-A sink current}
    gain: dict = None               # {corner: (first-stage gain, gm5, own output conductance)}
    area_um2: float = 0.0
    current_a: dict = None          # {corner: supply current}
    share: float = 0.0              # before sizing: the op-amps' share of the noise power


@dataclass(frozen=True)
class Values:
    """Every resistor and capacitor of one half, ohms and farads; rt and rsh are None without a resonator."""
    r1: float
    rdac: float
    rpu1: float
    rt: float
    rsh: float
    r2: float
    rpu2: float
    ra0: float
    ra1: float
    ra2: float
    rkb: float
    rspu: float
    rsf: float
    c1: float
    c2: float
    ra0_arm: float = None
    ra0_shunt: float = None
    rkb_arm: float = None
    rkb_shunt: float = None

    def network(self):
        return noise.Network(r1=self.r1, rpu1=self.rpu1, rt=self.rt, rsh=self.rsh, c1=self.c1, r2=self.r2,
                             rpu2=self.rpu2, c2=self.c2, ra0=self.ra0, ra1=self.ra1, ra2=self.ra2, rkb=self.rkb,
                             rspu=self.rspu, rsf=self.rsf)

    def resonator(self):
        """The T-network's differential resistance, 2 rt + 2 rt^2 / rsh."""
        return 2 * self.rt + 2 * self.rt ** 2 / self.rsh


@dataclass
class Choice:
    """One set of passives with its drawn shapes and every figure it is judged by."""
    kit: str
    values: Values
    shapes: dict
    r1_width: float
    area_um2: dict
    budget: noise.Budget
    feedback: tuple
    ground_f: tuple
    output_f: tuple
    margins: dict
    hd3_dbc: float
    extras: dict = field(default_factory=dict)

    @property
    def passive_um2(self):
        return sum(self.area_um2[name] for name in (*RESISTORS, *CAPACITORS) if name in self.area_um2)



# values from the free resistances

def pullup(conductance_to_mid, fraction=VX_FRACTION):
    """Pull-up to vdd that holds a node at `fraction` of vdd against conductances to vdd/2."""
    return (1 - fraction) / ((fraction - 0.5) * conductance_to_mid)


def tee_arm(total, shunt):
    """Arm of the T-network that gives `total` with this shunt: 2 arm + 2 arm^2 / shunt = total."""
    return (-2 * shunt + math.sqrt(4 * shunt ** 2 + 8 * shunt * total)) / 4


def values_for(loop, r1, r2, rs, rsh=None):
    """Every value of one half from R1, R2, Rs and the T-network's shunt."""
    c1 = loop.period / (loop.k1 * r1)
    c2 = loop.period / (loop.k2 * r2)

    rt = None
    resonator_cm = 0.0
    if loop.g > 0:
        if rsh is None:
            raise PassivesError("rsh", f"missing for the resonator g = {loop.g:g}")
        rt = tee_arm(loop.k1 * r1 / loop.g, rsh)
        resonator_cm = 1 / (2 * rt)
    else:
        rsh = None
    rpu1 = pullup(2 / r1 + resonator_cm)
    rpu2 = pullup(1 / r2)

    # The summer's paths scale as 1/a from Rs, the parallel of all four. A path over TEE_RATIO
    # times the second integrator's is a T-network of arms like that one's and a shunt joining
    # the halves, which keeps its strips short (their delay) and passes the common mode through
    # the arms alone.
    total = loop.a0 + loop.a1 + loop.a2 + loop.kb
    paths = {name: (rs * total / coefficient if coefficient > 0 else None)
             for name, coefficient in (("ra0", loop.a0), ("ra1", loop.a1), ("ra2", loop.a2), ("rkb", loop.kb))}
    common = 0.0
    for name in ("ra0", "ra1", "ra2", "rkb"):
        value = paths[name]
        if value is None:
            continue
        if name in SUMMER_TEES and value > TEE_RATIO * paths["ra2"]:
            arm = paths["ra2"]
            paths[f"{name}_arm"] = arm
            paths[f"{name}_shunt"] = 2 * arm ** 2 / (value - 2 * arm)
            common += 1 / (2 * arm)
        else:
            common += 1 / value

    # The pull-up holds Vx against the common-mode conductances, q = (f - 1/2)/(1 - f) of
    # them, and the feedback resistor then sets the noise gain NG = 1 + rsf (1/rs + 1/rspu).
    share = (VX_FRACTION - 0.5) / (1 - VX_FRACTION)
    rsf = (SUMMER_NOISE_GAIN - 1 - share) / (1 / rs + share * common)
    rspu = pullup(common + 1 / rsf)
    return Values(r1=r1, rdac=r1, rpu1=rpu1, rt=rt, rsh=rsh, r2=r2, rpu2=rpu2, rspu=rspu, rsf=rsf,
                  c1=c1, c2=c2, **paths)


def drawn(values):
    """The resistors that are drawn, with how many of each the modulator holds."""
    counts = {}
    for name in RESISTORS:
        if getattr(values, name) is None:
            continue
        if name in SUMMER_TEES and getattr(values, f"{name}_arm") is not None:
            continue
        counts[name] = 1 if name.endswith("shunt") or name == "rsh" else (4 if name.endswith("_arm") else 2)
    return counts


def distributed_delay(shape, poly, ohms):
    """Delay of the current out of a strip's far end for a step at its near end: R C / 6."""
    return ohms * poly.strip(shape) / 6


# drawing

def _narrow(kit):
    resistor, _ = devices.rules(kit)
    return resistor.min_width if resistor.any_width else resistor.widths[0]


def _segments_for(kit, ohms, width):
    """Fewest segments of at most MAX_SEGMENT_UM each."""
    resistor, _ = devices.rules(kit)
    one = devices.draw_resistor(kit, ohms, width, 1)
    return max(1, math.ceil(one.l / MAX_SEGMENT_UM - 1e-9))


def draw_resistor(kit, ohms, width, segments=None):
    return devices.draw_resistor(kit, ohms, width, segments or _segments_for(kit, ohms, width))


def r1_shape(kit, loop, r1, width):
    """R1's segments: the count nearest MAX_SEGMENT_UM a segment that meets HD3 at both temperatures.

    HD3 first falls with the count and then rises as the heads take over, so each way from
    the count of segments at most MAX_SEGMENT_UM long the search stops once the figure has
    risen for a few counts in a row; more segments are tried before fewer. Returns (segments,
    worst HD3 in dBc with the estimate's margin), or the best count and its figure where none
    meets the limit.
    """
    first = _segments_for(kit, r1, width)
    try:
        most = max(first, linearity.most_segments(kit, width, r1))
    except linearity.LinearityError as error:
        raise PassivesError("r1", str(error)) from None
    best = None
    for counts in (range(first, most + 1), range(first - 1, 0, -1)):
        rising, last = 0, None
        for segments in counts:
            _, figure = linearity.worst(kit, width, segments, loop.vdd, ohms=r1)
            figure += linearity.ESTIMATE_MARGIN_DB
            if figure <= linearity.LIMIT_DBC:
                return segments, figure
            if best is None or figure < best[1]:
                best = (segments, figure)
            rising = rising + 1 if last is not None and figure > last else 0
            last = figure
            if rising >= RISING_COUNTS:
                break
    return best


@functools.lru_cache(maxsize=4096)
def capacitor_pair(kit, farads):
    """The two halves of a capacitor in one array of equal units, the count of least area."""
    best = None
    for units in UNITS_EACH:
        try:
            side = devices.square_side(kit, farads / units)
        except devices.DeviceError:
            continue
        array = devices.draw_capacitor(kit, farads, unit_side=side, count=2)
        if best is None or array.area_um2 < best.area_um2:
            best = array
    if best is None:
        raise PassivesError("capacitor", f"{farads:.4g} F fits no unit side of the kit")
    return best


# one choice judged

def _parallel(*ohms):
    return 1 / sum(1 / value for value in ohms if value is not None)


def judge(kit, loop, r1, r2, rs, rsh, width, opamps, corners):
    """Draw the passives of R1, R2, Rs and the shunt and judge them against every constraint.

    opamps holds an OpampFigures for each of the two integrators and the summer. The noise
    budget takes the hottest corner's temperature and supply, the first op-amp's sink must
    take the DAC step at every corner, and each op-amp's gain with its load is held at the
    typical corner, where the specification's row applies on both kits.
    """
    hottest = corner_table.hottest(corners)
    typical = corner_table.typical(corners).name
    sinks = {corner.name: corner.vdd for corner in corners}
    values = values_for(loop, r1, r2, rs, rsh)
    narrow = _narrow(kit)

    # R1 carries the input and takes the width its HD3 needs. The main DAC resistor has the
    # same value at the narrowest width, because its two levels need no linearity and its
    # strips' delay shifts the DAC edge.
    segments, hd3 = r1_shape(kit, loop, r1, width)
    counts = drawn(values)
    shapes = {"r1": draw_resistor(kit, r1, width, segments)}
    for name in counts:
        if name not in shapes:
            shapes[name] = draw_resistor(kit, getattr(values, name), narrow)
    shapes["c1"] = capacitor_pair(kit, values.c1)
    shapes["c2"] = capacitor_pair(kit, values.c2)

    # areas: every resistor as often as the modulator holds it, each capacitor pair as one array
    area = {name: counts.get(name, 1) * shape.area_um2 for name, shape in shapes.items()}

    # virtual grounds and outputs
    poly = devices.poly_capacitance(kit)

    def strips(*names):
        return STRIP_SHARE * sum(poly.strip(shapes[name]) for name in names if name in shapes)

    ground1 = GROUND_WIRING_F + strips("r1", "rdac", "rpu1", "rt")
    ground2 = GROUND_WIRING_F + strips("r2", "rpu2")
    ground3 = GROUND_WIRING_F + strips("ra0", "ra0_arm", "ra1", "ra2", "rkb", "rkb_arm", "rspu", "rsf")
    feedback = (values.c1 / (values.c1 + ground1 + opamps[0].input_f),
                values.c2 / (values.c2 + ground2 + opamps[1].input_f))
    output = (OUTPUT_WIRING_F + strips("r2", "ra1"), OUTPUT_WIRING_F + strips("ra2", "rt"),
              COMPARATOR_INPUT_F + strips("rsf"))

    # Until the op-amps are sized, the resistors alone keep to what their share leaves.
    quiet = noise.OpampNoise(0.0, 0.0)
    budget = noise.budget(values.network(), tuple(item.noise or quiet for item in opamps), loop.coefficients(),
                          loop.fs_hz, hottest.temp, hottest.vdd)
    required = NOISE_DB
    if any(item.noise is None for item in opamps):
        required -= 10 * math.log10(1 - max(item.share for item in opamps))

    # delays of the strips that carry the DAC edges and the summer's fast inputs; a T-network
    # counts its two arms
    def delay(name):
        if name in SUMMER_TEES and f"{name}_arm" in shapes:
            return 2 * distributed_delay(shapes[f"{name}_arm"], poly, getattr(values, f"{name}_arm"))
        return distributed_delay(shapes[name], poly, getattr(values, name))

    delays = {name: delay(name) for name in ("rdac", "rkb", "ra1", "ra2") if getattr(values, name) is not None}
    margins = {"noise_db": budget.margin_db - required,
               "edge_delay": 1 - max(delays.get(name, 0.0) for name in ("rdac", "rkb")) / EDGE_DELAY_S,
               "summer_delay": 1 - max(delays.get(name, 0.0) for name in ("ra1", "ra2")) / SUMMER_DELAY_S,
               "feedback1": feedback[0] - FEEDBACK_MIN,
               "feedback2": feedback[1] - FEEDBACK_MIN,
               "hd3_db": linearity.LIMIT_DBC - hd3}
    loads = loads_of(values)
    vx_minus_mid = VX_FRACTION - 0.5
    if opamps[0].sink_a:
        worst = math.inf
        for corner, vdd in sinks.items():
            step = vdd / values.r1 + vx_minus_mid * vdd / loads["integrator1.load_ohm"]
            worst = min(worst, opamps[0].sink_a[corner] / SINK_MARGIN / step - 1)
        margins["dac_sink"] = worst
    highest = max(sinks.values())
    for index, key in enumerate(("integrator1", "integrator2", "summer")):
        low = highest / 2 - SUMMER_SWING_V if key == "summer" else SWING_LOW_V
        drive = VX_FRACTION * highest - low
        margins[f"{key}_load"] = loads[f"{key}.load_ohm"] * LOAD_CURRENT_A / drive - 1
        if opamps[index].gain:
            point = opamps[index].gain[typical]
            margins[f"{key}_gain_db"] = loaded_gain_db(point, loads[f"{key}.load_ohm"]) - GAIN_MIN_DB
    return Choice(kit, values, shapes, width, area, budget, feedback, (ground1, ground2, ground3), output, margins,
                  hd3, {"segments_r1": segments, "rs": rs, "delays": delays})


def loaded_gain_db(point, load_ohm):
    first, gm5, own = point
    return 20 * math.log10(first * gm5 / (own + 1 / load_ohm))


def _summer_path(values, name):
    """A summer path's resistance as its virtual ground sees it, for a T the near arm and the rest."""
    arm = getattr(values, f"{name}_arm")
    if arm is None:
        return getattr(values, name)
    return arm + _parallel(getattr(values, f"{name}_shunt") / 2, arm)


def loads_of(values):
    """The resistance each op-amp output drives a side, and each op-amp's input network."""
    tee = None
    if values.rt is not None:
        tee = values.rt + _parallel(values.rsh / 2, values.rt)
    return {
        "integrator1.load_ohm": _parallel(values.r2, values.ra1),
        "integrator2.load_ohm": _parallel(values.ra2, tee),
        "summer.load_ohm": values.rsf,
        "integrator1.input_ohm": _parallel(values.r1, values.rdac, values.rpu1),
        "integrator2.input_ohm": _parallel(values.r2, values.rpu2),
        "summer.input_ohm": _parallel(_summer_path(values, "ra0"), values.ra1, values.ra2,
                                      _summer_path(values, "rkb"), values.rspu, values.rsf),
    }


# the least area

def total_um2(choice, opamps):
    """The modulator's estimated bounding box: passives, op-amps and the other blocks, with placement."""
    blocks = choice.passive_um2 + sum(item.area_um2 for item in opamps) + sum(OTHER_BLOCKS_UM2.values())
    return PLACEMENT_FACTOR * blocks


class Problem:
    """The optimiser's view of one R1 width: area and constraint margins over the logs of the free values."""

    def __init__(self, kit, loop, width, opamps, corners):
        self.kit, self.loop, self.width, self.opamps = kit, loop, width, opamps
        self.corners = tuple(corners)
        self.names = ("r1", "r2", "rs", "rsh") if loop.g > 0 else ("r1", "r2", "rs")
        self.bounds = [tuple(math.log(value) for value in BOUNDS[name]) for name in self.names]
        self.cache = {}

    def choice(self, x):
        # COBYLA may step outside the bounds while it searches; the model is judged on them
        x = np.clip(x, [low for low, _ in self.bounds], [high for _, high in self.bounds])
        key = tuple(round(float(value), 12) for value in x)
        if key not in self.cache:
            given = dict(zip(self.names, (math.exp(value) for value in key)))
            self.cache[key] = judge(self.kit, self.loop, given["r1"], given["r2"], given["rs"], given.get("rsh"),
                                    self.width, self.opamps, self.corners)
        return self.cache[key]

    def area(self, x):
        return self.choice(x).passive_um2

    def margins(self, x):
        return self.choice(x).margins

    def feasible(self, x):
        return all(value >= -1e-9 for name, value in self.margins(x).items() if name not in SIZED_BY_SIZER)

    def constraints(self):
        names = sorted(name for name in self.margins([sum(bound) / 2 for bound in self.bounds])
                       if name not in SIZED_BY_SIZER)
        return [{"type": "ineq", "fun": (lambda x, name=name: self.margins(x)[name])} for name in names]


def grid(problem, points=GRID_POINTS):
    """The least-area feasible point of a log grid over the bounds, or None."""
    best = None
    for x in grid_points(problem, points):
        if problem.feasible(x) and (best is None or problem.area(x) < problem.area(best)):
            best = x
    return best


def grid_points(problem, points):
    axes = [np.linspace(low, high, points) for low, high in problem.bounds]
    return np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, len(axes))


def shortfall(margins):
    """How far a point misses its worst constraint, margins in dB taken per 10 dB; 0 where all hold."""
    return max(0.0, -min(value / (10.0 if name.endswith("_db") else 1.0) for name, value in margins.items()
                         if name not in SIZED_BY_SIZER))


def solve(problem, points=GRID_POINTS, seeds=()):
    """scipy's COBYLA from the best feasible points of a coarse grid, its least infeasible one and any seeds.

    The drawn area moves in steps of the layout grid and of whole capacitor units, so a
    gradient from finite differences is zero almost everywhere; COBYLA needs none. Returns
    the least-area feasible point found, or None.
    """
    every = grid_points(problem, points)
    feasible = sorted((x for x in every if problem.feasible(x)), key=problem.area)
    starts = feasible[:STARTS] + [min(every, key=lambda x: shortfall(problem.margins(x)))]
    starts += [np.asarray(seed, float) for seed in seeds]
    found = []
    for start in starts:
        result = optimize.minimize(problem.area, start, method="COBYLA", bounds=problem.bounds,
                                   constraints=problem.constraints(),
                                   options={"rhobeg": COBYLA_STEP, "tol": COBYLA_TOLERANCE, "maxiter": COBYLA_STEPS})
        end = np.clip(result.x, [low for low, _ in problem.bounds], [high for _, high in problem.bounds])
        found += [x for x in (end, start) if problem.feasible(x)]
    if not found:
        return None
    return min(found, key=problem.area)


def free_values(choice):
    """The logs of a choice's free values, in a Problem's order, to start another search from."""
    values = choice.values
    given = {"r1": values.r1, "r2": values.r2, "rs": choice.extras["rs"], "rsh": values.rsh}
    return [math.log(given[name]) for name in ("r1", "r2", "rs", "rsh") if given[name] is not None]


def choose(kit, loop, opamps, corners, points=GRID_POINTS, start=None):
    """The least-area passives over the kit's R1 widths, with the op-amps' figures given.

    Every width is solved from its own grid and from `start` (an earlier round's choice),
    then once more from the answers of all the widths, because a feasible stretch that a
    coarse grid misses at one width is often found at another.
    """
    found = tuple(corners)
    resistor, _ = devices.rules(kit)
    widths = resistor.widths if not resistor.any_width else tuple(
        resistor.min_width * step for step in devices.SG13G2_WIDTH_STEPS)
    problems = {width: Problem(kit, loop, width, opamps, found) for width in widths}
    seeds = [] if start is None else [free_values(start)]
    answers = {width: solve(problems[width], points, seeds) for width in widths}
    seeds += [answer for answer in answers.values() if answer is not None]
    best, tried = None, {}
    for width in widths:
        problem = problems[width]
        x = solve(problem, 1, seeds) if seeds else answers[width]
        if answers[width] is not None and (x is None or problem.area(answers[width]) < problem.area(x)):
            x = answers[width]
        tried[width] = None if x is None else problem.choice(x)
        if x is not None and (best is None or problem.area(x) < best.passive_um2):
            best = problem.choice(x)
    if best is None:
        raise PassivesError("passives", f"no R1 width of {list(widths)} meets every constraint inside the bounds "
                                        f"{BOUNDS}")
    best.extras["widths"] = tried
    return best


# the iteration with the op-amp sizer

def first_opamps(share=FIRST_SHARE):
    """Op-amp figures of the first round: no noise of their own, which leaves the resistors
    1 - share of the noise power, a guess at the input capacitance, and no sink or gain
    constraint until the sizer has run."""
    return tuple(OpampFigures(None, FIRST_INPUT_F, share=share) for _ in range(3))


def moved(previous, current):
    """Largest relative change of any resistor between two rounds."""
    changes = []
    for name in RESISTORS:
        old, new = getattr(previous, name), getattr(current, name)
        if old is None or new is None:
            continue
        changes.append(abs(new - old) / old)
    return max(changes)


def envelope(latest, earlier):
    """Each op-amp's more demanding figures of two sizings.

    The sizer's pick is discrete, and a small change of its loads can flip it between
    op-amps whose input capacitance or sink moves R1 back and forth. The rounds judge the
    passives with the most demanding figures of every sizing so far, which can only grow, so
    the passives hold with any of those op-amps and the rounds settle instead of cycling.
    """
    if earlier is None:
        return latest
    merged = []
    for new, old in zip(latest, earlier):
        if new.noise is None or old.noise is None:
            merged.append(new)
            continue
        density = noise.OpampNoise(max(new.noise.white_v2_hz, old.noise.white_v2_hz),
                                   max(new.noise.flicker_v2, old.noise.flicker_v2))
        sink = None if new.sink_a is None or old.sink_a is None else \
            {name: min(new.sink_a[name], old.sink_a[name]) for name in new.sink_a}
        gain = None if new.gain is None or old.gain is None else \
            {name: (min(new.gain[name][0], old.gain[name][0]), min(new.gain[name][1], old.gain[name][1]),
                    max(new.gain[name][2], old.gain[name][2])) for name in new.gain}
        merged.append(OpampFigures(density, max(new.input_f, old.input_f), sink, gain, new.area_um2, new.current_a))
    return tuple(merged)


def summary(item):
    """One line on a round: the free values, the area and how far the resistors moved."""
    values = item.choice.values
    change = "" if math.isinf(item.moved) else f", moved {item.moved * 100:.1f} %"
    active = sorted(name for name, margin in item.choice.margins.items() if margin < ACTIVE_MARGIN)
    return (f"round {item.number}: R1 {values.r1 / 1e3:.4g} kOhm, R2 {values.r2 / 1e3:.4g} kOhm, "
            f"Rs {item.choice.extras['rs'] / 1e3:.4g} kOhm, shunt {values.rsh / 1e3:.4g} kOhm, "
            f"passives {item.choice.passive_um2:.0f} um2, at {', '.join(active) or 'no limit'}{change}")


@dataclass
class Round:
    number: int
    choice: Choice
    moved: float
    sized: object = None


def iterate(kit, loop, corners, size, rounds=ROUNDS, points=GRID_POINTS, report=None, share=FIRST_SHARE):
    """Passives and op-amp sizes until no resistor moves by more than MOVE_LIMIT.

    size(choice) sizes the op-amps for a choice's loads and returns (figures of the three
    op-amps, what it sized). Nothing is written here; the caller writes the last round.
    """
    found = tuple(corners)
    judged = first_opamps(share)
    history, previous = [], None
    for number in range(1, rounds + 1):
        choice = choose(kit, loop, judged, found, points, previous)
        change = math.inf if previous is None else moved(previous.values, choice.values)
        opamps, sized = size(choice)
        judged = envelope(opamps, judged if judged[0].noise is not None else None)
        history.append(Round(number, choice, change, sized))
        if report:
            report(summary(history[-1]))
        if change <= MOVE_LIMIT:
            return history
        previous = choice
    changes = ", ".join(f"{item.moved * 100:.1f} %" for item in history[1:])
    raise PassivesError("passives", f"the passives and the op-amp sizes did not agree within {MOVE_LIMIT:.0%} "
                                    f"after {rounds} rounds (largest resistor moves {changes})")


# what the sizer and the benches read

SPLIT = {"integrator1": 0.9, "integrator2": 0.06, "summer": 0.04}
NODES = {"integrator1": "e1", "integrator2": "e2", "summer": "e3"}


def referral(choice, loop):
    """{op-amp: (white gain, flicker gain)}: an op-amp's density S = w + k / f reaches the input as w Gw + k Gf."""
    values = noise._check_network(choice.values.network(), noise._coefficients(loop.coefficients()), loop.period)
    width = loop.fs_hz / noise.POINTS
    frequency = width * np.arange(noise.BINS[0], noise.BINS[1] + 1)
    gains = noise._gains(values, frequency)
    return {key: (float(gains[node].sum()) * width, float((gains[node] / frequency).sum()) * width)
            for key, node in NODES.items()}


def surroundings(choice, loop, opamps, share=FIRST_SHARE):
    """Each op-amp's loads, input network, virtual ground and noise allowance, as the sizer reads them.

    The op-amps together may add `share` of the noise power at the input, split by SPLIT.
    """
    loads = loads_of(choice.values)
    referred = referral(choice, loop)
    allowed = choice.budget.signal_v * 10 ** (-NOISE_DB / 20)
    found = {}
    for index, key in enumerate(("integrator1", "integrator2", "summer")):
        entry = {"load_ohm": loads[f"{key}.load_ohm"], "input_ohm": loads[f"{key}.input_ohm"],
                 "ground_f": choice.ground_f[index], "wire_f": choice.output_f[index],
                 "input_f": opamps[index].input_f,
                 "noise_white_gain": referred[key][0], "noise_flicker_gain": referred[key][1],
                 "noise_allowed_v": allowed * math.sqrt(share * SPLIT[key])}
        if key != "summer":
            entry["feedback_f"] = choice.values.c1 if index == 0 else choice.values.c2
        found[key] = entry
    return found


# the passives file

OPAMP_KEYS = ("integrator1", "integrator2", "summer")


def _number(value):
    return f"{value:.6g}"


def file_text(choice, around, rounds, source):
    """sizing/<kit>/passives.toml of a choice, with the op-amps' surroundings the sizer was given and the rounds."""
    values = choice.values
    lines = [f"# generated by loopsizer.passives from {source}; rerun it, do not edit", f'kit = "{choice.kit}"', "",
             "# Values of one half in ohms and farads, as drawn. The main DAC resistor equals r1.", "[values]"]
    for name in (*RESISTORS, *CAPACITORS):
        value = getattr(values, name)
        if value is not None:
            lines.append(f"{name} = {_number(value)}")
    lines += ["", "# Resistors: strips of width w and length l, segments in series. Capacitors: both halves",
              "# in one array of square unit plates of side unit, units a half, inside a ring of dummies."]
    for name in (*RESISTORS, *CAPACITORS):
        if name not in choice.shapes:
            continue
        shape = choice.shapes[name]
        lines += ["", f"[shape.{name}]", f'device = "{shape.device}"']
        if name in CAPACITORS:
            lines += [f"unit = {shape.unit_side:g}", f"units = {shape.units_each}", f"dummies = {shape.dummies}",
                      f"rows = {shape.rows}", f"columns = {shape.columns}", f"area_um2 = {shape.area_um2:.1f}"]
        else:
            lines += [f"w = {shape.w:g}", f"l = {shape.l:g}", f"segments = {shape.segments}",
                      f"area_um2 = {shape.area_um2:.1f}"]
    found = around
    lines += ["", "# Each op-amp's surroundings: the resistance its output drives a side, its input network,",
              "# the integrating capacitor, the virtual ground's capacitance outside the op-amp and the sized",
              "# op-amp's own input device, its output's wiring, and the gains that carry its noise to the",
              "# modulator's input (white and flicker) against the noise it may add there."]
    for key in OPAMP_KEYS:
        lines += ["", f"[opamp.{key}]"] + [f"{name} = {_number(value)}" for name, value in found[key].items()]
    lines += ["", "# judged with the sized op-amps at the hottest corner", "[figures]",
              f"passive_um2 = {choice.passive_um2:.1f}", f"noise_uv = {choice.budget.total_v * 1e6:.4g}",
              f"noise_margin_db = {choice.budget.margin_db:.4g}", f"feedback1 = {choice.feedback[0]:.4g}",
              f"feedback2 = {choice.feedback[1]:.4g}", f"hd3_dbc = {choice.hd3_dbc:.4g}",
              f"r1_width = {choice.r1_width:g}", f"rounds = {len(rounds)}",
              "moves = [" + ", ".join(f"{item.moved:.4g}" for item in rounds[1:]) + "]"]
    return "\n".join(lines) + "\n"


def read(path):
    """(values, shapes, surroundings) of a passives file; a missing or garbled one names its key."""
    data = render.read_toml(path, PassivesError)
    kit = data.get("kit")
    if kit not in devices.KITS:
        raise PassivesError("kit", f"{kit!r} is not one of {list(devices.KITS)}")
    table = data.get("values")
    if not isinstance(table, dict):
        raise PassivesError("values", "missing")
    given = {}
    for name in (*RESISTORS, *CAPACITORS):
        if name not in table:
            if name in OPTIONAL:
                given[name] = None
                continue
            raise PassivesError(f"values.{name}", "missing")
        given[name] = render.number(f"values.{name}", table[name], float, PassivesError)
    unknown = set(table) - set(given)
    if unknown:
        raise PassivesError(f"values.{sorted(unknown)[0]}", "unknown key")
    shapes = data.get("shape", {})
    if not isinstance(shapes, dict):
        raise PassivesError("shape", "is not a table")
    around = data.get("opamp")
    if not isinstance(around, dict):
        raise PassivesError("opamp", "missing")
    found = {}
    for key in OPAMP_KEYS:
        entry = around.get(key)
        if not isinstance(entry, dict):
            raise PassivesError(f"opamp.{key}", "missing")
        found[key] = {name: render.number(f"opamp.{key}.{name}", value, float, PassivesError)
                      for name, value in entry.items()}
    return kit, Values(**given), shapes, found


def behavioural_passives(values):
    """The behavioural model's passives of one half."""
    return behavioural.Passives(r1=values.r1, r2=values.r2, pullup1=values.rpu1, pullup2=values.rpu2,
                                summer_load=values.ra2, summer_first=values.ra1, summer_ground=VX_FRACTION,
                                resonator_arm=values.rt, resonator_shunt=values.rsh)


def include_text(path):
    """The SPICE parameters of a passives file that every bench includes."""
    kit, values, _, found = read(path)
    lines = [f"* generated by loopsizer.passives from {Path(path).as_posix()}; edit that file, not this one",
             "* resistors and capacitors of one half, ohms and farads"]
    pairs = [(name, getattr(values, name)) for name in (*RESISTORS, *CAPACITORS) if getattr(values, name) is not None]
    lines += [".param " + " ".join(f"{name}={_number(value)}" for name, value in pairs[index:index + 6])
              for index in range(0, len(pairs), 6)]
    lines += ["* each virtual ground's capacitance outside its op-amp, and each op-amp output's wiring",
              f".param cvg1={_number(found['integrator1']['ground_f'])} cvg2={_number(found['integrator2']['ground_f'])} "
              f"cvgs={_number(found['summer']['ground_f'])}",
              f".param wire1={_number(found['integrator1']['wire_f'])} wire2={_number(found['integrator2']['wire_f'])} "
              f"wires={_number(found['summer']['wire_f'])}",
              f"* the virtual grounds' share of vdd", f".param vx_fraction={VX_FRACTION:g}"]
    return "\n".join(lines) + "\n"


# the design step: requirements, passives and op-amp sizes together

@dataclass
class Design:
    """Everything the last round gives, for the design command to write."""
    loop: Loop
    choice: Choice
    rounds: list
    needs: dict
    texts: dict
    opamps: tuple
    sized: dict
    surroundings: dict


def opamp_figures(candidate):
    """OpampFigures of a sized candidate."""
    figures = sizer.figures_of(candidate)
    return OpampFigures(noise.OpampNoise(*figures["noise"]), figures["input_f"], figures["sink_a"], figures["gain"],
                        figures["area_um2"], figures["current_a"])


def design(spec, corners, tables="build/gmid", rounds=ROUNDS, workers=3, source=None, points=GRID_POINTS,
           report=None, share=FIRST_SHARE):
    """Requirements, passives and op-amp sizes of a specification that cli.read_spec has read, iterated."""
    kit = spec["kit"]
    converted = spec["conversion"].loop
    loop = loop_of({name: getattr(converted, name) for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g")},
                   spec["fs_hz"], spec["vdd"])
    found = tuple(corners)
    source = source or f"build/{kit}/requirements.json"
    band = noise.record_band(loop.fs_hz)
    latest = {"opamps": first_opamps(share)}

    # The op-amps' noise targets are set in the first round, from the first round's network,
    # and kept, so that the sizer's picks move with their loads alone and the rounds settle.
    def size(choice):
        needs = requirements.compute(spec, corners=found, passives=behavioural_passives(choice.values))
        around = surroundings(choice, loop, latest["opamps"], share)
        if "noise" not in latest:
            latest["noise"] = {key: {name: value for name, value in entry.items() if name.startswith("noise_")}
                               for key, entry in around.items()}
        for key, entry in around.items():
            entry.update(latest["noise"][key])
        latest["surroundings"] = around
        try:
            roles = sizer.spec_roles(spec, needs, around, list(found))
            best = sizer.size_roles(kit, list(found), roles, tables, band, workers)
        except sizer.SizerError as error:
            raise PassivesError(error.key, error.problem) from None
        figures = {key: opamp_figures(candidate) for key, candidate in best.items()}

        # An op-amp the specification does not list is taken from the first integrator's, or for
        # the summer left out of the noise and the load constraints.
        first = figures["integrator1"]
        quiet = OpampFigures(noise.OpampNoise(0.0, 0.0), FIRST_INPUT_F)
        opamps = (first, figures.get("integrator2", first), figures.get("summer", quiet))
        latest["opamps"] = opamps
        return opamps, (needs, sizer.texts_of(best, roles, kit, source), best)

    history = iterate(kit, loop, found, size, rounds, points, report, share)
    needs, texts, best = history[-1].sized

    # the last choice judged again with the op-amps that were sized for it
    last = history[-1].choice
    final = judge(kit, loop, last.values.r1, last.values.r2, last.extras["rs"], last.values.rsh, last.r1_width,
                  latest["opamps"], found)
    missed = [name for name in SIZED_BY_SIZER if final.margins.get(name, 0.0) < 0]
    if missed:
        raise PassivesError(missed[0], f"the sized op-amp misses it by {-final.margins[missed[0]]:.3g}")
    return Design(loop, final, history, needs, texts, latest["opamps"], best, latest["surroundings"])


# the committed design's tables for doc/passives.rst

def design_opamps(kit, cells=("opamp", "opamp2", "summer")):
    """OpampFigures of the committed op-amps of a kit, read from their design files' predicted rows.

    A kit without a summer gets a quiet one, as the design step judges it.
    """
    found = []
    for cell in cells:
        path = Path("sizing") / kit / f"{cell}_design.toml"
        if not path.is_file():
            found.append(OpampFigures(noise.OpampNoise(0.0, 0.0), FIRST_INPUT_F))
            continue
        rows = {name: row for name, row in render.read_toml(path, PassivesError).get("predicted", {}).items()
                if name != "crossings"}
        hottest = max(rows, key=lambda name: rows[name]["noise_white_nv2_hz"])
        found.append(OpampFigures(
            noise.OpampNoise(rows[hottest]["noise_white_nv2_hz"] * 1e-18, rows[hottest]["noise_flicker_nv2"] * 1e-18),
            max(row["input_ff"] for row in rows.values()) * 1e-15,
            {name: row["sink_ua"] * 1e-6 for name, row in rows.items()},
            {name: (row["first_stage_gain"], row["gm5_us"] * 1e-6, row["own_us"] * 1e-6) for name, row in rows.items()},
            float(render.read_toml(path, PassivesError)["search"]["area_um2"]),
            {name: row["current_ua"] * 1e-6 for name, row in rows.items()}))
    return tuple(found)


def resistor_currents(values, vdd):
    """Current from vdd into the passives at rest: the pull-ups, and the DAC legs high on one half."""
    vx = VX_FRACTION * vdd
    kb = values.rkb_arm * 2 if values.rkb_arm else values.rkb
    return {"pull-ups": 2 * (vdd - vx) * (1 / values.rpu1 + 1 / values.rpu2 + 1 / values.rspu),
            "main DAC": (vdd - vx) / values.rdac, "kb DAC": (vdd - vx) / kb}


def report(spec_path):
    """The chosen values, the noise, area and supply-current tables of the committed design, as text."""
    spec = cli_spec(spec_path)
    kit = spec["kit"]
    found = corner_table.read(corner_table.limits_path(kit))
    _, values, shapes, _ = read(spec["passives"]["sizing"])
    converted = spec["conversion"].loop
    loop = loop_of({name: getattr(converted, name) for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g")},
                   spec["fs_hz"], spec["vdd"])
    opamps = design_opamps(kit)
    rs = 1 / sum(1 / getattr(values, name) for name in ("ra0", "ra1", "ra2", "rkb"))
    width = shapes["r1"]["w"]
    choice = judge(kit, loop, values.r1, values.r2, rs, values.rsh, width, opamps, found)
    lines = [f"{kit}: passives {choice.passive_um2:.0f} um2, noise {choice.budget.total_v * 1e6:.2f} uV, "
             f"margin {choice.budget.margin_db:.2f} dB, feedback {choice.feedback[0]:.3f} and {choice.feedback[1]:.3f}, "
             f"HD3 {choice.hd3_dbc:.1f} dBc", "", choice.budget.table(), "", "area, um2"]
    area = {name: value for name, value in choice.area_um2.items()}
    for index, cell in enumerate(("opamp", "opamp2", "summer")):
        area[cell] = opamps[index].area_um2
    area.update(OTHER_BLOCKS_UM2)
    for name, value in area.items():
        lines.append(f"  {name}: {value:.0f}")
    lines.append(f"  whole, times {PLACEMENT_FACTOR:g} for placement: {total_um2(choice, opamps):.0f}")
    lines.append("supply current, uA")
    for corner in found:
        currents = {cell: opamps[index].current_a[corner.name] if opamps[index].current_a else 0.0
                    for index, cell in enumerate(("opamp", "opamp2", "summer"))}
        currents.update(resistor_currents(values, corner.vdd))
        currents.update({name: value * 1e-6 for name, value in OTHER_BLOCKS_UA.items()})
        listed = ", ".join(f"{name} {value * 1e6:.1f}" for name, value in currents.items())
        lines.append(f"  {corner.name}: {listed}; total {sum(currents.values()) * 1e6:.1f}")
    return "\n".join(lines) + "\n"


def cli_spec(path):
    from loopsizer import cli
    try:
        return cli.read_spec(path)
    except cli.SpecError as error:
        raise PassivesError(error.key, error.problem) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-passives", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    include = commands.add_parser("include", help="write the benches' SPICE include of a passives file")
    include.add_argument("passives")
    include.add_argument("--out", required=True)
    tables = commands.add_parser("report", help="print the committed design's noise, area and current tables")
    tables.add_argument("spec")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "report":
            print(report(arguments.spec), end="")
            return 0
        text = include_text(arguments.passives)
    except PassivesError as error:
        print(f"loopsizer-passives: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
