"""The passives step: values from the free resistances, each constraint at its limit, the
optimiser against a grid, the iteration with the sizer, and the passives file."""

import json
import math
import subprocess
import tempfile
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from loopsizer import cli, corners, devices, noise, passives, spice
from loopsizer.passives import OpampFigures, PassivesError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/ctdsm_sky130.toml"
LIMITS = ROOT / "signoff/ctdsm_sky130.limits.toml"
FOUND = corners.read(LIMITS)
HOTTEST = corners.hottest(FOUND)
SINKS = {corner.name: corner.vdd for corner in FOUND}


def loop():
    converted = cli.read_spec(SPEC)["conversion"].loop
    return passives.loop_of({name: getattr(converted, name) for name in ("k1", "k2", "a0", "a1", "a2", "kb", "g")},
                            32e6, 1.8)


LOOP = loop()


def sized(white=2.2e-16, flicker=1.5e-10, input_f=60e-15, sink=40e-6):
    """An op-amp as the sizer reports one: noise, input device, sink, and (a1, gm5, own) at each corner."""
    return OpampFigures(noise.OpampNoise(white, flicker), input_f, {name: sink for name in SINKS},
                        {name: (90.0, 600e-6, 20e-6) for name in SINKS}, 3000.0,
                        {name: 150e-6 for name in SINKS})


OPAMPS = (sized(), sized(white=4e-16, flicker=5e-10, input_f=30e-15), sized(input_f=15e-15))


def judge(r1=120e3, r2=140e3, rs=60e3, rsh=8e3, width=0.69, opamps=OPAMPS):
    return passives.judge("sky130", LOOP, r1, r2, rs, rsh, width, opamps, FOUND)


# values from the free resistances

def vx(pairs, vdd=1.8):
    """Node voltage of conductances to given voltages: sum(g v) / sum(g)."""
    return sum(g * v for g, v in pairs) / sum(g for g, _ in pairs)


def test_values_realise_the_loop_and_hold_every_virtual_ground():
    values = passives.values_for(LOOP, 120e3, 140e3, 60e3, 8e3)
    period = 1 / 32e6
    assert period / (values.r1 * values.c1) == pytest.approx(LOOP.k1, rel=1e-12)
    assert period / (values.r2 * values.c2) == pytest.approx(LOOP.k2, rel=1e-12)
    assert period / (values.resonator() * values.c1) == pytest.approx(LOOP.g, rel=1e-12)

    # summing ratios against a1 and the noise gain with the pull-up, both differential
    for name, coefficient in (("ra0", LOOP.a0), ("ra2", LOOP.a2), ("rkb", LOOP.kb)):
        assert values.ra1 / getattr(values, name) == pytest.approx(coefficient / LOOP.a1, rel=1e-12)
    inputs = 1 / values.ra0 + 1 / values.ra1 + 1 / values.ra2 + 1 / values.rkb
    assert 1 + values.rsf * (inputs + 1 / values.rspu) == pytest.approx(2.0, rel=1e-12)

    # Vx at 0.6 vdd: the first integrator's input and DAC average vdd/2 and the T passes its
    # common mode through both arms; the summer's T paths likewise
    mid, top = 0.9, 1.8
    assert vx([(2 / values.r1, mid), (1 / (2 * values.rt), mid), (1 / values.rpu1, top)]) == pytest.approx(1.08)
    assert vx([(1 / values.r2, mid), (1 / values.rpu2, top)]) == pytest.approx(1.08)
    common = [(1 / values.ra1, mid), (1 / values.ra2, mid), (1 / values.rsf, mid), (1 / values.rspu, top)]
    for name in ("ra0", "rkb"):
        arm = getattr(values, f"{name}_arm")
        common.append((1 / (2 * arm) if arm else 1 / getattr(values, name), mid))
    assert vx(common) == pytest.approx(1.08)


def test_tee_arm_and_pullup_against_their_equations():
    arm = passives.tee_arm(10e6, 5e3)
    assert 2 * arm + 2 * arm ** 2 / 5e3 == pytest.approx(10e6, rel=1e-12)
    # with only resistors to vdd/2, Vx = 0.6 vdd needs g_pu = (0.1 / 0.4) g: R1 and R1 give 2 R1
    assert passives.pullup(2 / 50e3) == pytest.approx(100e3)


