"""The hand calculation and the input common-mode window against ngspice on the schematic."""

import functools
import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from loopsizer import opamp, spice

NETLIST = "netlist/sky130/opamp.spice"
SECOND_NETLIST = "netlist/sky130/opamp2.spice"
SUMMER_NETLIST = "netlist/sky130/summer.spice"
# the op-amps of the opamp_ac bench in the order it prints them
AC_CELLS = ("opamp", "opamp2", "summer")
# the benches that take their resistors and capacitors from the passives include
INCLUDING = ("benches/opamp_ac.sp", "benches/opamp_cmloop.sp", "benches/opamp_cmstep.sp", "benches/opamp_vx.sp",
             "benches/integrator_step.sp", "benches/summer_startup.sp", "benches/sg13g2/opamp_ac.sp")
SIZING = "sizing/sky130/opamp.toml"
DESIGN = "sizing/sky130/opamp_design.toml"
SATURATION_MARGIN = 0.05
CM_STEP_V = 0.05
CM_OVERSHOOT = 0.15
CM_ERROR_V = 0.01
CM_PHASE_MARGIN = 60
CM_LOOP_GAIN_DB = 40


@pytest.fixture(autouse=True)
def at_root(monkeypatch, request):
    monkeypatch.chdir(request.config.rootpath)


# benches in a folder of their own

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def bench_text(path):
    """A bench's text with each relative include made absolute against the bench's folder, where signoff finds it."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            target = (path.parent / match.group(1)).resolve()
            if not target.is_file():
                raise FileNotFoundError(f"{path}: included {match.group(1)} is not a file")
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def include_parameter(path, name):
    """One parameter of a passives include as a number; a missing or doubled one fails."""
    found = re.findall(rf"(?:^|\s){re.escape(name)}=(\S+)", "\n".join(
        line for line in Path(path).read_text().splitlines() if line.lower().startswith(".param")))
    if len(found) != 1:
        raise ValueError(f"{path}: {name} is set {len(found)} times, not once")
    return float(found[0])


def bench_copy(path, folder):
    """The bench written into `folder` with its includes made absolute, for spice.run's own folder."""
    copy = Path(folder) / Path(path).name
    copy.write_text(bench_text(path))
    return copy


def test_bench_copy_finds_includes_beside_the_bench(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "values.inc").write_text(".param r1=1k\n")
    bench = tmp_path / "benches/deck.sp"
    bench.write_text("* deck\n.include ../values.inc\n.end\n")
    assert f".include {tmp_path / 'values.inc'}\n" in bench_text(bench)
    bench.write_text("* deck\n.include values.inc\n.end\n")
    with pytest.raises(FileNotFoundError, match="values.inc"):
        bench_text(bench)


def test_include_parameter_is_read_once(tmp_path):
    include = tmp_path / "passives.spice"
    include.write_text("* r1=9\n.param r1=143222 rdac=1e+06\n.param c1=1.13e-12\n")
    assert include_parameter(include, "rdac") == 1e6
    assert include_parameter(include, "r1") == 143222
    for text in (".param r1=1\n", ".param rdac=1 rdac=2\n", ".param rdac=one\n"):
        include.write_text(text)
        with pytest.raises(ValueError):
            include_parameter(include, "rdac")


@pytest.mark.parametrize("bench", INCLUDING)
def test_bench_takes_its_passives_from_the_include(bench):
    kit = "sg13g2" if "/sg13g2/" in bench else "sky130"
    included = [INCLUDE.match(line).group(1) for line in Path(bench).read_text().splitlines() if INCLUDE.match(line)]
    found = [(Path(bench).parent / name).resolve() for name in included if name.endswith("passives.spice")]
    assert found == [Path(f"netlist/{kit}/passives.spice").resolve()]
    include = Path(f"netlist/{kit}/passives.spice").read_text()
    names = set(re.findall(r"(\w+)=", include))
    assert {"r1", "c1", "cvg1", "vx_fraction"} <= names
    defined = set()
    for line in Path(bench).read_text().splitlines():
        if line.lower().startswith(".param"):
            defined |= set(re.findall(r"(\w+)\s*=", line))
    assert not defined & names, f"{bench} sets {sorted(defined & names)} itself"


