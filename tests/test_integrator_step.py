"""The integrator_step bench: its measurement functions, the derivation of its limits, and the deck in ngspice."""

import dataclasses
import importlib.util
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
import test_opamp_sim

from loopsizer import behavioural, cli, spectrum, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/integrator_step"
DECK = ROOT / "benches/integrator_step.sp"
NETLIST = ROOT / "build/ctdsm_sky130/netlist/opamp.spice"
LIMITS = ROOT / "signoff/integrator_step.limits.toml"
RESULTS = ROOT / "studies/integrator_step/results.txt"

# the one-pole op-amp of tests/cases/integrator_step/opamp_one_pole.spice
ONE_POLE = behavioural.OpAmp(dc_gain=100.0, gbw_hz=80e6)
EXCURSION_AGREEMENT = 0.02
CHARGE_AGREEMENT_PCT = 0.05
PERIOD = 1 / 32e6


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the study loads the bench's measurement and pattern modules, so the tests take them from it
study = _load("integrator_step_study", ROOT / "studies/integrator_step/run.py")
measure = study.measure
pattern = study.pattern


def limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"].split(".")[1]: row["max"] for row in rows}


# measurement functions

def ramp(points=1001, span=4 * PERIOD):
    return np.linspace(0.0, span, points)


@pytest.mark.parametrize("peak, dip", [(0.05, -0.03), (0.03, -0.05)], ids=["positive", "negative"])
def test_excursion_takes_the_larger_side(peak, dip):
    time = ramp()
    values = np.zeros_like(time)
    values[300] = peak
    values[700] = dip
    assert measure.excursion(time, values, time[0], time[-1]) == pytest.approx(max(peak, -dip))


def test_excursion_ignores_points_outside_the_window():
    time = ramp()
    values = np.zeros_like(time)
    values[10] = 1.0
    values[500] = 0.2
    assert measure.excursion(time, values, time[100], time[-1]) == pytest.approx(0.2)


@pytest.mark.parametrize("factor, over", [(1.001, True), (0.999, False)], ids=["just past", "just inside"])
def test_excursion_against_its_limit(factor, over):
    limit = limits()["vg_excursion_mv"]
    time = ramp()
    values = np.zeros_like(time)
    values[400] = -factor * limit / 1e3
    assert (1e3 * measure.excursion(time, values, time[0], time[-1]) > limit) is over


def charge_case(errors, c1=3e-12, unit=1e-12):
    """Capacitor voltages whose per-period charge differs from the ideal one by `errors` DAC pulses."""
    instants = measure.sampling_instants(0.0, PERIOD, len(errors))
    time = np.linspace(0.0, instants[-1], 64 * len(errors) + 1)
    ideal = 0.3 * np.sin(time / PERIOD)
    steps = np.concatenate([[0.0], np.cumsum(errors)]) * 2 * unit / c1
    real = ideal + np.interp(time, instants, steps)
    return time, real, ideal, instants, c1, unit


def test_charge_errors_are_read_period_by_period():
    errors = [0.01, -0.002, 0.0, 0.004]
    found = measure.charge_errors(*charge_case(errors))
    assert found == pytest.approx(errors, abs=1e-12)


@pytest.mark.parametrize("errors, expected", [([0.02, -0.01, 0.005], (0.02, 0)), ([0.005, 0.01, -0.02], (0.02, 2))],
                         ids=["positive first", "negative last"])
def test_worst_charge_error_takes_the_larger_magnitude(errors, expected):
    value, index = measure.worst(measure.charge_errors(*charge_case(errors)))
    assert value == pytest.approx(expected[0])
    assert index == expected[1]


@pytest.mark.parametrize("factor, over", [(1.001, True), (0.999, False)], ids=["just past", "just inside"])
def test_charge_error_against_its_limit(factor, over):
    limit = limits()["charge_error_pct"]
    value, _ = measure.worst(measure.charge_errors(*charge_case([0.001, -factor * limit / 100, 0.0])))
    assert (100 * value > limit) is over


def test_figures_from_the_case_files():
    values = measure.figures((CASES / "run.dat").read_text(), (CASES / "run.par").read_text())
    assert values["vg_excursion_mv"] == pytest.approx(30.0)
    assert values["vg_cm_excursion_mv"] == pytest.approx(5.0)
    # one period gains 2 mV of differential capacitor voltage over the ideal: 1 pF x 1 mV / (1 V / 50 kOhm x 50 ns)
    assert values["charge_error_pct"] == pytest.approx(0.1)


GOOD_PARAMETERS = "period_s 5e-08\nfirst_sample_s 5e-08\nperiods 2\nc1_f 1e-12\nrdac_ohm 50000\nvdd_v 1\n"


