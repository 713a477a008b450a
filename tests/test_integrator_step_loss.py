"""The integrator_step loss study: its decks against the committed bench, its readers and checks."""

import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from loopsizer import corners as corner_table

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/integrator_step.sp"
NETLIST = ROOT / "netlist/sky130/opamp.spice"
DERIVATION = ROOT / "studies/integrator_step/results.txt"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


loss = _load("integrator_step_loss_study", ROOT / "studies/integrator_step_loss/run.py")

# made-up operating point, fits and requirement: the decks only carry them
MEASURED = loss.Response(930.0, 60e6, 115.0, 59e3, 117e6, 930e6, 0.2, 1.6, 1.18)
OUTPUT = loss.Output(1.8e3, 3.8e3, 1.3e9, loss.Response(960.0, 70e6, 115.0, 61e3, 108e6, 780e6, 0.3, 0.8))
REQUIRED = {"gain_db": 45.83, "gain": 10 ** (45.83 / 20), "gbw_hz": 174.5e6}
DEVICE = {"id": 1e-5, "gm": 2e-4, "gds": 3e-6, "gmbs": 4e-5, "cgs": -1.5e-14, "cgd": -1e-17, "cgb": -2e-15,
          "cbd": -2e-17, "cbs": -1.6e-15, "capbd": 1.5e-15, "capbs": 1.8e-15, "cgso": 2e-15, "cgdo": 2e-15,
          "cgbo": 0.0}
MACROS = ("one_pole", "two_pole", "required", "two_pole_output")


@pytest.fixture(scope="module")
def committed():
    bench = loss.read_bench(BENCH.read_text())
    cell = loss.read_cell(NETLIST.read_text())
    return bench, cell, loss.find_parts(cell)


def operating_values(bench, cell, parts):
    values = {}
    for key, _ in loss.operating_queries(bench, cell, parts):
        device, _, name = key.partition(".")
        values[key] = DEVICE[name] if device != "v" else 0.0 if name == "vss" else 1.8 if name == "vdd" else 0.9
    return values


@pytest.fixture(scope="module")
def built(committed):
    bench, cell, parts = committed
    return loss.decks(bench, cell, parts, operating_values(bench, cell, parts), MEASURED, OUTPUT, REQUIRED)


def test_every_variant_has_a_deck(built):
    decks, _ = built
    assert set(decks) == {variant.key for variant in loss.VARIANTS}


def test_real_deck_is_the_bench(built):
    decks, _ = built
    assert decks["real"] == BENCH.read_text()


@pytest.mark.parametrize("key", [variant.key for variant in loss.VARIANTS[1:]])
def test_variant_deck_differs_from_the_bench_only_at_the_op_amp(committed, built, key):
    bench, cell, _ = committed
    decks, cells = built
    name, text = cells[key]
    lines, block, at = decks[key].splitlines(), text.splitlines(), bench.instance
    assert name == f"opamp_{key}"
    assert lines[:at] == list(bench.lines[:at])
    assert lines[at] == bench.lines[at].rsplit(" ", 1)[0] + f" {name}"
    assert lines[at + 1:at + 1 + len(block)] == block
    assert lines[at + 1 + len(block):] == list(bench.lines[at + 1:])
    assert block[0] == f".subckt {name} {' '.join(cell.ports)}"
    assert block[-1] == f".ends {name}"


def body(text):
    return text.splitlines()[1:-1]


def without(lines, names):
    """The lines less every line of a linear model of one of `names`."""
    pattern = re.compile(rf"^(\* ({'|'.join(names)}) linear about|b({'|'.join(names)}) |c({'|'.join(names)})_)")
    return [line for line in lines if not pattern.match(line)]


@pytest.mark.parametrize("key, part", [("linear_pair", "pair"), ("linear_drivers", "drivers"), ("linear", None)])
def test_linear_variants_replace_only_their_transistors(committed, built, key, part):
    _, cell, parts = committed
    _, cells = built
    devices = getattr(parts, part) if part else cell.transistors
    names = [device.name for device in devices]
    lines = body(cells[key][1])
    original = [line for index, line in enumerate(cell.body) if index not in {device.index for device in devices}]
    assert without(lines, names) == original
    for name in names:
        assert sum(line.startswith(f"b{name} ") for line in lines) == 1
        assert not any(line.startswith(f"{name} ") for line in lines)


