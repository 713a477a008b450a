import copy
import shutil
import subprocess
from pathlib import Path

import klayout.db
import pytest

from loopsizer import area, render, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/ctdsm_sky130"
TOLERANCE = 0.15

# today's integrator op-amp drawn afresh, and variants that each move a different part of its floorplan
VARIANTS = {
    "today": ("opamp", {}),
    "sink_fingers_x2": ("opamp", {"sink.m": 42}),
    "miller_area_x2": ("opamp", {"miller.w": 21.95, "miller.l": 21.95}),
    "driver_fingers_x2": ("opamp", {"driver.m": 12}),
    "driver_fingers_x4": ("opamp", {"driver.m": 24}),
    "zero_length_x2": ("opamp", {"zero.l": 17.66}),
    "sink_one_row": ("opamp", {"sink.m": 4}),
    "startup_fingers_x3": ("summer", {"startup.m": 3}),
    "sense_cap_wide": ("opamp", {"sense_cap.w": 30.0}),
}


def today(cell):
    _, _, sizes = render.load(ROOT / f"sizing/sky130/{cell}.toml")
    return sizes


def variant(name):
    cell, changes = VARIANTS[name]
    sizes = copy.deepcopy(today(cell))
    for key, value in changes.items():
        group, field = key.split(".")
        sizes[group][field] = value
    return cell, sizes


def estimate(cell, sizes):
    return area.opamp_box(sizes, extra_rows=area.EXTRA_ROWS[cell])


def drawn_box(gds):
    """Width and height in um of the top cell's bounding box."""
    if not Path(gds).is_file():
        pytest.fail(f"{gds} is missing; run `make design` to draw it")
    layout = klayout.db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty():
        pytest.fail(f"{gds} has an empty top cell")
    return box.width(), box.height()


def sizing_text(cell, sizes):
    lines = ['kit = "sky130"', f'cell = "{cell}"']
    for group, entry in sizes.items():
        lines.append(f"[{group}]")
        for field, value in entry.items():
            lines.append(f'{field} = "{value}"' if field == "device" else f"{field} = {value!r}")
    return "\n".join(lines) + "\n"


