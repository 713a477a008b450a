"""The sizer's predicted gain and unity-gain frequency against ngspice .ac of the sized netlists."""

import functools
import tempfile
import tomllib
from pathlib import Path

import pytest
import test_opamp_sim
import test_sg13g2

from loopsizer import opamp, spice

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.2
CORNERS = ("tt", "ss_cold", "ff_hot")

# every op-amp of each kit's bench, in the order it prints them, with its instance
SKY130 = ("opamp", "opamp2", "summer")
INSTANCES = ("xdut", "xdut2", "xsummer")
SG13G2 = ("opamp", "opamp2")
CURRENT_TOLERANCE = 0.1
BUILT = ROOT / "build/ctdsm_sky130/netlist"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def predicted(kit, cell, corner):
    design = tomllib.loads((ROOT / f"sizing/{kit}/{cell}_design.toml").read_text())
    return design["predicted"][corner]


def check(expected, simulated):
    """Gain as a ratio and UGF, each within the tolerance; the misses as text."""
    misses = []
    if not opamp.agree(10 ** (expected["gain_db"] / 20), 10 ** (simulated["gain_db"] / 20), TOLERANCE):
        misses.append(f"gain {simulated['gain_db']:.2f} dB against {expected['gain_db']:.2f} dB")
    if not opamp.agree(expected["ugf_mhz"], simulated["ugf_mhz"], TOLERANCE):
        misses.append(f"UGF {simulated['ugf_mhz']:.1f} MHz against {expected['ugf_mhz']:.1f} MHz")
    return misses


@functools.lru_cache(maxsize=None)
def sky130_ac(corner):
    """Each op-amp's figures from one run of the SKY130 bench at a corner, in the bench's order."""
    netlists = [ROOT / f"netlist/sky130/{cell}.spice" for cell in SKY130]
    with tempfile.TemporaryDirectory(prefix="opamp_ac-") as folder:
        output, _ = spice.run(test_opamp_sim.bench_copy(ROOT / "benches/opamp_ac.sp", folder), corner, netlists)
    return opamp.figures_each(output, ["gain_db", "ugf_mhz", "pm_deg"], len(SKY130))


# misses of the committed sizing, each with its reason; none at present
SKY130_MISSES = {}


@pytest.mark.parametrize("cell, corner", [
    pytest.param(cell, corner, marks=pytest.mark.xfail(strict=True, reason=SKY130_MISSES[cell, corner]))
    if (cell, corner) in SKY130_MISSES else (cell, corner) for corner in CORNERS for cell in SKY130])
def test_sky130_prediction_against_ac(cell, corner):
    misses = check(predicted("sky130", cell, corner), sky130_ac(corner)[SKY130.index(cell)])
    assert not misses, f"{cell} at {corner}: " + "; ".join(misses)


def test_check_catches_a_factor_of_two():
    expected = {"gain_db": 56.0, "ugf_mhz": 130.0}
    assert check(expected, {"gain_db": 56.0, "ugf_mhz": 130.0}) == []
    assert check(expected, {"gain_db": 56.0 + 6.02, "ugf_mhz": 130.0})
    assert check(expected, {"gain_db": 56.0, "ugf_mhz": 65.0})
    # just inside and just past 20 % on the UGF, in both directions
    assert check(expected, {"gain_db": 56.0, "ugf_mhz": 130.0 * 1.19}) == []
    assert check(expected, {"gain_db": 56.0, "ugf_mhz": 130.0 * 1.21})
    assert check(expected, {"gain_db": 56.0, "ugf_mhz": 130.0 * 0.81}) == []
    assert check(expected, {"gain_db": 56.0, "ugf_mhz": 130.0 * 0.79})


def currents_deck():
    """The opamp_ac bench with a .op that prints the tail and sink currents of each op-amp."""
    text = test_opamp_sim.bench_text(ROOT / "benches/opamp_ac.sp")
    probes = []
    for instance in INSTANCES:
        for device, name in (("xm0", "tail"), ("xm7", "sink")):
            probes.append(f"let {instance}_{name}_ua = @m.{instance}.{device}.msky130_fd_pr__nfet_01v8[id]*1e6")
    control = ".control\nset num_threads=1\nop\n" + "\n".join(probes) + "\nprint " + " ".join(
        f"{instance}_{name}_ua" for instance in INSTANCES for name in ("tail", "sink")) + "\n.endc\n.end\n"
    return text[:text.index(".control")] + control


def test_branch_currents_against_the_sizer(tmp_path):
    deck = tmp_path / "currents.sp"
    deck.write_text(currents_deck())
    netlists = [BUILT / f"{cell}.spice" for cell in SKY130]
    for netlist in netlists:
        assert netlist.is_file(), f"{netlist} is missing; make design renders it"
    output, _ = spice.run(deck, "tt", netlists)
    names = [f"{instance}_{name}_ua" for instance in INSTANCES for name in ("tail", "sink")]
    simulated = opamp.figures(output, names)
    misses = []
    for cell, instance in zip(SKY130, INSTANCES):
        design = tomllib.loads((ROOT / f"sizing/sky130/{cell}_design.toml").read_text())["currents"]
        for name in ("tail", "sink"):
            measured = simulated[f"{instance}_{name}_ua"]
            if not opamp.agree(design[f"{name}_ua"], measured, CURRENT_TOLERANCE):
                misses.append(f"{cell} {name} current {measured:.2f} uA against the sizer's {design[name + '_ua']:.2f} uA")
    assert not misses, "; ".join(misses)


@functools.lru_cache(maxsize=None)
def sg13g2_ac(corner):
    corners = tomllib.loads((ROOT / "signoff/ctdsm_sg13g2.limits.toml").read_text())["corner"]
    output = test_sg13g2.run_bench([ROOT / f"netlist/sg13g2/{cell}.spice" for cell in SG13G2],
                                   next(item for item in corners if item["name"] == corner))
    return opamp.figures_each(output, ["gain_db", "ugf_mhz", "pm_deg"], len(SG13G2))


# The sizer's model of the SG13G2 op-amps at ss_cold, listed in signoff/pending as
# loopsizer:proof:opamp_sizing_sg13g2; tt and ff_hot agree within the tolerance.
SG13G2_MISSES = {
    ("opamp", "ss_cold"): "the schematic crosses over at 190.5 MHz against the predicted 152.3 MHz (25 % off)",
    ("opamp2", "ss_cold"): "the schematic crosses over at 172.2 MHz against the predicted 129.2 MHz (33 % off)",
}


@pytest.mark.parametrize("cell, corner", [
    pytest.param(cell, corner, marks=pytest.mark.xfail(strict=True, reason=SG13G2_MISSES[cell, corner]))
    if (cell, corner) in SG13G2_MISSES else (cell, corner) for corner in CORNERS for cell in SG13G2])
def test_sg13g2_prediction_against_ac(cell, corner):
    misses = check(predicted("sg13g2", cell, corner), sg13g2_ac(corner)[SG13G2.index(cell)])
    assert not misses, f"{cell} at {corner}: " + "; ".join(misses)