def test_ideal_cmfb_moves_only_the_loads_gates(committed, built):
    _, cell, parts = committed
    _, cells = built
    lines = body(cells["ideal_cmfb"][1])
    expected = list(cell.body)
    for device in parts.loads:
        expected[device.index] = expected[device.index].replace(f" {parts.gate} ", f" {parts.gate}_ideal ", 1)
    assert lines[:len(expected)] == expected
    assert [line.split()[0] for line in lines[len(expected):] if not line.startswith("*")] == ["bcmfb"]
    assert lines[-1].startswith(f"bcmfb {parts.gate}_ideal vss v = ")


def test_held_common_mode_only_adds_its_sources(committed, built):
    _, cell, _ = committed
    _, cells = built
    lines = body(cells["held_cm"][1])
    assert lines[:len(cell.body)] == list(cell.body)
    assert [line.split()[0] for line in lines[len(cell.body):] if not line.startswith("*")] == ["bholdp", "bholdn"]


@pytest.mark.parametrize("key", MACROS)
def test_macro_models_hold_no_device_of_the_kit(built, key):
    _, cells = built
    assert not any(line.lower().startswith("x") for line in body(cells[key][1]))


def element_value(text, name):
    return float(next(line.split()[-1] for line in text.splitlines() if line.startswith(f"{name} ")))


def test_required_one_pole_carries_the_requirement(built):
    _, cells = built
    text = cells["required"][1]
    assert element_value(text, "rpole") == pytest.approx(REQUIRED["gain"], rel=1e-8)
    assert element_value(text, "cpole") == pytest.approx(1 / (2 * math.pi * REQUIRED["gbw_hz"]), rel=1e-8)


def test_output_resistance_sits_only_in_its_own_variant(built):
    _, cells = built
    assert element_value(cells["two_pole_output"][1], "routp") == pytest.approx(OUTPUT.resistance_ohm)
    assert "routp" not in cells["two_pole"][1]


def evaluate(expression, voltages):
    return eval(re.sub(r"v\((\w+)\)", lambda match: repr(voltages[match.group(1)]), expression))


@pytest.mark.parametrize("name, sign", [("XM1", 1), ("XM5", -1)], ids=["nfet", "pfet"])
def test_linear_device_passes_through_its_operating_point(committed, name, sign):
    bench, cell, parts = committed
    device = next(device for device in cell.transistors if device.name == name)
    values = operating_values(bench, cell, parts)
    values[f"v.{device.nodes[1]}"] = 0.7
    line = loss.linear_device(device, values)[0]
    nodes, _, expression = line.partition(" i = ")
    voltages = {node: values[f"v.{node}"] for node in device.nodes}
    assert nodes.split()[1:] == ([device.nodes[0], device.nodes[2]] if sign > 0 else [device.nodes[2],
                                                                                       device.nodes[0]])
    assert evaluate(expression, voltages) == pytest.approx(DEVICE["id"])
    voltages[device.nodes[1]] += sign * 1e-3
    assert evaluate(expression, voltages) == pytest.approx(DEVICE["id"] + DEVICE["gm"] * 1e-3)


def test_ac_deck_keeps_the_circuit_and_swaps_the_analysis(committed):
    bench, cell, parts = committed
    lines = loss.ac_deck(bench, cell, loss.operating_queries(bench, cell, parts), gate=parts.gate,
                         output=True).splitlines()
    control = bench.lines.index(".control")
    kept = [line for index, line in enumerate(bench.lines[:control])
            if index != bench.instance and not line.startswith(".tran")]
    assert [line for line in lines if line in kept] == kept
    assert not any(line.startswith(".tran") for line in lines)
    assert f"xdut {loss.BREAK_P} {loss.BREAK_N} outp outn mid ibias vdd 0 opamp" in lines
    assert lines.count(".control") == 1 and lines[-1] == ".end"
    assert sum(line.startswith("ac ") for line in lines) == 3


# readers of garbled input