def test_summer_paths_become_tees_only_when_large():
    values = passives.values_for(LOOP, 120e3, 140e3, 60e3, 8e3)
    for name in ("ra0", "rkb"):
        arm, shunt = getattr(values, f"{name}_arm"), getattr(values, f"{name}_shunt")
        assert getattr(values, name) > passives.TEE_RATIO * values.ra2
        assert 2 * arm + 2 * arm ** 2 / shunt == pytest.approx(getattr(values, name), rel=1e-12)
    assert values.ra1 < passives.TEE_RATIO * values.ra2


def test_no_resonator_needs_no_shunt():
    plain = replace(LOOP, g=0.0)
    values = passives.values_for(plain, 120e3, 140e3, 60e3)
    assert values.rt is None and values.rsh is None
    assert values.rpu1 == pytest.approx(passives.pullup(2 / 120e3))
    with pytest.raises(PassivesError) as caught:
        passives.values_for(LOOP, 120e3, 140e3, 60e3)
    assert caught.value.key == "rsh"


# each constraint just inside and just past its limit

def crossing(margin, low, high, steps=60):
    """The value in [low, high] where margin(value) changes sign, by bisection on a log scale."""
    first = margin(low)
    assert (first >= 0) != (margin(high) >= 0), "the margin does not change sign over the range"
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (margin(middle) >= 0) == (first >= 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@pytest.mark.parametrize("name, variable, low, high, fixed", [
    ("noise_db", "r1", 50e3, 2e6, {}),
    ("feedback1", "r1", 50e3, 2e6, {}),
    ("feedback2", "r2", 50e3, 2e6, {}),
    ("edge_delay", "r1", 50e3, 2e6, {"rs": 30e3}),
    ("edge_delay", "rs", 10e3, 1e6, {"r1": 60e3}),
    ("summer_delay", "rs", 10e3, 1e6, {}),
    ("summer_load", "rs", 10e3, 1e6, {}),
    ("integrator1_load", "r2", 10e3, 1e6, {}),
], ids=["noise", "feedback1", "feedback2", "main-dac-delay", "kb-dac-delay", "summer-delay", "summer-load",
        "integrator1-load"])
def test_constraint_changes_sign_at_its_limit(name, variable, low, high, fixed):
    def margin(value):
        return judge(**{variable: value, **fixed}).margins[name]

    limit = crossing(margin, low, high)
    inside, outside = sorted((limit * 0.995, limit * 1.005), key=lambda value: -margin(value))
    assert margin(inside) > 0 > margin(outside)


def test_feedback_factor_by_hand():
    choice = judge()
    c1 = choice.values.c1
    ground = choice.ground_f[0]
    assert choice.feedback[0] == pytest.approx(c1 / (c1 + ground + OPAMPS[0].input_f), rel=1e-12)
    # the strips at the virtual ground count half their capacitance, besides the wiring
    poly = devices.poly_capacitance("sky130")
    strips = sum(poly.strip(choice.shapes[name]) for name in ("r1", "rdac", "rpu1", "rt"))
    assert ground == pytest.approx(passives.GROUND_WIRING_F + passives.STRIP_SHARE * strips, rel=1e-12)


def test_dac_sink_margin_by_hand():
    choice = judge()
    loads = passives.loads_of(choice.values)
    worst = min(40e-6 / passives.SINK_MARGIN / (vdd / 120e3 + 0.1 * vdd / loads["integrator1.load_ohm"]) - 1
                for vdd in SINKS.values())
    assert choice.margins["dac_sink"] == pytest.approx(worst, rel=1e-12)
    short = judge(opamps=(replace(OPAMPS[0], sink_a={name: 10e-6 for name in SINKS}), *OPAMPS[1:]))
    assert short.margins["dac_sink"] < 0 < choice.margins["dac_sink"]


def test_hd3_limit_picks_the_width():
    # the narrowest strips miss HD3 at this R1 with any count, the next width meets it
    assert judge(width=0.35).margins["hd3_db"] < 0 < judge(width=0.69).margins["hd3_db"]


def test_gain_with_its_load_against_the_sized_figures():
    point = (90.0, 600e-6, 20e-6)
    assert passives.loaded_gain_db(point, 50e3) == pytest.approx(20 * math.log10(90 * 600e-6 / (20e-6 + 20e-6)))
    weak = sized()
    weak = replace(weak, gain={name: (20.0, 100e-6, 20e-6) if name == "tt" else (90.0, 600e-6, 20e-6)
                               for name in SINKS})
    assert judge(opamps=(weak, *OPAMPS[1:])).margins["integrator1_gain_db"] < 0
    assert judge().margins["integrator1_gain_db"] > 0


def test_first_round_keeps_the_resistors_to_their_share():
    first = passives.first_opamps()
    choice = judge(opamps=first)
    quiet = noise.budget(choice.values.network(), (noise.OpampNoise(0.0, 0.0),) * 3, LOOP.coefficients(), 32e6,
                         HOTTEST.temp, HOTTEST.vdd)
    expected = quiet.margin_db - passives.NOISE_DB + 10 * math.log10(1 - passives.FIRST_SHARE)
    assert choice.margins["noise_db"] == pytest.approx(expected, rel=1e-12)
    assert "dac_sink" not in choice.margins and "integrator1_gain_db" not in choice.margins


# distributed delay against a second simulation

def test_strip_delay_against_an_rc_ladder():
    """RC/6 of a strip against ngspice: a 40-section ladder, step at one end, the far end's current."""
    ohms, farads = 150e3, 50e-15
    sections = 40
    lines = ["* rc ladder", "vin n0 0 pwl(0 0 1p 1)"]
    for index in range(sections):
        lines.append(f"r{index} n{index} n{index + 1} {ohms / sections}")
        lines.append(f"c{index} n{index + 1} 0 {farads / sections}")
    lines += [f"vout n{sections} 0 0", ".tran 1p 40n", ".control", "set num_threads=1", "run",
              "let charge = integ(i(vout))", f"let late = 40e-9 + charge[length(charge) - 1] * {ohms}",
              "print late", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "ladder.sp"
        path.write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    found = [line for line in result.stdout.splitlines() if line.strip().startswith("late")]
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    # The current out of the far end is a delayed step: its charge over 40 ns falls short of
    # 40 ns / R by the delay, so delay = 40 ns - charge R.
    simulated = 40e-9 - (float(found[0].split("=")[1]) - 40e-9)
    strip = devices.Resistor("res_high_po", 0.35, 1.0, 1, ohms, 0.0, 0.0, 0.0)

    class Poly:
        def strip(self, shape):
            return farads

    assert passives.distributed_delay(strip, Poly(), ohms) == pytest.approx(simulated, rel=0.03)


# the optimiser and the grid

@pytest.fixture(scope="module")
def problem():
    return passives.Problem("sky130", LOOP, 0.69, OPAMPS, FOUND)


def test_optimiser_sits_on_a_constraint_or_beats_the_grid(problem):
    found = passives.solve(problem)
    assert found is not None and problem.feasible(found)
    active = [name for name, value in problem.margins(found).items() if abs(value) < 2e-3]

    # a grid of the same model over 15 % either side of the answer in every variable
    steps = [np.array([-1.0, 0.0, 1.0]) * math.log(1.15)] * len(found)
    better = []
    for offset in np.stack(np.meshgrid(*steps, indexing="ij"), axis=-1).reshape(-1, len(found)):
        x = np.clip(found + offset, [low for low, _ in problem.bounds], [high for _, high in problem.bounds])
        if problem.feasible(x) and problem.area(x) < problem.area(found) / 1.02:
            better.append(np.exp(x))
    assert active and not better, f"active {active}, better grid points {better[:3]}"


def test_capacitor_pair_takes_the_least_area_in_either_order(monkeypatch):
    forward = passives.capacitor_pair.__wrapped__("sky130", 1.1e-12)
    monkeypatch.setattr(passives, "UNITS_EACH", tuple(reversed(passives.UNITS_EACH)))
    backward = passives.capacitor_pair.__wrapped__("sky130", 1.1e-12)
    assert forward == backward
    every = [devices.draw_capacitor("sky130", 1.1e-12, devices.square_side("sky130", 1.1e-12 / units), 2)
             for units in passives.UNITS_EACH if 1.1e-12 / units > 10e-15]
    assert forward.area_um2 == min(array.area_um2 for array in every)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "backward"])
