"""Behavioural model of the fully differential second-order CRFF modulator.

Each half of each integrator is an active-RC half circuit with its own resistors and
capacitor, its virtual ground raised by a pull-up, and the DACs switch between the
rails, so R and C mismatch turns the DACs' common-mode current into a differential
error. Every linear part, the input tone included, is discretised exactly with the
matrix exponential between the sampling edge and the DAC edges. Inside each interval
the states are checked at a fixed number of fine steps a period, and only where an
op-amp reaches its output or current limit is that interval stepped finely with the
limits applied. Cases (tone bins, amplitudes, seeds, RC scales, corners) run as one
batch, vectorised across cases.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from loopsizer import conversion
from loopsizer.errors import KeyedError

INPUTS = ("one", "main", "kb")
# columns of a Result.final that carry the input tone, as cosine and sine
TONE_STATES = (0, 1)
SETTLE = 256
POINTS = 4096


class ModelError(KeyedError):
    """Parameters that can't be simulated; the message names the parameter."""


@dataclass(frozen=True)
class OpAmp:
    """One integrator op-amp: differential gain, its unity-gain frequency, output current limits."""

    dc_gain: float = math.inf
    gbw_hz: float = math.inf
    source_a: float = math.inf
    sink_a: float = math.inf


@dataclass(frozen=True)
class Passives:
    """Nominal resistors of each half circuit; the capacitors follow from k1, k2 and g.

    With both T-network values given, the resonator is two arms a half and a shunt that
    joins the halves' middle nodes, which gives the differential mode k1 r1 / g and the
    common mode only the two arms. Without them it is one resistor a half.
    """

    r1: float = 50e3            # input and main DAC resistors of the first integrator
    r2: float = 50e3            # input resistor of the second integrator
    pullup1: float = 100e3
    pullup2: float = 200e3
    summer_load: float = 50e3   # summer input resistor on each output of the second integrator
    summer_first: float = math.inf  # summer input resistor on each output of the first integrator
    summer_ground: float = 0.5  # the summer's virtual ground, a fraction of vdd
    resonator_arm: float = None
    resonator_shunt: float = None


@dataclass(frozen=True)
class Model:
    loop: conversion.Loop
    fs_hz: float = 32e6
    passives: Passives = field(default_factory=Passives)
    opamps: tuple = (OpAmp(), OpAmp())
    clip: bool = False
    clip_margin: float = 0.2            # op-amp outputs stay in [margin, vdd - margin]
    cmfb_hz: float = 20e6               # None: no CM loop, each half's virtual ground pinned
    jitter_s: float = 0.0               # rms timing error of every DAC edge
    noise_density: float = 0.0          # input-referred white noise, V/sqrt(Hz), differential
    r_mismatch: float = 0.0             # relative sigma of each resistor
    c_mismatch: float = 0.0             # relative sigma of each capacitor
    steps_per_period: int = 64
    fine: bool = False                  # step every fine step, not only where a limit is reached
    feedback: bool = True               # False holds both DACs at mid-rail (input path alone)


@dataclass(frozen=True)
class Case:
    tone_bin: int
    amplitude: float                    # peak of the differential input, fraction of the DAC level
    seed: int = 0
    rc_scale: float = 1.0
    vdd: float = 1.8
    phase: float = 0.0
    offset: float = 0.0                 # comparator offset, fraction of the DAC level at the summer


@dataclass
class Result:
    bits: np.ndarray                    # (cases, samples), +1 or -1
    quantiser: np.ndarray               # summer output at each sampling instant, offset excluded
    outputs: np.ndarray                 # (cases, samples, 4): o1a, o1b, o2a, o2b at the samples, volts
    swing: np.ndarray                   # (cases, 4, 2): lowest and highest of each output after settling
    current: np.ndarray                 # (cases, 4, 2): largest source and sink current of each output
    lost_charge: np.ndarray             # (cases, 4): charge that current limits kept from each capacitor
    fine_intervals: np.ndarray          # (cases,): half periods that had to be stepped finely
    final: np.ndarray                   # (cases, width): the state at the end, to continue from


