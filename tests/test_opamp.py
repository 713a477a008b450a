import math
import tomllib

import numpy as np
import pytest

from loopsizer import opamp

SIZING = "sizing/sky130/opamp.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch, request):
    monkeypatch.chdir(request.config.rootpath)


def test_mirror_currents():
    from loopsizer import render
    _, _, sizes = render.load(SIZING)
    branch = opamp.currents(sizes, 5e-6)
    design = tomllib.loads(open("sizing/sky130/opamp_design.toml").read())
    assert branch["tail"] == pytest.approx(design["currents"]["tail_ua"] * 1e-6)
    assert branch["sink"] == pytest.approx(design["currents"]["sink_ua"] * 1e-6)
    assert branch["total"] == pytest.approx(design["search"]["current_ua"] * 1e-6)


def test_unreadable_design_point(tmp_path, unreadable):
    spoil, problem = unreadable
    design = tmp_path / "opamp_design.toml"
    spoil(design)
    with pytest.raises(opamp.MeasureError) as caught:
        opamp.hand(SIZING, design)
    assert str(caught.value) == f"{design}: {problem}"
    assert list(tmp_path.iterdir()) == [design]


HAND_SIZING = "tests/cases/opamp/hand_sizing.toml"
HAND_DESIGN = "tests/cases/opamp/hand_design.toml"


@pytest.mark.parametrize("old, new, key", [
    ("ibias_a = 5e-6\n", "", "ibias_a"),
    ("rnext_ohm = 50e3", 'rnext_ohm = "50k"', "load.rnext_ohm"),
    ("driver = 14.5\n", "", "gm_id.driver"),
    ("sink = 0.097", "sink = -0.097", "gds_id.sink"),
    ("[kit]", "[kits]", "kit"),
    ("pair_cgg_f = 0.1e-12", "pair_cgg_f = 0", "cmfb.pair_cgg_f"),
])
def test_malformed_design_point(tmp_path, old, new, key):
    text = open(HAND_DESIGN).read()
    assert old in text
    design = tmp_path / "opamp_design.toml"
    design.write_text(text.replace(old, new, 1))
    with pytest.raises(opamp.MeasureError, match=f"^{design}: {key}: "):
        opamp.hand(HAND_SIZING, design)


def test_resistor_against_the_kit_formula():
    kit = {"res_high_po_ohm_sq": 325, "res_high_po_dl_um": 0.247, "res_high_po_head_ohm_um": 345.8}
    single = opamp.resistor_ohm({"w": 0.69, "l": 16.0, "segments": 1}, kit)
    assert single == pytest.approx(325 * 16.247 / 0.69 + 345.8 / 0.69)
    assert opamp.resistor_ohm({"w": 0.69, "l": 16.0, "segments": 3}, kit) == pytest.approx(3 * single)


def test_figures_takes_the_last_value():
    text = "gain_db = 40\nnoise\ngain_db             =  6.03e+01\nugf_mhz = 56.5\n"
    assert opamp.figures(text, ["gain_db", "ugf_mhz"]) == {"gain_db": 60.3, "ugf_mhz": 56.5}


def test_figures_takes_the_last_value_when_it_is_the_smaller():
    assert opamp.figures("gain_db = 60.3\ngain_db = 40\n", ["gain_db"]) == {"gain_db": 40.0}


def test_figures_missing():
    with pytest.raises(opamp.MeasureError, match="ugf_mhz"):
        opamp.figures("gain_db = 60\n", ["gain_db", "ugf_mhz"])


def test_figures_garbled():
    with pytest.raises(opamp.MeasureError, match="gain_db"):
        opamp.figures("gain_db = 6.0x1\n", ["gain_db"])


def test_figures_not_finite():
    with pytest.raises(opamp.MeasureError):
        opamp.figures("gain_db = nan\n", ["gain_db"])


