"""The hand calculation and the input common-mode window against ngspice on the schematic."""

from pathlib import Path

import numpy as np
import pytest

from loopsizer import opamp, spice

NETLIST = "netlist/sky130/opamp.spice"
SUMMER_NETLIST = "netlist/sky130/summer.spice"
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


def ac(corner):
    """The integrator op-amp's figures and the summer's, in the bench's order."""
    output, _ = spice.run("benches/opamp_ac.sp", corner, [NETLIST, SUMMER_NETLIST])
    integrator, summer = opamp.figures_each(output, ["gain_db", "ugf_mhz", "pm_deg"], 2)
    integrator.update(opamp.figures(output, ["vx_v"]))
    return integrator, summer


def test_hand_calculation_against_ac():
    for index, cell in enumerate(("opamp", "summer")):
        hand = opamp.hand(f"sizing/sky130/{cell}.toml", f"sizing/sky130/{cell}_design.toml")
        simulated = ac("tt")[index]
        assert opamp.agree(10 ** (hand["gain_db"] / 20), 10 ** (simulated["gain_db"] / 20), 0.2), cell
        assert opamp.agree(hand["ugf_mhz"], simulated["ugf_mhz"], 0.2), cell


def window(corner):
    _, files = spice.run("benches/opamp_vx.sp", corner, [NETLIST], files=["vx.dat"])
    data = np.loadtxt(files["vx.dat"].splitlines())
    return opamp.vx_window(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], SATURATION_MARGIN)


def test_bench_virtual_ground_inside_the_window_at_ss_cold():
    low, high = window("ss_cold")
    vx = ac("ss_cold")[0]["vx_v"]
    assert low < vx < high, f"Vx {vx:.3f} V outside {low:.3f} to {high:.3f} V"


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_common_mode_step_settles(corner):
    output, _ = spice.run("benches/opamp_cmstep.sp", corner, [NETLIST])
    cm = opamp.figures(output, ["cm_start", "cm_peak", "cm_final"])
    vdd = spice.CORNERS[corner]["vdd"]
    assert abs(cm["cm_start"] - vdd / 2) < CM_ERROR_V
    assert abs(cm["cm_final"] - (vdd / 2 + CM_STEP_V)) < CM_ERROR_V
    assert opamp.overshoot(cm["cm_start"], cm["cm_final"], cm["cm_peak"]) < CM_OVERSHOOT


def cm_loop(corner, tmp_path, cell="opamp"):
    broken = tmp_path / "opamp_broken.spice"
    netlist = NETLIST if cell == "opamp" else SUMMER_NETLIST
    broken.write_text(opamp.break_cmfb(Path(netlist).read_text(), cell))
    output, _ = spice.run("benches/opamp_cmloop.sp", corner, [broken])
    return opamp.figures(output, ["cm_loop_db", "cm_crossover_mhz", "cm_pm_deg"])


@pytest.mark.parametrize("cell", ["opamp", "summer"])
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_common_mode_loop_margin(corner, cell, tmp_path):
    loop = cm_loop(corner, tmp_path, cell)
    assert loop["cm_loop_db"] > CM_LOOP_GAIN_DB
    assert loop["cm_pm_deg"] > CM_PHASE_MARGIN


def test_common_mode_crossover_against_hand_calculation(tmp_path):
    hand = opamp.hand(SIZING, DESIGN)
    assert opamp.agree(hand["cm_crossover_mhz"], cm_loop("tt", tmp_path)["cm_crossover_mhz"], 0.3)