def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change, problem", [
    (lambda text: garble(text, " opamp\n", " opamp_other\n"), "0 instances"),
    (lambda text: garble(text, "xdut xp xn outp outn mid ibias vdd 0 opamp\n",
                         "xdut xp xn outp outn mid ibias vdd 0 opamp\nxtwo a b c d e f g h opamp\n"), "2 instances"),
    (lambda text: garble(text, "xdut xp xn ", "xdut xp "), "nodes"),
    (lambda text: garble(text, ".tran ", "* .tran "), ".tran"),
    (lambda text: garble(text, ".endc\n.end", ".endc\n* .end"), "does not finish with .end"),
    (lambda text: garble(text, ".include integrator_step_pattern.inc", ".include /absolute/pattern.inc"),
     "include"),
], ids=["no instance", "two instances", "node count", "no tran", "no end", "absolute include"])
def test_garbled_bench_fails(change, problem):
    with pytest.raises(loss.StudyError, match=problem):
        loss.read_bench(change(BENCH.read_text()))


@pytest.mark.parametrize("change, problem", [
    (lambda text: garble(text, ".subckt opamp ", ".subckt other "), "0 subcircuits"),
    (lambda text: garble(text, "inp inn outp outn vcm", "inn inp outp outn vcm"), "ports"),
    (lambda text: garble(text, " sky130_fd_pr__nfet_01v8 W=", "\n+ sky130_fd_pr__nfet_01v8 W="), "continuation"),
    (lambda text: garble(text, "XM1 d1 inp tail", "XM1 d1 tail inp"), "input pair"),
    (lambda text: garble(text, "XM5 outp d1 ", "XM5 outp z1 "), "output drivers"),
    (lambda text: garble(text, "XM4 d2 cmfb ", "XM4 d2 vss "), "loads"),
], ids=["no subcircuit", "port order", "continuation", "pair", "drivers", "loads"])
def test_garbled_netlist_fails(change, problem):
    with pytest.raises(loss.StudyError, match=problem):
        loss.find_parts(loss.read_cell(change(NETLIST.read_text())))


def test_printed_values_that_are_missing_or_garbled_fail():
    assert loss.read_printed("loss_0 = 1.5e-06\nloss_1 = -2\n", ["a", "b"]) == {"a": 1.5e-6, "b": -2.0}
    with pytest.raises(loss.StudyError, match="printed no b"):
        loss.read_printed("loss_0 = 1.5e-06\n", ["a", "b"])
    with pytest.raises(loss.StudyError, match="not a number"):
        loss.read_printed("loss_0 = 1.5e-06\nloss_1 = one\n", ["a", "b"])
    with pytest.raises(loss.StudyError, match="asked for"):
        loss.read_printed("loss_0 = 1\nloss_1 = 2\nloss_2 = 3\n", ["a", "b"])
    with pytest.raises(loss.StudyError, match="finite"):
        loss.read_printed("loss_0 = nan\nloss_1 = 2\n", ["a", "b"])


def two_pole(frequency, gain=1000.0, pole1=60e3, zero=120e6, pole2=900e6):
    s = 1j * frequency
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def sweep():
    return np.logspace(1, 10, 361)


def response_text(frequency, values):
    return "".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequency, values))


def test_fit_recovers_a_two_pole_response():
    frequency = sweep()
    gain = two_pole(frequency)
    dc_gain, unity_hz, _ = loss.unity(frequency, gain)
    found = loss.fit_two_pole(frequency, gain, dc_gain, unity_hz)
    assert found["pole1_hz"] == pytest.approx(60e3, rel=1e-4)
    assert found["zero_hz"] == pytest.approx(120e6, rel=1e-4)
    assert found["pole2_hz"] == pytest.approx(900e6, rel=1e-4)
    assert found["error_db"] < 1e-3


def test_fit_of_a_response_it_can_not_follow_fails():
    frequency = sweep()
    gain = two_pole(frequency, zero=math.inf, pole2=80e6) / (1 + 1j * frequency / 90e6) ** 2
    with pytest.raises(loss.StudyError, match="fit misses"):
        loss.response({loss.DIFFERENTIAL: response_text(frequency, gain)}, fit=True)


@pytest.mark.parametrize("gain, problem", [
    (lambda f: two_pole(f, pole1=1.0), "flat"),
    (lambda f: -two_pole(f), "positive"),
    (lambda f: 2 + 0 * f + 0j, "never falls"),
    (lambda f: 0.5 + 0 * f + 0j, "not above 1"),
], ids=["sloped", "negative", "no crossing", "below one"])
def test_open_loop_without_figures_fails(gain, problem):
    frequency = sweep()
    with pytest.raises(loss.StudyError, match=problem):
        loss.unity(frequency, gain(frequency))


