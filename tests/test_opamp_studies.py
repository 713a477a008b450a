"""Inputs of the folded-cascode, op-amp crossing and summer start-up studies, without ngspice."""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PASSIVES = ROOT / "netlist/sky130/passives.spice"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


folded = _load("folded_cascode_study", ROOT / "studies/folded_cascode/run.py")
crossing = _load("opamp_crossing_study", ROOT / "studies/opamp_crossing/run.py")
decks = _load("decks", ROOT / "studies/summer_startup/decks.py")
analyse = _load("summer_startup_analyse", ROOT / "studies/summer_startup/analyse.py")

BENCH_HEAD = """* made-up bench
.include {include}
.param vx={{vx_fraction*vdd}}
xdut inp inn outp outn mid ibias vdd_opamp 0 opamp
r2p outp vxref {{r2}}
r2n outn vxref {{r2}}
ra1p outp vxref {{ra1}}
ra1n outn vxref {{ra1}}
c1p outp vg1p {{c1}}
"""


def made_bench(folder, include="values.inc", tail="* second integrator's op-amp\nxdut2 a b c d e f g 0 opamp2\n"):
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "values.inc").write_text(".param r2=150000 ra1=100000 c1=1e-12 vx_fraction=0.6\n")
    bench = folder / "benches/deck.sp"
    bench.write_text(BENCH_HEAD.format(include=include and f"../{include}") + tail)
    return bench


# folded cascode

def test_first_part_of_the_committed_bench():
    part, included = folded.first_part()
    assert f".include {PASSIVES.resolve()}" in part.splitlines()
    assert len(re.findall(r"^xdut ", part, flags=re.M)) == 1
    assert not re.search(r"^x(dut2|summer) ", part, flags=re.M)
    parameters = folded.include_parameters(included, PASSIVES)
    assert folded.load_resistance(parameters, PASSIVES) < min(parameters["r2"], parameters["ra1"])


def test_first_part_of_a_made_up_bench(tmp_path):
    part, included = folded.first_part(made_bench(tmp_path))
    assert f".include {(tmp_path / 'values.inc').resolve()}" in part
    assert "xdut2" not in part
    assert folded.include_parameters(included, "values.inc")["ra1"] == 100e3


@pytest.mark.parametrize("garble", ["no marker", "load line missing", "include missing", "no include",
                                    "control first"])
def test_first_part_refuses_a_garbled_bench(tmp_path, garble):
    bench = made_bench(tmp_path)
    text = bench.read_text()
    if garble == "no marker":
        text = text.replace("* second integrator's op-amp\n", "")
    elif garble == "load line missing":
        text = text.replace("ra1n outn vxref {ra1}\n", "")
    elif garble == "include missing":
        text = text.replace("../values.inc", "../other.inc")
    elif garble == "no include":
        text = re.sub(r"^\.include .*\n", "", text, flags=re.M)
    else:
        text = text.replace(".param vx", ".control\n.endc\n.param vx")
    bench.write_text(text)
    with pytest.raises(folded.StudyError):
        folded.first_part(bench)


def test_include_parameters_refuse_garbled_lines():
    assert folded.include_parameters("* r1=9\n.param r1=143222 rdac=1e+06\n", "x") == {"r1": 143222, "rdac": 1e6}
    for text in (".param r1=1 r1=2\n", ".param r1=one\n", ".param r1=150k\n", ".param r1\n"):
        with pytest.raises(folded.StudyError):
            folded.include_parameters(text, "x")


def test_load_resistance_is_both_input_resistors_in_parallel():
    assert folded.load_resistance({"r2": 150e3, "ra1": 100e3}, "x") == pytest.approx(60e3)
    assert folded.load_resistance({"r2": 100e3, "ra1": 150e3}, "x") == pytest.approx(60e3)
    with pytest.raises(folded.StudyError, match="ra1"):
        folded.load_resistance({"r2": 150e3}, "x")


def test_unloaded_deck_drops_exactly_the_resistive_load(tmp_path):
    part, _ = folded.first_part(made_bench(tmp_path))
    loaded = folded.deck(part, "opamp_fc", {}, True)
    unloaded = folded.deck(part, "opamp_fc", {}, False)
    for name in folded.LOAD_LINES:
        assert re.search(rf"^{name} ", loaded, flags=re.M)
        assert not re.search(rf"^{name} ", unloaded, flags=re.M)
    assert "c1p outp vg1p" in unloaded
    assert re.search(r"^xdut .* 0 opamp_fc$", unloaded, flags=re.M)


def test_budget_below_three_mirror_fingers_fails():
    with pytest.raises(folded.StudyError, match="fewer than three"):
        folded.size({}, 19.9e-6)