def test_largest_move_in_either_order(order):
    first = passives.values_for(LOOP, 120e3, 140e3, 60e3, 8e3)
    second = replace(first, r2=first.r2 * 1.03, rsf=first.rsf * 0.99)
    pair = (first, second)[::order]
    assert passives.moved(*pair) == pytest.approx(0.03 if order == 1 else 1 - 1 / 1.03, rel=1e-9)


# the iteration

def fake_choice(r1):
    values = passives.values_for(LOOP, r1, 140e3, 60e3, 8e3)
    return passives.Choice("sky130", values, {}, 0.69, {}, None, (0.9, 0.9), (0, 0, 0), (0, 0, 0), {}, -90.0,
                           {"rs": 60e3})


def test_iteration_stops_once_nothing_moves_2_percent(monkeypatch):
    sequence = iter([100e3, 120e3, 123e3, 124e3])
    monkeypatch.setattr(passives, "choose", lambda *args, **kwargs: fake_choice(next(sequence)))
    rounds = passives.iterate("sky130", LOOP, FOUND, lambda choice: (OPAMPS, None))
    assert [round(item.moved, 4) for item in rounds[1:]] == [0.2, 0.025, round(1 / 123, 4)]


def test_iteration_that_never_agrees_stops_after_ten_rounds(monkeypatch):
    values = iter([100e3, 130e3] * 6)
    monkeypatch.setattr(passives, "choose", lambda *args, **kwargs: fake_choice(next(values)))
    with pytest.raises(PassivesError, match="did not agree within 2% after 10 rounds"):
        passives.iterate("sky130", LOOP, FOUND, lambda choice: (OPAMPS, None))