@functools.lru_cache(maxsize=None)
def ac(corner):
    """Each op-amp's figures in the bench's order, with the first op-amp's Vx, from one run at a corner."""
    with tempfile.TemporaryDirectory(prefix="opamp_ac-") as folder:
        deck = bench_copy("benches/opamp_ac.sp", folder)
        output, _ = spice.run(deck, corner, [NETLIST, SECOND_NETLIST, SUMMER_NETLIST])
    found = opamp.figures_each(output, ["gain_db", "ugf_mhz", "pm_deg"], len(AC_CELLS))
    found[0].update(opamp.figures(output, ["vx_v"]))
    return found


@pytest.mark.parametrize("cell", AC_CELLS)
def test_hand_calculation_against_ac(cell):
    hand = opamp.hand(f"sizing/sky130/{cell}.toml", f"sizing/sky130/{cell}_design.toml")
    simulated = ac("tt")[AC_CELLS.index(cell)]
    assert opamp.agree(10 ** (hand["gain_db"] / 20), 10 ** (simulated["gain_db"] / 20), 0.2), cell
    assert opamp.agree(hand["ugf_mhz"], simulated["ugf_mhz"], 0.2), cell


def window(corner, tmp_path):
    deck = bench_copy("benches/opamp_vx.sp", tmp_path)
    _, files = spice.run(deck, corner, [NETLIST], files=["vx.dat"])
    data = np.loadtxt(files["vx.dat"].splitlines())
    return opamp.vx_window(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], SATURATION_MARGIN)


def test_bench_virtual_ground_inside_the_window_at_ss_cold(tmp_path):
    low, high = window("ss_cold", tmp_path)
    vx = ac("ss_cold")[0]["vx_v"]
    assert low < vx < high, f"Vx {vx:.3f} V outside {low:.3f} to {high:.3f} V"


def as_opamp(cell, tmp_path):
    """The cell's netlist with its subcircuit named opamp, the name that opamp_cmstep instantiates."""
    if cell == "opamp":
        return NETLIST
    source = {"opamp2": SECOND_NETLIST, "summer": SUMMER_NETLIST}[cell]
    text = re.sub(rf"^\.subckt {cell} ", ".subckt opamp ", Path(source).read_text(), count=1, flags=re.M)
    text = re.sub(rf"^\.ends {cell}$", ".ends opamp", text, count=1, flags=re.M)
    renamed = tmp_path / f"{cell}_as_opamp.spice"
    renamed.write_text(text)
    return str(renamed)


# Each op-amp in the first integrator's network; the summer's own resistive network has no step bench.
@pytest.mark.parametrize("cell", ["opamp", "opamp2", "summer"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_common_mode_step_settles(corner, cell, tmp_path):
    output, _ = spice.run(bench_copy("benches/opamp_cmstep.sp", tmp_path), corner, [as_opamp(cell, tmp_path)])
    cm = opamp.figures(output, ["cm_start", "cm_peak", "cm_final"])
    vdd = spice.CORNERS[corner]["vdd"]
    assert abs(cm["cm_start"] - vdd / 2) < CM_ERROR_V
    assert abs(cm["cm_final"] - (vdd / 2 + CM_STEP_V)) < CM_ERROR_V
    assert opamp.overshoot(cm["cm_start"], cm["cm_final"], cm["cm_peak"]) < CM_OVERSHOOT


def cm_loop(corner, tmp_path, cell="opamp"):
    broken = tmp_path / "opamp_broken.spice"
    netlist = {"opamp": NETLIST, "opamp2": SECOND_NETLIST, "summer": SUMMER_NETLIST}[cell]
    broken.write_text(opamp.break_cmfb(Path(netlist).read_text(), cell))
    output, _ = spice.run(bench_copy("benches/opamp_cmloop.sp", tmp_path), corner, [broken])
    return opamp.figures(output, ["cm_loop_db", "cm_crossover_mhz", "cm_pm_deg"])


@pytest.mark.parametrize("cell", ["opamp", "opamp2", "summer"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_common_mode_loop_margin(corner, cell, tmp_path):
    loop = cm_loop(corner, tmp_path, cell)
    assert loop["cm_loop_db"] > CM_LOOP_GAIN_DB, f"{cell}: common-mode loop gain {loop['cm_loop_db']:.1f} dB"
    assert loop["cm_pm_deg"] > CM_PHASE_MARGIN, f"{cell}: common-mode phase margin {loop['cm_pm_deg']:.1f} deg"


def test_common_mode_crossover_against_hand_calculation(tmp_path):
    hand = opamp.hand(SIZING, DESIGN)
    assert opamp.agree(hand["cm_crossover_mhz"], cm_loop("tt", tmp_path)["cm_crossover_mhz"], 0.3)