def draw(cell, sizes, folder):
    """Draw the sizing with the project's layout scripts in a scratch copy; return its box."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rcfile = spice.kit_root() / "libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        pytest.fail(f"no Magic set-up at {rcfile}")
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "sizing.toml").write_text(sizing_text(cell, sizes))
    render.write(folder / "sizing.toml", params_out=folder / f"build/ctdsm_sky130/params_{cell}.tcl")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"layout/sky130/{cell}.tcl"]
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"magic failed on {cell} (exit {result.returncode}): {result.stderr[-2000:]}")
    return drawn_box(folder / f"build/ctdsm_sky130/gds/{cell}.gds")


def assert_close(estimated, drawn):
    (width, height), (drawn_width, drawn_height) = estimated, drawn
    assert width == pytest.approx(drawn_width, rel=TOLERANCE)
    assert height == pytest.approx(drawn_height, rel=TOLERANCE)
    assert width * height == pytest.approx(drawn_width * drawn_height, rel=TOLERANCE)


# one Magic run for each variant, shared by the tests below
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    boxes = {}

    def box(name):
        if name not in boxes:
            cell, sizes = variant(name)
            boxes[name] = draw(cell, sizes, tmp_path_factory.mktemp(name))
        return boxes[name]
    return box


# Drawn today

@pytest.mark.parametrize("cell", ["opamp", "summer"])
def test_today_matches_drawn(cell):
    params = BUILD / f"params_{cell}.tcl"
    if not params.is_file():
        pytest.fail(f"{params} is missing; run `make design` to draw it")

    # the header names the source path, so only the sizes are compared
    rendered = render.params(ROOT / f"sizing/sky130/{cell}.toml").splitlines()[1:]
    if params.read_text().splitlines()[1:] != rendered:
        pytest.fail(f"{BUILD / 'gds' / cell}.gds was drawn from other sizes; run `make design`")
    assert_close(estimate(cell, today(cell)), drawn_box(BUILD / f"gds/{cell}.gds"))


def test_missing_gds_fails_with_advice(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="run `make design`"):
        drawn_box(tmp_path / "opamp.gds")


# Drawn variants

@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_variant_matches_drawn(drawn, name):
    assert_close(estimate(*variant(name)), drawn(name))


# The longer zero resistor gives the smaller layout, because its runs climb fewer levels to clear the sense bank.
@pytest.mark.parametrize("first, second", [("today", "zero_length_x2"), ("zero_length_x2", "today")])
def test_larger_layout_ranks_larger(drawn, first, second):
    first_box, second_box = drawn(first), drawn(second)
    first_drawn, second_drawn = first_box[0] * first_box[1], second_box[0] * second_box[1]
    assert first_drawn != second_drawn
    larger = area.opamp_um2(variant(first)[1]) > area.opamp_um2(variant(second)[1])
    assert larger == (first_drawn > second_drawn)


# Sink split

def sink_rows(sizes):
    _, nmos = area.transistor_rows(sizes)
    return sum(1 for row in nmos if row[0].group == "sink")


# The capacitor block is set one grid step either side of the sinks' one-row width.
@pytest.mark.parametrize("margin, rows", [(0.005, 2), (-0.005, 1)])
def test_sinks_split_only_past_the_widest_row(margin, rows):
    sizes = copy.deepcopy(today("opamp"))
    one_row = area.row_width([area.pair_cell(sizes, *area.SINK_ROW)])
    others = area.capacitor_block_width(sizes) - sizes["miller"]["w"]
    sizes["miller"]["w"] = sizes["miller"]["l"] = round(one_row - others - margin, 3)
    assert area.capacitor_block_width(sizes) == pytest.approx(one_row - margin)
    assert sink_rows(sizes) == rows


@pytest.mark.parametrize("fingers, rows", [(1, 1), (2, 2)])
def test_single_sink_finger_stays_in_one_row(fingers, rows):
    sizes = copy.deepcopy(today("opamp"))
    sizes["sink"].update(m=fingers, l=20.0)
    assert sink_rows(sizes) == rows


# Refused inputs

def test_shortest_gate_is_accepted():
    sizes = today("opamp")
    sizes["pair"]["l"] = 0.3
    assert area.opamp_um2(sizes) > 0


@pytest.mark.parametrize("group, field, value, key", [
    ("pair", "l", 0.29, "pair.l"),
    ("sink", "m", 2.5, "sink.m"),
    ("driver", "w", "five", "driver.w"),
    ("miller", "l", -15.52, "miller.l"),
    ("zero", "w", 0.5, "zero.w"),
    ("load", "device", "nfet", "load.device"),
    ("sense", "device", "res_generic", "sense.device"),
])
def test_garbled_value_raises(group, field, value, key):
    sizes = today("opamp")
    sizes[group][field] = value
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(sizes)
    assert caught.value.key == key


@pytest.mark.parametrize("group, entry", [
    ("zero", {"device": "cap_mim_m3_1", "w": 5.0, "l": 5.0}),
    ("miller", {"device": "res_high_po", "w": 0.69, "l": 5.0, "segments": 1}),
    ("sense_cap", {"device": "res_high_po", "w": 0.69, "l": 5.0, "segments": 1}),
    ("pair", {"device": "pfet", "w": 5.0, "l": 0.38, "m": 2}),
])
def test_device_of_another_slot_raises(group, entry):
    sizes = today("opamp")
    sizes[group] = entry
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(sizes)
    assert caught.value.key == f"{group}.device"


@pytest.mark.parametrize("group", ["sink", "zero", "miller", "sense_cap"])
def test_missing_group_raises(group):
    sizes = today("opamp")
    del sizes[group]
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(sizes)
    assert caught.value.key == group


# The sense capacitors sit between the Miller capacitors' bottom-plate runs, which leave half
# a Miller side less 1 um; one grid step past that is refused.
@pytest.mark.parametrize("past, refused", [(0.0, False), (0.005, True)])
def test_sense_capacitor_longer_than_its_room_raises(past, refused):
    sizes = today("opamp")
    sizes["sense_cap"]["l"] = round(sizes["miller"]["l"] / 2 - area.SENSE_CAP_CLEAR_UM + past, 3)
    if not refused:
        assert area.opamp_um2(sizes) > 0
        return
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(sizes)
    assert caught.value.key == "sense_cap.l"


def test_missing_field_raises():
    sizes = today("opamp")
    del sizes["tail"]["m"]
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(sizes)
    assert caught.value.key == "tail.m"


def test_summer_without_startup_sizes_raises():
    sizes = today("opamp")
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(sizes, extra_rows=area.EXTRA_ROWS["summer"])
    assert caught.value.key == "startup"


@pytest.mark.parametrize("row", [
    ("nfet", "startup", "d1", "d2", "ibias", "ibias", "tail", "nowhere"),
    ("pfet", "startup", "d1", "d2", "ibias", "ibias", "tail", "vss"),
    ("nfet", "startup", "d1"),
    "nfet startup d1 d2 ibias ibias tail vss",
])
def test_garbled_extra_row_raises(row):
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2(today("summer"), extra_rows=(row,))
    assert caught.value.key == "extra_rows[0]"


def test_not_a_table_raises():
    with pytest.raises(area.AreaError) as caught:
        area.opamp_um2([("pair", 5)])
    assert caught.value.key == "sizes"


@pytest.mark.parametrize("kit, problem", [("nokit", "unknown kit"), ("sg13g2", "no SG13G2 op-amp layout")])
def test_kit_without_layout_raises(kit, problem):
    with pytest.raises(area.AreaError, match=problem) as caught:
        area.opamp_um2(today("opamp"), kit=kit)
    assert caught.value.key == "kit"