def batch(**columns):
    """Cases from equal-length columns of Case fields; a single value is used for every case."""
    known = set(Case.__dataclass_fields__)
    for name in columns:
        if name not in known:
            raise ModelError(name, f"is not a field of a case, expected one of {sorted(known)}")
    lengths = {name: len(value) for name, value in columns.items() if isinstance(value, (list, tuple, np.ndarray))}
    if len(set(lengths.values())) > 1:
        raise ModelError("cases", f"columns of unequal length {lengths}")
    count = next(iter(lengths.values()), 1)
    rows = []
    for index in range(count):
        row = {}
        for name, value in columns.items():
            item = value[index] if name in lengths else value
            row[name] = item.item() if isinstance(item, np.generic) else item
        rows.append(Case(**row))
    return rows


# parameter checks

def _positive(key, value, allow_infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ModelError(key, f"{value!r} is not a number")
    if value <= 0 or (math.isinf(value) and not allow_infinite):
        raise ModelError(key, f"{value!r} is not a positive number")


def _not_negative(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ModelError(key, f"{value!r} is not a finite number of at least 0")


def check(model, cases):
    if model.loop.main not in (conversion.DELAY_FORMS["half"]["main"], conversion.DELAY_FORMS["unit"]["main"]) \
            or model.loop.kb_pulse != conversion.DELAY_FORMS["half"]["kb"]:
        raise ModelError("loop", "the DAC pulses are neither the half-delay nor the unit-delay form")
    _positive("fs_hz", model.fs_hz)
    for name in ("r1", "r2", "pullup1", "pullup2", "summer_load"):
        _positive(f"passives.{name}", getattr(model.passives, name))
    _positive("passives.summer_first", model.passives.summer_first, allow_infinite=True)
    _positive("passives.summer_ground", model.passives.summer_ground)
    if model.passives.summer_ground >= 1:
        raise ModelError("passives.summer_ground", f"{model.passives.summer_ground!r} is not below 1")
    tee = (model.passives.resonator_arm, model.passives.resonator_shunt)
    if tee != (None, None):
        for name, value in zip(("resonator_arm", "resonator_shunt"), tee):
            _positive(f"passives.{name}", value)
        if not model.loop.g:
            raise ModelError("passives.resonator_arm", "the loop has no resonator")
        if 2 * tee[0] >= model.loop.k1 * model.passives.r1 / model.loop.g:
            raise ModelError("passives.resonator_arm", "two arms alone exceed the resonator's resistance")
    if len(model.opamps) != 2:
        raise ModelError("opamps", "one op-amp for each of the two integrators")
    for index, opamp in enumerate(model.opamps, 1):
        for name in ("dc_gain", "gbw_hz", "source_a", "sink_a"):
            _positive(f"opamps[{index}].{name}", getattr(opamp, name), allow_infinite=True)
    if model.cmfb_hz is not None:
        _positive("cmfb_hz", model.cmfb_hz)
    for name in ("clip_margin", "jitter_s", "noise_density", "r_mismatch", "c_mismatch"):
        _not_negative(name, getattr(model, name))
    steps = model.steps_per_period
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 2 or steps % 2:
        raise ModelError("steps_per_period", f"{steps!r} is not an even whole number of at least 2")

    if not cases:
        raise ModelError("cases", "the batch is empty")
    for index, case in enumerate(cases):
        if not isinstance(case, Case):
            raise ModelError(f"cases[{index}]", f"{case!r} is not a Case")
        if isinstance(case.tone_bin, bool) or not isinstance(case.tone_bin, int) or case.tone_bin < 0:
            raise ModelError(f"cases[{index}].tone_bin", f"{case.tone_bin!r} is not a whole number of at least 0")
        _not_negative(f"cases[{index}].amplitude", case.amplitude)
        _positive(f"cases[{index}].rc_scale", case.rc_scale)
        _positive(f"cases[{index}].vdd", case.vdd)
        if model.clip and case.vdd <= 2 * model.clip_margin:
            raise ModelError(f"cases[{index}].vdd", f"{case.vdd} leaves no room between the clip levels")
        for name in ("phase", "offset"):
            value = getattr(case, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"cases[{index}].{name}", f"{value!r} is not a finite number")
        if isinstance(case.seed, bool) or not isinstance(case.seed, int) or case.seed < 0:
            raise ModelError(f"cases[{index}].seed", f"{case.seed!r} is not a whole number of at least 0")


# the linear system

class _System:
    """State equations of every case, built as rows over (states, inputs)."""

    def __init__(self, model, cases, draws):
        self.model = model
        loop = model.loop
        batch = len(cases)
        self.batch = batch
        period = 1 / model.fs_hz
        self.period = period

        names = ["cos", "sin", "vc1a", "vc1b", "vc2a", "vc2b"]
        self.kinds = []
        for index, opamp in enumerate(model.opamps, 1):
            if math.isfinite(opamp.gbw_hz):
                names.append(f"od{index}")
                self.kinds.append("pole")
            elif math.isfinite(opamp.dc_gain):
                self.kinds.append("static")
            else:
                self.kinds.append("ideal")
        if model.cmfb_hz is not None:
            names += ["ocm1", "ocm2"]
        if math.isfinite(loop.summer_wt):
            names.append("summer")
        self.names = names
        self.index = {name: i for i, name in enumerate(names)}
        self.size = len(names)
        width = self.size + len(INPUTS)
        self.width = width

        vdd = np.array([case.vdd for case in cases])
        self.vdd = vdd
        vcm = vdd / 2
        self.vcm = vcm
        scale = np.array([case.rc_scale for case in cases])

        # passives of each half, mismatch drawn per element
        p = model.passives
        c1 = period / (loop.k1 * p.r1)
        c2 = period / (loop.k2 * p.r2)
        self.r = {}
        for name, nominal in (("in", p.r1), ("dac", p.r1), ("pu1", p.pullup1), ("r2", p.r2), ("pu2", p.pullup2)):
            for half in "ab":
                self.r[name + half] = nominal * (1 + model.r_mismatch * draws[f"r_{name}{half}"])
        self.tee = loop.g and p.resonator_shunt is not None
        if self.tee:
            for half in "ab":
                for end in ("out", "in"):
                    self.r[f"t{end}{half}"] = p.resonator_arm * (1 + model.r_mismatch * draws[f"r_t{end}{half}"])
            self.r["shunt"] = p.resonator_shunt * (1 + model.r_mismatch * draws["r_shunt"])
        elif loop.g:
            for half in "ab":
                self.r["g" + half] = period / (loop.g * c1) * (1 + model.r_mismatch * draws[f"r_g{half}"])
        self.c = {}
        for name, nominal in (("1", c1), ("2", c2)):
            for half in "ab":
                self.c[name + half] = nominal * scale * (1 + model.c_mismatch * draws[f"c_{name}{half}"])
        self.summer_load = p.summer_load
        self.summer_first = p.summer_first
        self.source = np.array([op.source_a for op in model.opamps for _ in "ab"])
        self.sink = np.array([op.sink_a for op in model.opamps for _ in "ab"])
        self.limited = bool(np.any(np.isfinite(self.source)) or np.any(np.isfinite(self.sink)))

        # limits of the four outputs and their op-amp currents, which flag a half period for fine steps
        clip = model.clip_margin if model.clip else -np.inf
        self.floor = np.concatenate([np.full((batch, 4), clip), np.broadcast_to(-self.sink, (batch, 4))], axis=1)
        self.ceiling = np.concatenate([(vdd[:, None] - clip) * np.ones((1, 4)), np.broadcast_to(self.source, (batch, 4))],
                                      axis=1)
        self.checked = model.clip or self.limited

        # virtual grounds that the pull-ups set, used when there is no CM loop; the resonator's
        # common mode passes both T arms, which the shunt does not load
        if self.tee:
            resonator = 1 / (2 * p.resonator_arm)
        else:
            resonator = loop.g * c1 / period if loop.g else 0
        self.vx1 = (vcm / p.r1 + vcm / p.r1 + vdd / p.pullup1 + vcm * resonator) \
            / (2 / p.r1 + 1 / p.pullup1 + resonator)
        self.vx2 = (vcm / p.r2 + vdd / p.pullup2) / (1 / p.r2 + 1 / p.pullup2)

        self._rows()
        self._matrices(cases)

    def unit(self, name):
        row = np.zeros((self.batch, self.width))
        row[:, self.index[name] if name in self.index else self.size + INPUTS.index(name)] = 1
        return row

    def constant(self, value):
        return self.unit("one") * np.asarray(value, float)[:, None]

    def _virtual_grounds(self, stage):
        """Rows of g_a and g_b of one integrator."""
        kind = self.kinds[stage - 1]
        opamp = self.model.opamps[stage - 1]
        vca, vcb = self.unit(f"vc{stage}a"), self.unit(f"vc{stage}b")
        if kind == "ideal":
            difference = 0 * vca
        elif kind == "static":
            difference = (vca - vcb) / (opamp.dc_gain + 1)
        else:
            difference = vca - vcb + self.unit(f"od{stage}")
        if self.model.cmfb_hz is None:
            common = self.constant(self.vx1 if stage == 1 else self.vx2)
        else:
            common = (vca + vcb) / 2 + self.unit(f"ocm{stage}")
        return common + difference / 2, common - difference / 2

    def _rows(self):
        model, loop = self.model, self.model.loop
        vdd = self.vdd
        self.g = {}
        self.o = {}
        for stage in (1, 2):
            ga, gb = self._virtual_grounds(stage)
            self.g[f"{stage}a"], self.g[f"{stage}b"] = ga, gb
            self.o[f"{stage}a"] = ga - self.unit(f"vc{stage}a")
            self.o[f"{stage}b"] = gb - self.unit(f"vc{stage}b")

        tone = self.unit("sin") * (vdd / 2)[:, None]
        mid = self.constant(self.vcm)
        dac = self.unit("main") * (vdd / 2)[:, None]
        rail = self.constant(vdd)

        # sources and resistors into each virtual ground; the DAC is cross-connected
        self.sources = {
            "1a": [(mid + tone, self.r["ina"]), (mid - dac, self.r["daca"]), (rail, self.r["pu1a"])],
            "1b": [(mid - tone, self.r["inb"]), (mid + dac, self.r["dacb"]), (rail, self.r["pu1b"])],
            "2a": [(self.o["1a"], self.r["r2a"]), (rail, self.r["pu2a"])],
            "2b": [(self.o["1b"], self.r["r2b"]), (rail, self.r["pu2b"])],
        }
        if loop.g and not self.tee:
            self.sources["1a"].append((self.o["2b"], self.r["ga"]))
            self.sources["1b"].append((self.o["2a"], self.r["gb"]))

        self.current = {}
        for half, sources in self.sources.items():
            total = sum(source / resistance[:, None] for source, resistance in sources)
            conductance = sum(1 / resistance for _, resistance in sources)
            self.current[half] = total - self.g[half] * conductance[:, None]
        if self.tee:
            middle = self._tee_middles()
            self.current["1a"] = self.current["1a"] + (middle["a"] - self.g["1a"]) / self.r["tina"][:, None]
            self.current["1b"] = self.current["1b"] + (middle["b"] - self.g["1b"]) / self.r["tinb"][:, None]

        # load on each op-amp output: the next stage's and the summer's input resistors
        summer = self.constant(vdd * model.passives.summer_ground)
        self.load = {
            "1a": (self.o["1a"] - self.g["2a"]) / self.r["r2a"][:, None] + (self.o["1a"] - summer) / self.summer_first,
            "1b": (self.o["1b"] - self.g["2b"]) / self.r["r2b"][:, None] + (self.o["1b"] - summer) / self.summer_first,
            "2a": (self.o["2a"] - summer) / self.summer_load,
            "2b": (self.o["2b"] - summer) / self.summer_load,
        }
        if self.tee:
            self.load["2a"] = self.load["2a"] + (self.o["2a"] - middle["b"]) / self.r["toutb"][:, None]
            self.load["2b"] = self.load["2b"] + (self.o["2b"] - middle["a"]) / self.r["touta"][:, None]
        elif loop.g:
            self.load["2a"] = self.load["2a"] + (self.o["2a"] - self.g["1b"]) / self.r["gb"][:, None]
            self.load["2b"] = self.load["2b"] + (self.o["2b"] - self.g["1a"]) / self.r["ga"][:, None]

        # summer input in units of the DAC level
        x1 = -(self.o["1a"] - self.o["1b"]) / vdd[:, None]
        x2 = (self.o["2a"] - self.o["2b"]) / vdd[:, None]
        self.summer_input = loop.a0 * self.unit("sin") + loop.a1 * x1 + loop.a2 * x2 - loop.kb * self.unit("kb")
        self.quantiser = self.unit("summer") if "summer" in self.index else self.summer_input

    def _tee_middles(self):
        """Rows of the T-network's middle nodes, from KCL with the shunt between the halves.

        The a half's T runs from the second integrator's b output to the first integrator's a
        virtual ground, as the plain resistor would.
        """
        r = self.r
        shunt = 1 / r["shunt"]
        own = {half: 1 / r[f"tout{half}"] + 1 / r[f"tin{half}"] + shunt for half in "ab"}
        feed = {"a": self.o["2b"] / r["touta"][:, None] + self.g["1a"] / r["tina"][:, None],
                "b": self.o["2a"] / r["toutb"][:, None] + self.g["1b"] / r["tinb"][:, None]}
        determinant = own["a"] * own["b"] - shunt ** 2
        return {"a": (own["b"][:, None] * feed["a"] + shunt[:, None] * feed["b"]) / determinant[:, None],
                "b": (shunt[:, None] * feed["a"] + own["a"][:, None] * feed["b"]) / determinant[:, None]}

    def _matrices(self, cases):
        model, loop = self.model, self.model.loop
        batch, size, width = self.batch, self.size, self.width
        rates = np.zeros((batch, width, width))

        omega = np.array([2 * math.pi * case.tone_bin / POINTS * model.fs_hz for case in cases])
        rates[:, self.index["cos"], self.index["sin"]] = -omega
        rates[:, self.index["sin"], self.index["cos"]] = omega
        for half in ("1a", "1b", "2a", "2b"):
            rates[:, self.index["vc" + half], :] = self.current[half] / self.c[half][:, None]
        for stage, kind in enumerate(self.kinds, 1):
            if kind == "pole":
                opamp = model.opamps[stage - 1]
                unity = 2 * math.pi * opamp.gbw_hz
                row = -unity * (self.g[f"{stage}a"] - self.g[f"{stage}b"])
                if math.isfinite(opamp.dc_gain):
                    row = row - unity / opamp.dc_gain * self.unit(f"od{stage}")
                rates[:, self.index[f"od{stage}"], :] = row
        if model.cmfb_hz is not None:
            for stage in (1, 2):
                row = -2 * math.pi * model.cmfb_hz * (self.unit(f"ocm{stage}") - self.constant(self.vcm))
                rates[:, self.index[f"ocm{stage}"], :] = row
        if "summer" in self.index:
            pole = loop.summer_wt / self.period
            rates[:, self.index["summer"], :] = pole * (self.summer_input - self.unit("summer"))

        # exact transition over one fine step and its powers up to half a period
        self.step = self.period / model.steps_per_period
        steps = model.steps_per_period // 2
        one = np.array([expm(rate * self.step) for rate in rates])
        powers = np.empty((batch, steps + 1, width, width))
        powers[:, 0] = np.eye(width)
        for j in range(steps):
            powers[:, j + 1] = one @ powers[:, j]
        self.one = one[:, :size, :]
        self.steps = steps

        # outputs and loads as (batch, 4, width), and the state change that moves each output
        halves = ("1a", "1b", "2a", "2b")
        self.output_rows = np.stack([self.o[h] for h in halves], axis=1)
        self.load_rows = np.stack([self.load[h] for h in halves], axis=1)
        self.capacitors = np.stack([self.c[h] for h in halves], axis=1)
        self.charge_index = [self.index["vc" + h] for h in halves]
        self.clip_map = {}
        for stage in (1, 2):
            jacobian = self.output_rows[:, 2 * stage - 2:2 * stage, :size]
            self.clip_map[stage] = np.linalg.pinv(jacobian)

        # every fine step's outputs and op-amp currents as one map of the interval's start
        outputs = np.einsum("bkv,bjvw->bjkw", self.output_rows, powers[:, 1:])
        loads = np.einsum("bkv,bjvw->bjkw", self.load_rows, powers[:, :-1])
        charges = powers[:, :, self.charge_index, :]
        currents = loads - np.diff(charges, axis=1) * (self.capacitors / self.step)[:, None, :, None]
        probe = np.concatenate([outputs, currents], axis=2).transpose(0, 2, 1, 3).reshape(batch, 8 * steps, width)
        self.probe = np.ascontiguousarray(np.concatenate([probe, powers[:, -1, :size, :]], axis=1))
        self.sample_rows = np.concatenate([self.quantiser[:, None, :], self.output_rows], axis=1)

    def initial(self, cases, powered=True):
        """Operating point at rest, or with every node at 0 V as at power-up."""
        state = np.zeros((self.batch, self.size))
        amplitude = np.array([case.amplitude for case in cases])
        phase = np.array([case.phase for case in cases])
        state[:, self.index["cos"]] = amplitude * np.cos(phase)
        state[:, self.index["sin"]] = amplitude * np.sin(phase)
        if not powered:
            return state
        for stage, vx in ((1, self.vx1), (2, self.vx2)):
            for half in "ab":
                state[:, self.index[f"vc{stage}{half}"]] = vx - self.vcm
            if f"ocm{stage}" in self.index:
                state[:, self.index[f"ocm{stage}"]] = self.vcm
        return state


# the loop's exact DT equivalent

def loop_filter(model, case):
    """DT state space (a, b, c) of the sampled loop filter L(z), with y[n] = w[n] - L v[n].

    It is read from the model's own exact half-period maps, so the op-amps' gain and
    bandwidth, the CM loops, the summer pole and the case's mismatch draws are all in it.
    """
    check(model, [case])
    draws, _, _ = _draws(model, [case], 1)
    system = _System(model, [case], draws)
    size, one, main, kb = system.size, system.size, system.size + 1, system.size + 2
    half = system.probe[0, 8 * system.steps:, :]
    unit_delay = model.loop.main == conversion.DELAY_FORMS["unit"]["main"]

    # state (x[n], v[n-1]) and, for the unit delay, v[n-2]; input v[n]
    extra = 2 if unit_delay else 1
    order = size + extra
    first = np.zeros((size + 3, order + 1))
    first[:size, :size] = np.eye(size)
    first[main, size] = 1.0
    first[kb, size] = 1.0
    middle = half @ first
    second = np.zeros((size + 3, order + 1))
    second[:size] = middle
    second[main, size if unit_delay else order] = 1.0
    second[kb, order] = 1.0
    step = half @ second

    a = np.zeros((order, order))
    b = np.zeros(order)
    a[:size] = step[:, :order]
    b[:size] = step[:, order]
    b[size] = 1.0
    if unit_delay:
        a[size + 1, size] = 1.0
    row = system.quantiser[0]
    c = np.zeros(order)
    c[:size] = row[:size]
    c[size] = row[kb]
    c[size + (1 if unit_delay else 0)] += row[main]

    # the tone's two states can't be reached from v, and they would put poles on the unit circle
    keep = [i for i in range(order) if i not in (system.index["cos"], system.index["sin"])]
    return a[np.ix_(keep, keep)], -b[keep], c[keep]


def ntf_response(model, case, omega):
    """NTF(e^jw) = 1 / (1 + L) of the loop's exact DT equivalent at the angles omega."""
    a, b, c = loop_filter(model, case)
    z = np.exp(1j * np.asarray(omega, float))
    identity = np.eye(len(a))
    response = np.array([c @ np.linalg.solve(point * identity - a, b) for point in z])
    return 1 / (1 + response)


def element_draws(model, case):
    """The relative error of every resistor and capacitor that the case's seed gives, by element name."""
    check(model, [case])
    draws, _, _ = _draws(model, [case], 1)
    return {name: float(values[0]) * (model.r_mismatch if name.startswith("r_") else model.c_mismatch)
            for name, values in draws.items()}


# simulation

def _draws(model, cases, samples):
    """Every random number of each case, from its own seed, in a fixed order."""
    names = [f"r_{n}{h}" for n in ("in", "dac", "pu1", "r2", "pu2", "g") for h in "ab"]
    names += [f"c_{n}{h}" for n in ("1", "2") for h in "ab"]
    # the T-network's draws follow the others, so a loop without it keeps its sequence
    if model.loop.g and model.passives.resonator_shunt is not None:
        names += [f"r_t{end}{h}" for end in ("out", "in") for h in "ab"] + ["r_shunt"]
    draws = {name: np.empty(len(cases)) for name in names}
    jitter = np.empty((len(cases), samples, 2))
    noise = np.empty((len(cases), samples, 2))
    for index, case in enumerate(cases):
        generator = np.random.default_rng(case.seed)
        values = generator.standard_normal(len(names))
        for name, value in zip(names, values):
            draws[name][index] = value
        jitter[index] = generator.standard_normal((samples, 2))
        noise[index] = generator.standard_normal((samples, 2))
    return draws, jitter * model.jitter_s, noise


def simulate(model, cases, samples=SETTLE + POINTS, settle=SETTLE, start="rest"):
    """Run every case for `samples` clock periods and return the bit streams and swings.

    start is "rest" (the operating point, DACs at mid-rail), "zero" (every node at 0 V,
    as at power-up) or the `final` of an earlier run of the same model and cases, which
    continues it; a continued run draws its jitter and noise afresh from the seeds.
    """
    check(model, cases)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples <= settle or settle < 0:
        raise ModelError("samples", f"{samples!r} must be a whole number above settle = {settle}")
    draws, jitter, noise = _draws(model, cases, samples)
    system = _System(model, cases, draws)
    loop = model.loop
    batch, size = system.batch, system.size
    unit_delay = loop.main == conversion.DELAY_FORMS["unit"]["main"]
    one, main, kb = size, size + 1, size + 2

    full = np.zeros((batch, system.width))
    if isinstance(start, str) and start in ("rest", "zero"):
        full[:, :size] = system.initial(cases, powered=start == "rest")
        full[:, one] = 1.0
    else:
        given = np.asarray(start, float) if not isinstance(start, str) else None
        if given is None or given.shape != full.shape or not np.all(np.isfinite(given)):
            raise ModelError("start", f"must be 'rest', 'zero' or a finite state of shape {full.shape}")
        full[:] = given
    bits = np.empty((batch, samples), np.int8)
    quantiser = np.empty((batch, samples))
    outputs = np.empty((batch, samples, 4))
    # lowest and highest of the four outputs and their op-amp currents
    low = np.full((batch, 8), np.inf)
    high = np.full((batch, 8), -np.inf)
    lost = np.zeros((batch, 4))
    fine = np.zeros(batch, int)
    offsets = np.array([case.offset for case in cases])
    # both DACs sit at mid-rail until the first decision, unless a run is continued
    previous = full[:, kb].copy()
    noise_kick, main_kick, kb_kick = _impulses(model, system)
    noisy = model.noise_density > 0
    jittery = model.jitter_s > 0

    for n in range(samples):
        sampled = np.matmul(system.sample_rows, full[:, :, None])[:, :, 0]
        quantiser[:, n] = sampled[:, 0]
        outputs[:, n] = sampled[:, 1:]
        decision = np.where(sampled[:, 0] + offsets >= 0, 1.0, -1.0) if model.feedback else np.zeros(batch)
        bits[:, n] = decision
        record = n >= settle

        # unit delay: the main DAC takes last period's decision at this edge
        if unit_delay:
            if jittery:
                full += ((full[:, main] - previous) * jitter[:, n, 0])[:, None] * main_kick
            full[:, main] = previous
        if noisy:
            full += noise[:, n, 0, None] * noise_kick
        _interval(system, full, record, low, high, lost, fine)

        # the DAC edge half a period after the sample
        if jittery:
            kick = kb_kick if unit_delay else main_kick + kb_kick
            full += ((previous - decision) * jitter[:, n, 1])[:, None] * kick
        if not unit_delay:
            full[:, main] = decision
        full[:, kb] = decision
        if noisy:
            full += noise[:, n, 1, None] * noise_kick
        _interval(system, full, record, low, high, lost, fine)
        previous = decision

    swing = np.stack([low[:, :4], high[:, :4]], axis=2)
    peak = np.stack([np.maximum(high[:, 4:], 0), np.maximum(-low[:, 4:], 0)], axis=2)
    return Result(bits[:, settle:], quantiser[:, settle:], outputs[:, settle:], swing, peak, lost, fine, full)


def _impulses(model, system):
    """State kicks of one unit of input noise, and of a late main and kb DAC edge per unit of (old - new) delay.

    A late DAC edge keeps the old level for its delay, which adds the charge of eq. 3-14 of the
    thesis to the first integrator and, through a finite summer pole, moves the summer.
    """
    batch, width = system.batch, system.width
    noise = np.zeros((batch, width))
    main = np.zeros((batch, width))
    kb = np.zeros((batch, width))
    spread = math.sqrt(model.noise_density ** 2 / 2 * system.period / 2)
    for half, sign in (("a", 1.0), ("b", -1.0)):
        column = system.index["vc1" + half]
        capacitor = system.c["1" + half]
        # half a sees +e/2 through its input resistor, half b -e/2
        noise[:, column] = sign * spread / 2 / (system.r["in" + half] * capacitor)
        main[:, column] = -sign * system.vdd / 2 / (system.r["dac" + half] * capacitor)
    if "summer" in system.index:
        kb[:, system.index["summer"]] = -model.loop.kb * model.loop.summer_wt / system.period
    return noise, main, kb


def _interval(system, full, record, low, high, lost, fine):
    """Advance half a period with the DACs held; step finely only where a limit is reached."""
    model = system.model
    batch, size, steps = system.batch, system.size, system.steps
    probe = np.matmul(system.probe, full[:, :, None])[:, :, 0]
    fine_steps = probe[:, :8 * steps].reshape(batch, 8, steps)
    lowest = fine_steps.min(axis=2)
    highest = fine_steps.max(axis=2)

    if model.fine:
        flagged = np.ones(batch, bool)
    elif system.checked:
        flagged = ((lowest < system.floor) | (highest > system.ceiling)).any(axis=1)
    else:
        flagged = np.zeros(batch, bool)

    if not flagged.any():
        full[:, :size] = probe[:, 8 * steps:]
        if record:
            np.minimum(low, lowest, out=low)
            np.maximum(high, highest, out=high)
        return

    start = full.copy()
    full[:, :size] = probe[:, 8 * steps:]
    free = ~flagged
    if record:
        low[free] = np.minimum(low[free], lowest[free])
        high[free] = np.maximum(high[free], highest[free])
    fine += flagged
    which = np.flatnonzero(flagged)
    full[which, :size] = _fine(system, which, start[which], record, low, high, lost)


def _fine(system, which, start, record, low, high, lost):
    """The flagged cases through half a period, a fine step at a time, with the current and output limits."""
    model = system.model
    size, step, charges = system.size, system.step, system.charge_index
    transition = system.one[which]
    output_rows = system.output_rows[which]
    load_rows = system.load_rows[which]
    capacitors = system.capacitors[which]
    clip_maps = [system.clip_map[stage][which] for stage in (1, 2)]
    ceiling = (system.vdd[which] - model.clip_margin)[:, None]
    full = start.copy()
    for _ in range(system.steps):
        load = np.einsum("fkw,fw->fk", load_rows, full)
        new = np.einsum("fsw,fw->fs", transition, full)

        # the output stage gives at most its source or sink current
        before = full[:, charges]
        wanted = (new[:, charges] - before) * capacitors / step
        allowed = np.clip(wanted, load - system.source, load + system.sink)
        new[:, charges] = before + allowed * step / capacitors
        lost[which] += (wanted - allowed) * step

        # op-amp outputs held inside the clip levels
        full[:, :size] = new
        out = np.einsum("fkw,fw->fk", output_rows, full)
        if model.clip:
            change = np.clip(out, model.clip_margin, ceiling) - out
            if np.any(change):
                for stage, clip_map in enumerate(clip_maps):
                    full[:, :size] += np.einsum("fsk,fk->fs", clip_map, change[:, 2 * stage:2 * stage + 2])
                out = np.einsum("fkw,fw->fk", output_rows, full)

        if record:
            both = np.concatenate([out, load - allowed], axis=1)
            low[which] = np.minimum(low[which], both)
            high[which] = np.maximum(high[which], both)
    return full[:, :size]