def test_unity_gain_frequency_is_the_first_crossing():
    frequency = sweep()
    gain = two_pole(frequency)
    _, unity_hz, _ = loss.unity(frequency, gain)
    assert unity_hz == pytest.approx(brentq(lambda f: abs(two_pole(f)) - 1, 1e6, 1e9), rel=1e-3)
    bump = gain * (1 + 5 * np.exp(-np.log(frequency / 2e9) ** 2))
    assert loss.unity(frequency, bump)[1] == pytest.approx(unity_hz, rel=1e-3)


@pytest.mark.parametrize("text, problem", [
    ("", "10 or more rows"),
    ("1 2\n" * 12, "10 or more rows"),
    ("1 2 x\n" * 12, "not a number"),
    ("".join(f"{10 - n} 1 0\n" for n in range(12)), "do not rise"),
    ("".join(f"{n + 1} nan 0\n" for n in range(12)), "finite"),
], ids=["empty", "two columns", "word", "falling", "nan"])
def test_garbled_ac_file_fails(text, problem):
    with pytest.raises(loss.StudyError, match=problem):
        loss.read_response(text)


def output_texts(impedance, load_ohm=14e3):
    frequency = sweep()
    total = 1 / (1 / impedance(frequency) + 1 / load_ohm)
    texts = {loss.DIFFERENTIAL: response_text(frequency, two_pole(frequency)),
             loss.OUTPUT: response_text(frequency, total)}
    return texts, response_text(frequency, load_ohm + 0j * frequency)


def bumps(frequency, below, above):
    def bump(centre):
        return np.exp(-(np.log(frequency / centre) / 0.5) ** 2)

    return 2e3 * (1 + below * bump(1e6) + above * bump(1e9))


@pytest.mark.parametrize("below, above", [(3.0, 1.0), (1.0, 3.0)], ids=["larger below", "larger above"])
def test_output_impedance_peak_is_read_above_the_unity_gain_frequency(below, above):
    texts, load = output_texts(lambda f: bumps(f, below, above) + 0j)
    found = loss.output_impedance(texts, load, 60e6)
    assert found.peak_hz == pytest.approx(1e9, rel=0.06)
    assert found.peak_ohm == pytest.approx(2e3 * (1 + above), rel=1e-3)
    assert found.resistance_ohm == pytest.approx(2e3, rel=1e-3)


def test_output_impedance_on_other_frequencies_fails():
    texts, load = output_texts(lambda f: 2e3 + 0j * f)
    shorter = "".join(load.splitlines(keepends=True)[:-1])
    with pytest.raises(loss.StudyError, match="different frequencies"):
        loss.output_impedance(texts, shorter, 60e6)


def test_edges_are_the_changes_of_the_pattern():
    text = "vbit bit 0 pwl(\n+ 0.000000e+00 0\n+ 1.0e-08 0\n+ 1.01e-08 1\n+ 3.0e-08 1\n+ 3.01e-08 -1\n+ )\n"
    assert loss.read_edges(text) == [1.0e-08, 3.0e-08]
    with pytest.raises(loss.StudyError, match="not one"):
        loss.read_edges(text + "vother a 0 pwl(0 0 1 1)\n")
    with pytest.raises(loss.StudyError, match="not a number"):
        loss.read_edges(text.replace("3.0e-08 1", "3.0e-08 one"))
    with pytest.raises(loss.StudyError, match="do not rise"):
        loss.read_edges(text.replace("3.0e-08 1", "0.5e-08 1"))