@pytest.mark.parametrize("measured, inside", [(80.01, True), (79.99, False), (119.99, True), (120.01, False)])
def test_agree_just_inside_and_past_each_limit(measured, inside):
    assert opamp.agree(100.0, measured, 0.2) is inside


def test_agree_is_relative_to_the_expected_value():
    assert opamp.agree(100.0, 80.5, 0.2)
    assert not opamp.agree(80.5, 100.0, 0.2)


def test_agree_refuses_no_value():
    with pytest.raises(opamp.MeasureError):
        opamp.agree(0.0, 1.0, 0.2)
    with pytest.raises(opamp.MeasureError):
        opamp.agree(1.0, math.nan, 0.2)


def sweep(low=0.85, high=1.12):
    vx = np.linspace(0.5, 1.6, 111)
    tail_vds = vx - 0.7
    pair_vds = 1.3 - vx
    # margins are zero exactly at the edges given
    tail_vdsat = np.full_like(vx, low - 0.7 - 0.05)
    pair_vdsat = np.full_like(vx, 1.3 - high - 0.05)
    return vx, tail_vds, tail_vdsat, pair_vds, pair_vdsat


def test_window_edges():
    low, high = opamp.vx_window(*sweep(), margin=0.05)
    assert low == pytest.approx(0.85) and high == pytest.approx(1.12)


def test_window_with_edges_the_other_way_round():
    low, high = opamp.vx_window(*sweep(low=0.95, high=1.02), margin=0.05)
    assert low == pytest.approx(0.95) and high == pytest.approx(1.02)


def test_no_window_when_the_edges_cross():
    with pytest.raises(opamp.MeasureError, match="no window"):
        opamp.vx_window(*sweep(low=1.1, high=0.9), margin=0.05)


def test_edge_outside_the_sweep():
    vx, tail_vds, tail_vdsat, pair_vds, pair_vdsat = sweep()
    with pytest.raises(opamp.MeasureError):
        opamp.vx_window(vx, tail_vds + 1.0, tail_vdsat, pair_vds, pair_vdsat, margin=0.05)
    with pytest.raises(opamp.MeasureError):
        opamp.vx_window(vx, tail_vds, tail_vdsat, pair_vds + 1.0, pair_vdsat, margin=0.05)


def test_ragged_or_unordered_sweep():
    vx, tail_vds, tail_vdsat, pair_vds, pair_vdsat = sweep()
    with pytest.raises(opamp.MeasureError):
        opamp.vx_window(vx[:-1], tail_vds, tail_vdsat, pair_vds, pair_vdsat, margin=0.05)
    with pytest.raises(opamp.MeasureError):
        opamp.vx_window(vx[::-1], tail_vds[::-1], tail_vdsat, pair_vds[::-1], pair_vdsat, margin=0.05)


def test_overshoot():
    assert opamp.overshoot(0.90, 0.95, 0.96) == pytest.approx(0.2)
    assert opamp.overshoot(0.90, 0.95, 0.94) == 0.0


def test_overshoot_refuses_a_falling_or_flat_step():
    with pytest.raises(opamp.MeasureError):
        opamp.overshoot(0.95, 0.90, 0.96)
    with pytest.raises(opamp.MeasureError):
        opamp.overshoot(0.90, 0.90, 0.96)


def test_overshoot_refuses_no_value():
    with pytest.raises(opamp.MeasureError):
        opamp.overshoot(0.90, math.nan, 0.96)


def test_figures_after_a_measure_with_its_time():
    text = "cm_peak             =  9.543234e-01 at=  2.221000e-07\n"
    assert opamp.figures(text, ["cm_peak"]) == {"cm_peak": 0.9543234}


NETLIST = """.subckt opamp inp inn outp outn vcm ibias vdd vss
XM9 cmfb sense ctail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2
XM10 cref vcm ctail vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=2
.ends opamp
"""


