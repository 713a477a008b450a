import shutil
from pathlib import Path

import pytest

from loopsizer import cli, datasheet

ROOT = Path(__file__).resolve().parents[1]
LIMITS = "signoff/ctdsm_sky130.limits.toml"


@pytest.fixture
def specified(project):
    (project / "specs/ctdsm_sky130.toml").write_text((ROOT / "specs/ctdsm_sky130.toml").read_text())
    (project / "signoff").mkdir()
    shutil.copy(ROOT / LIMITS, project / LIMITS)

    # the design command sizes the op-amps from the project's gm/ID tables, which make gmid builds
    tables = ROOT / "build/gmid"
    if not (tables / "sky130_nmos_tt.pkl").is_file():
        pytest.fail("build/gmid holds no tables; make gmid builds them")
    (project / "build").mkdir()
    (project / "build/gmid").symlink_to(tables)
    return project


def test_datasheet_has_every_table_and_plot(specified):
    assert cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout"]) == 0
    out = specified / "build/ctdsm_sky130"
    text = (out / "datasheet.md").read_text()
    for level in datasheet.AMPLITUDES_DBFS:
        assert f"\n| {level} | " in text
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert f"\n| {corner} | " in text
    for plot in ("spectrum.png", "sndr_vs_amplitude.png", "integrator_swing.png", "ntf.png"):
        assert (out / plot).stat().st_size > 1000 and f"({plot})" in text


def test_missing_limits_stop_the_datasheet(specified, capsys):
    (specified / LIMITS).unlink()
    assert cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout"]) == 1
    assert "ctdsm_sky130.limits.toml: no such file" in capsys.readouterr().err
    assert not (specified / "build/ctdsm_sky130/datasheet.md").exists()


def test_limits_without_corners_stop_the_datasheet(specified, capsys):
    (specified / LIMITS).write_text('kind = "analog"\n')
    assert cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout"]) == 1
    assert "ctdsm_sky130.limits.toml: corner: no [[corner]] tables" in capsys.readouterr().err


def test_a_negative_corner_supply_stops_the_design(specified, capsys):
    limits = (specified / LIMITS).read_text().replace("vdd = 1.62", "vdd = -1.62")
    (specified / LIMITS).write_text(limits)
    assert cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout"]) == 1
    assert "vdd" in capsys.readouterr().err
    assert not (specified / "build/ctdsm_sky130").exists()


def test_a_supply_below_the_clip_levels_stops_the_design_unwritten(specified, capsys):
    limits = (specified / LIMITS).read_text().replace("vdd = 1.62", "vdd = 0.3")
    (specified / LIMITS).write_text(limits)
    assert cli.main(["design", "specs/ctdsm_sky130.toml", "--no-layout"]) == 1
    assert "leaves no room between the clip levels" in capsys.readouterr().err
    assert not (specified / "build/ctdsm_sky130").exists()