def test_design_command_writes_nothing_when_the_rounds_do_not_agree(project, monkeypatch, capsys):
    (project / "specs/ctdsm_sky130.toml").write_text(SPEC.read_text())
    (project / "signoff").mkdir()
    (project / "signoff/ctdsm_sky130.limits.toml").write_text(LIMITS.read_text())
    values = iter([100e3, 130e3] * 6)
    monkeypatch.setattr(passives, "choose", lambda *args, **kwargs: fake_choice(next(values)))
    monkeypatch.setattr(passives.requirements, "compute", lambda *args, **kwargs: {})
    monkeypatch.setattr(passives, "surroundings", lambda *args, **kwargs: {})
    monkeypatch.setattr(passives.sizer, "spec_roles", lambda *args: [])
    monkeypatch.setattr(passives.sizer, "size_roles", lambda *args: {"integrator1": None})
    monkeypatch.setattr(passives, "opamp_figures", lambda candidate: OPAMPS[0])
    monkeypatch.setattr(passives.sizer, "texts_of", lambda *args: {})
    assert cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout"]) == 1
    message = capsys.readouterr().err.strip().splitlines()[-1]
    assert "did not agree within 2% after 10 rounds" in message
    assert not (project / "build").exists()


# the passives file

def test_committed_file_reads_back_and_renders_its_include():
    kit, values, shapes, around = passives.read(ROOT / "sizing/sky130/passives.toml")
    assert kit == "sky130"
    assert set(around) == {"integrator1", "integrator2", "summer"}
    text = passives.include_text(ROOT / "sizing/sky130/passives.toml")
    for name in ("r1", "rdac", "c1", "c2", "rsf", "cvg1", "wire1", "vx_fraction"):
        assert f" {name}=" in text or f".param {name}=" in text


def test_file_round_trip():
    choice = judge()
    around = passives.surroundings(choice, LOOP, OPAMPS)
    text = passives.file_text(choice, around, [passives.Round(1, choice, math.inf)], "a test")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "passives.toml"
        path.write_text(text)
        kit, values, _, read_around = passives.read(path)
    for name in passives.RESISTORS + passives.CAPACITORS:
        expected = getattr(choice.values, name)
        assert (getattr(values, name) is None) == (expected is None)
        if expected is not None:
            assert getattr(values, name) == pytest.approx(expected, rel=1e-5)
    assert read_around["integrator1"]["feedback_f"] == pytest.approx(choice.values.c1, rel=1e-5)


@pytest.mark.parametrize("change, key", [
    (lambda text: text.replace('kit = "sky130"', 'kit = "nokit"'), "kit"),
    (lambda text: text.replace("\nr2 = ", "\nr2_gone = "), "values.r2"),
    (lambda text: text.replace("\nc1 = ", "\nc1 = -"), "values.c1"),
    (lambda text: text.replace("[opamp.summer]", "[opamp.other]"), "opamp.summer"),
    (lambda text: text + "\n[values]\n", None),
], ids=["kit", "missing", "negative", "opamp", "not-toml"])
def test_garbled_file_names_its_key(tmp_path, change, key):
    path = tmp_path / "passives.toml"
    path.write_text(change((ROOT / "sizing/sky130/passives.toml").read_text()))
    with pytest.raises(PassivesError) as caught:
        passives.read(path)
    if key is not None:
        assert caught.value.key == key