def test_break_cmfb_moves_only_the_gate():
    broken = opamp.break_cmfb(NETLIST).splitlines()
    assert broken[0] == ".subckt opamp_broken inp inn outp outn vcm ibias vdd vss sense sense_loop"
    assert broken[1].startswith("XM9 cmfb sense_loop ctail vss")
    assert broken[2].startswith("XM10 cref vcm ctail vss")
    assert broken[3] == ".ends opamp_broken"


def test_break_cmfb_refuses_a_netlist_without_the_pair():
    with pytest.raises(opamp.MeasureError):
        opamp.break_cmfb(NETLIST.replace("XM9 cmfb sense ", "XM9 cmfb other "))
    with pytest.raises(opamp.MeasureError):
        opamp.break_cmfb(NETLIST + NETLIST)


def test_break_cmfb_of_the_summer():
    summer = NETLIST.replace(" opamp", " summer")
    broken = opamp.break_cmfb(NETLIST + summer, cell="summer").splitlines()
    assert broken[:4] == NETLIST.splitlines()
    assert broken[4] == ".subckt opamp_broken inp inn outp outn vcm ibias vdd vss sense sense_loop"
    assert broken[5].startswith("XM9 cmfb sense_loop ctail vss")
    assert broken[7] == ".ends opamp_broken"


def test_break_cmfb_refuses_a_cell_it_lacks():
    with pytest.raises(opamp.MeasureError, match="no single summer subcircuit"):
        opamp.break_cmfb(NETLIST, cell="summer")
    with pytest.raises(opamp.MeasureError, match="no single summer subcircuit"):
        opamp.break_cmfb(NETLIST.replace(".subckt opamp", ".subckt summer"), cell="summer")


def test_figures_each_in_print_order():
    text = "gain_db = 56.1\nugf_mhz = 130\nnoise\ngain_db = 58.9\nugf_mhz = 110\n"
    first, second = opamp.figures_each(text, ["gain_db", "ugf_mhz"], 2)
    assert (first["gain_db"], second["gain_db"]) == (56.1, 58.9)
    assert (first["ugf_mhz"], second["ugf_mhz"]) == (130, 110)


def test_figures_each_refuses_a_short_or_long_print():
    text = "gain_db = 56.1\nugf_mhz = 130\ngain_db = 58.9\n"
    with pytest.raises(opamp.MeasureError, match="ugf_mhz printed 1 times, expected 2"):
        opamp.figures_each(text, ["gain_db", "ugf_mhz"], 2)
    with pytest.raises(opamp.MeasureError, match="gain_db printed 2 times, expected 1"):
        opamp.figures_each(text, ["gain_db"], 1)


def test_figures_each_refuses_garbled_values():
    with pytest.raises(opamp.MeasureError, match="not a number"):
        opamp.figures_each("gain_db = 5x6\n", ["gain_db"], 1)
    with pytest.raises(opamp.MeasureError, match="not finite"):
        opamp.figures_each("gain_db = nan\n", ["gain_db"], 1)


def test_sense_capacitors_divide_against_the_cmfb_gate(tmp_path):
    # sense plates of 9 by 7.7 um: 2 fF/um2 x 9.15 x 7.85 = 143.7 fF a side, against 100 fF of gate:
    # 287.4 / 387.4 = 0.742; with 300 fF of gate 287.4 / 587.4 = 0.489
    base = opamp.hand(HAND_SIZING, HAND_DESIGN)
    assert base["sense_divide"] == pytest.approx(0.742, abs=0.001)
    heavier = tmp_path / "opamp_design.toml"
    heavier.write_text(open(HAND_DESIGN).read().replace("pair_cgg_f = 0.1e-12", "pair_cgg_f = 0.3e-12"))
    loaded = opamp.hand(HAND_SIZING, heavier)
    assert loaded["sense_divide"] == pytest.approx(0.489, abs=0.001)
    assert loaded["cm_crossover_mhz"] / base["cm_crossover_mhz"] == pytest.approx(0.489 / 0.742, rel=0.003)
    # the difference does not see the gate
    assert loaded["ugf_mhz"] == base["ugf_mhz"]