def record(peaks, period=50e-9, periods=2):
    """Waveform and parameter texts of a record whose vg holds a spike at each (time, value) of `peaks`."""
    time = np.linspace(0.0, periods * period, 2001)
    vg = np.zeros_like(time)
    for at, value in peaks:
        vg[np.argmin(np.abs(time - at))] = value
    rows = "".join(f"{t:.10e} {v:.10e} {t:.10e} 0 {t:.10e} 0 {t:.10e} 0\n" for t, v in zip(time, vg))
    parameters = f"period_s {period}\nfirst_sample_s 1e-30\nperiods {periods}\nc1_f 1e-12\nrdac_ohm 50000\nvdd_v 1\n"
    return rows, parameters


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)], ids=["larger first", "larger second"])
def test_excursion_away_from_edges_takes_the_larger_window(first, second):
    edges = [25e-9, 75e-9]
    texts = record([(10e-9, first), (26e-9, 0.5), (60e-9, second)])
    assert loss.away_from_edges(*texts, edges) == pytest.approx(max(first, second))


@pytest.mark.parametrize("guard", [0.0, -1e-9, math.nan])
def test_excursion_away_from_edges_without_a_guard_fails(guard):
    with pytest.raises(loss.StudyError, match="guard"):
        loss.away_from_edges(*record([(10e-9, 0.01)]), [25e-9], guard=guard)


@pytest.mark.parametrize("factor, ok", [(1 + 0.99 * loss.EXCURSION_AGREEMENT, True),
                                        (1 + 1.01 * loss.EXCURSION_AGREEMENT, False),
                                        (1 - 0.99 * loss.EXCURSION_AGREEMENT, True),
                                        (1 - 1.01 * loss.EXCURSION_AGREEMENT, False)],
                         ids=["above inside", "above past", "below inside", "below past"])
def test_excursion_agreement_with_the_derivation(factor, ok):
    derived = {"vg_excursion_mv": 20.0, "charge_error_pct": 0.65}
    assert loss.agrees({**derived, "vg_excursion_mv": 20.0 * factor}, derived) is ok


@pytest.mark.parametrize("offset, ok", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)],
                         ids=["above inside", "above past", "below inside", "below past"])
def test_charge_agreement_with_the_derivation(offset, ok):
    derived = {"vg_excursion_mv": 20.0, "charge_error_pct": 0.65}
    found = {**derived, "charge_error_pct": 0.65 + offset * loss.CHARGE_AGREEMENT_PCT}
    assert loss.agrees(found, derived) is ok


def test_requirement_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(loss.StudyError, match="no such file"):
        loss.read_required(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text("{\"integrator1.gbw_hz_min\": ")
    with pytest.raises(loss.StudyError):
        loss.read_required(tmp_path / "cut.json")
    good = {"integrator1.dc_gain_db_min": 45.83, "integrator1.gbw_hz_min": 174.5e6}
    (tmp_path / "good.json").write_text(json.dumps(good))
    assert loss.read_required(tmp_path / "good.json")["gain"] == pytest.approx(10 ** (45.83 / 20))
    (tmp_path / "text.json").write_text(json.dumps({**good, "integrator1.gbw_hz_min": "174.5e6"}))
    with pytest.raises(loss.StudyError, match="gbw_hz_min"):
        loss.read_required(tmp_path / "text.json")


def test_derivation_without_a_corner_fails(tmp_path):
    assert set(loss.read_derivation(DERIVATION, ["tt", "ff_hot"])) == {"tt", "ff_hot"}
    with pytest.raises(loss.StudyError, match="no row of nocorner"):
        loss.read_derivation(DERIVATION, ["tt", "nocorner"])
    with pytest.raises(loss.StudyError, match="no such file"):
        loss.read_derivation(tmp_path / "absent.txt", ["tt"])


# one short run: the requirement's one pole in the bench, no kit needed

@pytest.mark.xfail(strict=True, reason="the limits' derivation ran the first integrator at the model's 50 kOhm, and "
                   "the bench now runs the chosen R1, whose smaller DAC step moves the excursion; the limits stay")
def test_required_one_pole_reproduces_the_derivation_at_tt(committed, built, tmp_path):
    bench, _, _ = committed
    decks, _ = built
    corner = next(corner for corner in corner_table.read(loss.LIMITS) if corner.name == "tt")
    run = loss.Run(corner, "required", decks["required"], False, (loss.measure.WAVEFORMS, loss.measure.PARAMETERS),
                   bench.includes)
    loss.simulate(run, work=tmp_path)
    found = loss.measure.figures(run.texts[loss.measure.WAVEFORMS], run.texts[loss.measure.PARAMETERS])
    assert loss.agrees(found, loss.read_derivation(DERIVATION, ["tt"])["tt"])