def test_missing_file_fails(tmp_path):
    with pytest.raises(PassivesError, match="no such file"):
        passives.read(tmp_path / "absent.toml")


def test_bad_coefficients_fail():
    with pytest.raises(PassivesError) as caught:
        passives.loop_of({"k1": 0.2}, 32e6, 1.8)
    assert caught.value.key == "coefficients.k2"
    with pytest.raises(PassivesError) as caught:
        passives.loop_of({**LOOP.coefficients(), "a1": -1.0}, 32e6, 1.8)
    assert caught.value.key == "coefficients.a1"


@pytest.mark.parametrize("order", [1, -1], ids=["quiet-first", "noisy-first"])
def test_envelope_takes_the_more_demanding_of_two_sizings(order):
    quiet = sized(white=1e-16, flicker=2e-10, input_f=80e-15, sink=50e-6)
    noisy = sized(white=3e-16, flicker=1e-10, input_f=60e-15, sink=40e-6)
    pair = ((quiet,) * 3, (noisy,) * 3)[::order]
    merged = passives.envelope(*pair)[0]
    assert (merged.noise.white_v2_hz, merged.noise.flicker_v2, merged.input_f) == (3e-16, 2e-10, 80e-15)
    assert set(merged.sink_a.values()) == {40e-6}
    assert passives.envelope(pair[0], None) is pair[0]


def test_dac_sink_is_left_to_the_sizer_but_held_in_the_last_round(monkeypatch):
    short = replace(OPAMPS[0], sink_a={name: 10e-6 for name in SINKS})
    problem = passives.Problem("sky130", LOOP, 0.69, (short, *OPAMPS[1:]), FOUND)
    point = [math.log(120e3), math.log(140e3), math.log(60e3), math.log(8e3)]
    margins = problem.margins(point)
    assert margins["dac_sink"] < 0
    assert problem.feasible(point) == all(value >= 0 for name, value in margins.items() if name != "dac_sink")
    assert "dac_sink" not in [entry["fun"].__defaults__[0] for entry in problem.constraints()]

    # the design step refuses a last round whose sized op-amp misses it, just past and just inside
    spec = cli.read_spec(SPEC)
    last = fake_choice(120e3)
    monkeypatch.setattr(passives.requirements, "compute", lambda *args, **kwargs: {})
    monkeypatch.setattr(passives, "surroundings", lambda *args, **kwargs: {})
    monkeypatch.setattr(passives.sizer, "spec_roles", lambda *args: [])
    monkeypatch.setattr(passives.sizer, "size_roles", lambda *args: {"integrator1": None})
    monkeypatch.setattr(passives, "opamp_figures", lambda candidate: OPAMPS[0])
    monkeypatch.setattr(passives.sizer, "texts_of", lambda *args: {})

    def iterate(kit, loop, found, size, *rest):
        return [passives.Round(1, last, 0.0, size(last)[1])]

    monkeypatch.setattr(passives, "iterate", iterate)
    for margin, fails in ((-0.001, True), (0.001, False)):
        judged = replace(last, margins={"dac_sink": margin})
        monkeypatch.setattr(passives, "judge", lambda *args, judged=judged: judged)
        if fails:
            with pytest.raises(PassivesError) as caught:
                passives.design(spec, FOUND)
            assert caught.value.key == "dac_sink"
        else:
            assert passives.design(spec, FOUND).choice is judged


# the committed design's tables

def test_report_of_the_committed_design(monkeypatch):
    monkeypatch.chdir(ROOT)
    text = passives.report("specs/ctdsm_sky130.toml")
    assert "meets the 78 dB limit" in text
    whole = float(text.split("whole, times 1.25 for placement: ")[1].split()[0])
    assert 0 < whole < 50000
    totals = [float(line.split("total ")[1]) for line in text.splitlines() if "; total " in line]
    assert len(totals) == 3 and all(0 < total < 600 for total in totals)


def test_resistor_currents_by_hand():
    # (1.8 - 1.08) V over each pull-up a side, and over one DAC leg at vdd
    values = passives.values_for(replace(LOOP, g=0.0), 100e3, 100e3, 40e3)
    currents = passives.resistor_currents(values, 1.8)
    assert currents["main DAC"] == pytest.approx(0.72 / 100e3)
    assert currents["pull-ups"] == pytest.approx(2 * 0.72 * (1 / values.rpu1 + 1 / values.rpu2 + 1 / values.rspu))


def test_report_of_a_missing_spec_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(PassivesError):
        passives.report("specs/absent.toml")