@pytest.mark.parametrize("text, problem", [
    (GOOD_PARAMETERS.replace("periods 2\n", ""), "periods missing"),
    (GOOD_PARAMETERS + "vdd_v 1\n", "given twice"),
    (GOOD_PARAMETERS.replace("vdd_v 1", "vdd_v one"), "not a number"),
    (GOOD_PARAMETERS.replace("vdd_v 1", "vdd_v -1"), "not a finite positive"),
    (GOOD_PARAMETERS.replace("vdd_v 1", "vdd_v nan"), "not a finite positive"),
    (GOOD_PARAMETERS.replace("periods 2", "periods 2.5"), "not a whole number"),
    (GOOD_PARAMETERS + "gain 3\n", "is not one of"),
    (GOOD_PARAMETERS.replace("vdd_v 1", "vdd_v 1 V"), "is not one of"),
], ids=["missing", "twice", "word", "negative", "nan", "fraction", "unknown", "three words"])
def test_garbled_parameters_fail(text, problem):
    with pytest.raises(measure.MeasurementError, match=problem):
        measure.read_parameters(text)


def waveform_text(rows):
    return "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n"


def test_garbled_waveforms_fail():
    good = (CASES / "run.dat").read_text()
    assert measure.read_waveforms(good)[0].size > 2
    with pytest.raises(measure.MeasurementError, match="not a number"):
        measure.read_waveforms((CASES / "garbled.dat").read_text())
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_waveforms(good + "1 2 3\n")
    with pytest.raises(measure.MeasurementError, match="finite"):
        measure.read_waveforms(good.replace(good.split()[1], "nan", 1))
    with pytest.raises(measure.MeasurementError, match="at least 2"):
        measure.read_waveforms(good.splitlines()[0])
    with pytest.raises(measure.MeasurementError, match="at least 2"):
        measure.read_waveforms("")
    with pytest.raises(measure.MeasurementError, match="time does not rise"):
        measure.read_waveforms(waveform_text([[1.0, 0.0] * 4, [0.5, 0.0] * 4]))
    with pytest.raises(measure.MeasurementError, match="different time"):
        measure.read_waveforms(waveform_text([[0.0, 0.0] * 4, [1.0, 0.0, 1.0, 0.0, 2.0, 0.0, 1.0, 0.0]]))


def test_windows_outside_the_data_fail():
    time = ramp()
    values = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError, match="not inside the data"):
        measure.excursion(time, values, time[0], time[-1] * 1.01)
    with pytest.raises(measure.MeasurementError, match="not inside the data"):
        measure.charge_errors(time, values, values, [time[0] - PERIOD, time[-1]], 1e-12, 1e-12)
    with pytest.raises(measure.MeasurementError, match="finite"):
        measure.excursion(time, np.full_like(time, np.nan), time[0], time[-1])
    with pytest.raises(measure.MeasurementError, match="whole number"):
        measure.sampling_instants(0.0, PERIOD, 0)
    with pytest.raises(measure.MeasurementError, match="finite numbers"):
        measure.worst([])


