import re
from pathlib import Path

import pytest

from loopsizer import cli

ROOT = Path(__file__).resolve().parents[1]
SPEC = (ROOT / "specs/ctdsm_sky130.toml").read_text()


def run(project, text=None):
    if text is not None:
        (project / "specs/ctdsm_sky130.toml").write_text(text)
    return cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout", "--no-behavioural"])


@pytest.mark.parametrize("vdd", ["1.62", "1.98"])
def test_supply_at_the_core_devices_range_ends_renders(project, vdd):
    assert run(project, SPEC.replace("vdd = 1.8", f"vdd = {vdd}")) == 0


def test_default_specification_renders(project):
    assert run(project, SPEC) == 0
    assert (project / "build/ctdsm_sky130/netlist/opamp.spice").is_file()
    assert (project / "build/ctdsm_sky130/params_opamp.tcl").is_file()


@pytest.mark.parametrize("text, key", [
    (SPEC.replace("fs_hz = 32e6\n", ""), "fs_hz"),
    (SPEC.replace("vdd = 1.8", 'vdd = "high"'), "vdd"),
    (SPEC.replace("vdd = 1.8", "vdd = -1.8"), "vdd"),
    (SPEC.replace("vdd = 1.8", "vdd = 5.0"), "vdd"),
    (SPEC.replace("vdd = 1.8", "vdd = 1.99"), "vdd"),
    (SPEC.replace("vdd = 1.8", "vdd = 1.61"), "vdd"),
    (SPEC.replace('kit = "sky130"', 'kit = "nokit"'), "kit"),
    (SPEC.replace("bandwidth_hz = 250e3", "bandwidth_hz = 16e6"), "bandwidth_hz"),
    (SPEC.replace('sizing = "sizing/sky130/opamp.toml"', 'sizing = "sizing/none.toml"'), "opamp.sizing"),
    (SPEC.replace('sizing = "sizing/sky130/opamp.toml"', "sizing = 5"), "opamp.sizing"),
    ("order = 2\n" + SPEC, "order"),
    (SPEC.replace("[opamp]\n", "[opamp]\norder = 2\n"), "opamp.order"),
])
def test_malformed_specification_names_the_key(project, capsys, text, key):
    assert run(project, text) == 1
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1 and f": {key}: " in message[0]
    assert not (project / "build").exists()


def test_garbled_specification(project, capsys):
    assert run(project, SPEC.replace("[opamp]", "[opamp")) == 1
    assert "not TOML" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_bad_sizing_behind_a_good_specification(project, capsys):
    sizing = project / "sizing/sky130/opamp.toml"
    text, count = re.subn(r"(\[tail\][^\[]*?\nm = )\d+", r'\1"x"', sizing.read_text())
    assert count == 1
    sizing.write_text(text)
    assert run(project, SPEC) == 1
    assert "tail.m" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_unreadable_specification(project, capsys, unreadable):
    spoil, problem = unreadable
    spoil(project / "specs/ctdsm_sky130.toml")
    assert run(project) == 1
    assert capsys.readouterr().err.splitlines() == [f"loopsizer: specs/ctdsm_sky130.toml: {problem}"]
    assert not (project / "build").exists()


def test_unreadable_sizing_behind_a_good_specification(project, capsys, unreadable):
    spoil, problem = unreadable
    spoil(project / "sizing/sky130/opamp.toml")
    assert run(project, SPEC) == 1
    message = "loopsizer: specs/ctdsm_sky130.toml: opamp.sizing: sizing/sky130/opamp.toml"
    assert capsys.readouterr().err.splitlines() == [f"{message}: {problem}"]
    assert not (project / "build").exists()


def test_sg13g2_supply_above_its_core_devices_is_refused(project, capsys):
    text = (ROOT / "specs/ctdsm_sg13g2.toml").read_text().replace("vdd = 1.2", "vdd = 1.8")
    (project / "specs/ctdsm_sg13g2.toml").write_text(text)
    assert cli.main(["design", "specs/ctdsm_sg13g2.toml", "--no-layout", "--no-behavioural"]) == 1
    assert ": vdd: 1.8 V lies outside the sg13g2 core devices' 1.08 to 1.32 V" in capsys.readouterr().err
    assert not (project / "build").exists()