def test_budget_is_rounded_down_to_whole_fingers():
    if not (ROOT / "build/gmid/sky130_nmos_tt.pkl").is_file():
        pytest.fail("build/gmid holds no tables; make gmid builds them")
    tables = {polarity: folded.gmid.open_table("sky130", polarity, "tt", folder=ROOT / "build/gmid")
              for polarity in ("nmos", "pmos")}
    devices, _ = folded.size(tables, 177.5e-6)
    assert folded.IBIAS + 2 * devices["source"].current == pytest.approx(175e-6)
    assert devices["tail"].current + 2 * devices["sink"].current == pytest.approx(170e-6)


# op-amp crossing, the record of the hand-sized op-amp

def test_crossing_study_edits_both_sides_of_the_recorded_netlist():
    netlist = crossing.recorded(crossing.NETLIST)
    edited = crossing.sized(netlist, **crossing.BEFORE, extra_c1="50f")
    assert len(re.findall(r"^XM[56] .* W=4 L=0.5 ", edited, flags=re.M)) == 2
    assert len(re.findall(r"^XM[78] .* m=11$", edited, flags=re.M)) == 2
    assert len(re.findall(r"^XRZ[12] .* L=16$", edited, flags=re.M)) == 2
    assert len(re.findall(r"^XCC[12] .* W=18 L=18$", edited, flags=re.M)) == 2
    assert edited.count("CX") == 2 and edited.rstrip().endswith(".ends opamp")


def test_crossing_study_stops_on_an_edit_that_misses():
    with pytest.raises(SystemExit):
        crossing.sized("XM5 outp d1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 m=2\n", driver=(4, 0.5))
    with pytest.raises(SystemExit):
        crossing.sized("* no subcircuit end\n", extra_c1="50f")


def test_crossing_study_stops_without_the_recorded_file():
    with pytest.raises(SystemExit, match="nokit"):
        crossing.recorded("netlist/nokit/opamp.spice")


# summer start-up

def test_startup_pair_is_taken_out_of_the_summer():
    text = (ROOT / "netlist/sky130/summer.spice").read_text()
    bare = decks.without_startup(text)
    assert not re.search(r"^XMS[12] ", bare, flags=re.M)
    assert len(bare.splitlines()) == len(text.splitlines()) - 2
    assert ".subckt summer " in bare


@pytest.mark.parametrize("change", ["one missing", "one doubled"])
def test_summer_without_both_startup_devices_stops(change):
    text = (ROOT / "netlist/sky130/summer.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMS2 "))
    text = text.replace(line + "\n", "" if change == "one missing" else line + "\n" + line + "\n")
    with pytest.raises(SystemExit):
        decks.without_startup(text)


def test_startup_decks_take_the_benchs_passives():
    assert decks.passives() == PASSIVES.resolve()


@pytest.mark.parametrize("includes", [[], ["../values.inc"], ["../passives.spice", "../passives.spice"]])
def test_startup_decks_refuse_a_bench_without_one_passives_file(tmp_path, includes):
    (tmp_path / "benches").mkdir()
    bench = tmp_path / "benches/deck.sp"
    bench.write_text("* deck\n" + "".join(f".include {name}\n" for name in includes) + ".end\n")
    with pytest.raises(SystemExit):
        decks.passives(bench)


def test_startup_deck_builds_the_summers_network():
    stress = decks.deck("stress_inputs_low", "b", "ss_cold", include=PASSIVES, **decks.STRESS["stress_inputs_low"])
    assert f".include {PASSIVES}" in stress
    assert "rpup xp vdd {rspu}" in stress and "rsfp xp outn {rsf}" in stress
    for name in ("ra0ap", "rkbap", "ra1p", "ra2p"):
        assert re.search(rf"^{name} (0 \S+|xp 0) ", stress, flags=re.M), name
    loose = decks.deck("stress_no_pullup", "b", "ss_cold", include=PASSIVES, **decks.STRESS["stress_no_pullup"])
    assert "rpup" not in loose and "* no pull-ups" in loose
    assert "rpup xp vdd {3*rspu}" in decks.deck("x", "b", "ss_cold", include=PASSIVES,
                                                **decks.STRESS["stress_pullup_3x"])


def test_analysis_needs_the_runs_record(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "SOURCE", tmp_path / "source.txt")
    with pytest.raises(SystemExit, match="run.py"):
        analyse.source()
    (tmp_path / "source.txt").write_text("revision abc\nop-amp netlist/sky130/summer.spice\n")
    with pytest.raises(SystemExit, match="passives"):
        analyse.source()
    (tmp_path / "source.txt").write_text("revision abc\nop-amp x\npassives y\n")
    assert analyse.source()["passives"] == "y"