def test_post_fails_on_a_missing_or_garbled_run(tmp_path, capsys):
    assert measure.main(["post", str(tmp_path / "absent")]) != 0
    assert measure.main(["post", str(tmp_path)]) != 0
    (tmp_path / measure.WAVEFORMS).write_text((CASES / "garbled.dat").read_text())
    (tmp_path / measure.PARAMETERS).write_text((CASES / "run.par").read_text())
    assert measure.main(["post", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_post_prints_the_figures(tmp_path, capsys):
    for name, case in ((measure.WAVEFORMS, "run.dat"), (measure.PARAMETERS, "run.par")):
        (tmp_path / name).write_text((CASES / case).read_text())
    assert measure.main(["post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"vg_excursion_mv", "vg_cm_excursion_mv", "charge_error_pct"}
    assert float(printed["charge_error_pct"]) == pytest.approx(0.1)


# the derivation

@pytest.fixture(scope="module")
def loop():
    return cli.read_spec(ROOT / "specs/ctdsm_sky130.toml")["conversion"].loop


def test_first_integrator_is_the_models(loop):
    # without the resonator the model's first integrator sees exactly the study's sources
    opamp = behavioural.OpAmp(100.0, 80e6, 30e-6, 25e-6)
    model = behavioural.Model(dataclasses.replace(loop, g=0.0), opamps=(opamp, behavioural.OpAmp()))
    case = behavioural.Case(spectrum.BENCH_BIN, 10 ** (-3 / 20), phase=0.7)
    result = behavioural.simulate(model, [case], samples=40, settle=0)
    assert result.lost_charge[0, 0] > 0
    drive = study.Drive(tuple(int(bit) for bit in result.bits[0]), 32e6, 1.8, spectrum.BENCH_BIN, 10 ** (-3 / 20),
                        0.7, 1 / (32e6 * loop.k1 * 50e3))
    run = study.first_integrator(drive, opamp, steps=model.steps_per_period)
    assert np.max(np.abs(run.outputs[::model.steps_per_period][:40] - result.outputs[0, :, :2])) < 1e-9
    assert run.lost_charge == pytest.approx(result.lost_charge[0, :2], rel=1e-9)


def drive(loop, vdd=1.8):
    bits = tuple(pattern.decisions(loop, 32e6, pattern.SETTLE_PERIODS + pattern.RECORD_PERIODS))
    return study.Drive(bits, 32e6, vdd, spectrum.BENCH_BIN, 10 ** (pattern.DBFS / 20), pattern.tone_phase(),
                       pattern.first_capacitor(pattern.COEFFICIENTS, 50e3))


def test_ideal_integrator_has_no_error(loop):
    given = drive(loop)
    ideal = study.first_integrator(given, behavioural.OpAmp())
    values = study.figures(given, behavioural.OpAmp(), ideal, pattern.SETTLE_PERIODS, pattern.RECORD_PERIODS)
    assert values["vg_excursion_mv"] < 1e-9
    assert values["charge_error_pct"] < 1e-9


def test_bad_drive_fails(loop):
    given = drive(loop)
    for changed in (dataclasses.replace(given, bits=(1, 0, -1)), dataclasses.replace(given, bits=()),
                    dataclasses.replace(given, vdd=-1.8), dataclasses.replace(given, c1=math.nan)):
        with pytest.raises(study.StudyError):
            study.first_integrator(changed, ONE_POLE)
    with pytest.raises(study.StudyError):
        study.first_integrator(given, behavioural.OpAmp(gbw_hz=-1.0))


def test_requirements_that_are_missing_or_garbled_fail(tmp_path):
    corners = [("tt", 1.8)]
    with pytest.raises(study.StudyError, match="no such file"):
        study.read_requirements(tmp_path / "absent.json", corners)
    (tmp_path / "garbled.json").write_text("{\"integrator1.dc_gain_db_min\": ")
    with pytest.raises(study.StudyError):
        study.read_requirements(tmp_path / "garbled.json", corners)
    good = {"integrator1.dc_gain_db_min": 40.0, "integrator1.gbw_hz_min": 8e7,
            "integrator1.tt.source_ua_peak": 30.0, "integrator1.tt.sink_ua_peak": 40.0}
    (tmp_path / "good.json").write_text(json.dumps(good))
    assert study.read_requirements(tmp_path / "good.json", corners)["integrator1.gbw_hz_min"] == 8e7
    (tmp_path / "short.json").write_text(json.dumps({**good, "integrator1.tt.sink_ua_peak": None}))
    with pytest.raises(study.StudyError, match="sink_ua_peak"):
        study.read_requirements(tmp_path / "short.json", corners)


def test_limits_are_the_studys():
    derived = {}
    for line in RESULTS.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "max":
            derived[words[0]] = float(words[2])
    assert set(derived) == {"vg_excursion_mv", "charge_error_pct"}
    for name, limit in limits().items():
        assert derived[name] * 0.99 <= limit <= derived[name]


def test_pattern_edges_sit_half_a_period_after_the_samples():
    edge = pattern.EDGE_S
    assert pattern.pwl([1, 1, -1], PERIOD) == [(0.0, 0), (0.5 * PERIOD, 0), (0.5 * PERIOD + edge, 1),
                                               (2.5 * PERIOD, 1), (2.5 * PERIOD + edge, -1)]


@pytest.mark.parametrize("text", ["", "{", "{\"rc_products_s\": {}}", "{\"rc_products_s\": {\"integrator1\": -1e-7}}",
                                  "{\"rc_products_s\": {\"integrator1\": \"1e-7\"}}"],
                         ids=["empty", "cut", "no key", "negative", "text"])
def test_coefficients_that_are_garbled_fail(tmp_path, text):
    path = tmp_path / "coefficients.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="integrator1"):
        pattern.first_capacitor(path, 50e3)
    with pytest.raises(ValueError, match="integrator1"):
        pattern.first_capacitor(tmp_path / "absent.json", 50e3)


def test_pattern_file_is_up_to_date(loop):
    bits = pattern.decisions(loop, 32e6, pattern.SETTLE_PERIODS + pattern.RECORD_PERIODS)
    assert pattern.render(bits, 32e6) == pattern.OUT.read_text()


def test_pattern_leaves_the_passives_to_the_include():
    text = pattern.OUT.read_text()
    assert "c1" not in text.lower()
    assert ".include ../netlist/sky130/passives.spice\n" in DECK.read_text()


RESISTORS = ("r1", "r2", "pullup1", "pullup2", "summer_load", "summer_first", "resonator_arm", "resonator_shunt")


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_decisions_do_not_follow_the_resistance_level(loop, scale):
    # The ideal loop's decisions depend on the RC products alone, so the pattern stays when every resistor scales.
    periods = pattern.SETTLE_PERIODS + pattern.RECORD_PERIODS
    given = pattern.model_passives()
    scaled = dataclasses.replace(given, **{name: getattr(given, name) * scale for name in RESISTORS})
    assert pattern.decisions(loop, 32e6, periods, scaled) == pattern.decisions(loop, 32e6, periods, given)


@pytest.mark.parametrize("text", [None, "", "kit = \"sky130\"\n[values]\nr1 = 1e5\n", "kit = \"nokit\"\n"],
                         ids=["absent", "empty", "short", "wrong kit"])
def test_passives_that_are_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "passives.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match="passives.toml"):
        pattern.model_passives(path)


# the deck in ngspice

def run_deck(tmp_path, netlist):
    # spice.run runs the deck in a folder of its own, so the includes go in by their full paths
    assert ".include integrator_step_pattern.inc\n" in DECK.read_text()
    deck = test_opamp_sim.bench_copy(DECK, tmp_path)
    _, files = spice.run(deck, "tt", [netlist], files=[measure.WAVEFORMS, measure.PARAMETERS])
    return measure.figures(files[measure.WAVEFORMS], files[measure.PARAMETERS])


def test_deck_reads_figures_on_the_schematic(tmp_path):
    values = run_deck(tmp_path, NETLIST)
    assert set(values) == {"vg_excursion_mv", "vg_cm_excursion_mv", "charge_error_pct"}
    for name, value in values.items():
        assert math.isfinite(value) and value > 0, name


@pytest.mark.xfail(strict=True, reason="the study's figures run its model at the behavioural.Passives() defaults "
                   "(50 kOhm, no resonator path) while the bench takes the passives include, so the charge errors part")
def test_deck_with_a_one_pole_opamp_agrees_with_the_model(tmp_path, loop):
    values = run_deck(tmp_path, CASES / "opamp_one_pole.spice")
    given = drive(loop)
    ideal = study.first_integrator(given, behavioural.OpAmp())
    model = study.figures(given, ONE_POLE, ideal, pattern.SETTLE_PERIODS, pattern.RECORD_PERIODS)
    assert values["vg_excursion_mv"] == pytest.approx(model["vg_excursion_mv"], rel=EXCURSION_AGREEMENT)
    assert abs(values["charge_error_pct"] - model["charge_error_pct"]) < CHARGE_AGREEMENT_PCT


def test_deck_with_a_one_pole_opamp_agrees_with_the_model_at_the_include(tmp_path, loop):
    values = run_deck(tmp_path, CASES / "opamp_one_pole.spice")
    include = ROOT / "netlist/sky130/passives.spice"

    def value(name):
        return test_opamp_sim.include_parameter(include, name)

    assert value("rdac") == value("r1")

    # The bench puts the resonator's common-mode path, two arms to vdd/2, on each virtual ground,
    # which the study's model lacks. In parallel with the pull-up it adds the same conductance,
    # and only the common mode at rest moves.
    pullup = 1 / (1 / value("rpu1") + 1 / (2 * value("rt")))
    passives = behavioural.Passives(r1=value("r1"), r2=value("r2"), pullup1=pullup, pullup2=value("rpu2"))
    given = dataclasses.replace(drive(loop), c1=value("c1"))
    ideal = study.first_integrator(given, behavioural.OpAmp(), passives)
    run = study.first_integrator(given, ONE_POLE, passives)

    period = 1 / given.fs_hz
    instants = measure.sampling_instants(pattern.SETTLE_PERIODS * period, period, pattern.RECORD_PERIODS)
    excursion = 1e3 * measure.excursion(run.time, run.vg, instants[0], instants[-1])
    pulse = given.vdd / value("rdac") * period
    charge, _ = measure.worst(measure.charge_errors(run.time, run.vc, ideal.vc, instants, given.c1, pulse))
    assert values["vg_excursion_mv"] == pytest.approx(excursion, rel=EXCURSION_AGREEMENT)
    assert abs(values["charge_error_pct"] - 100 * charge) < CHARGE_AGREEMENT_PCT
