"""The passive devices of both kits, read from their PDK files, drawn, and held to ngspice."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from loopsizer import devices, render

# a drawn device must agree with ngspice within 1 %
TOLERANCE = 0.01
PROBE_V = 0.01
AC_HZ = 1e6

SKY130_TREES = ("sky130A/libs.tech/combined", "sky130A/libs.tech/magic", "sky130A/libs.tech/klayout/drc")
SG13G2_TREES = ("ihp-sg13g2/libs.tech/ngspice/models", "ihp-sg13g2/libs.tech/verilog-a/r3_cmc",
                "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks",
                "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib")


class BenchError(Exception):
    """ngspice failed on a device deck, or the kit is missing."""


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def header(kit):
    """Model lines and the control lines that must come first, for one kit at tt."""
    if kit == "sky130":
        library = kit_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not library.is_file():
            raise BenchError(f"no {library}")
        return [f".lib {library} tt"], []
    ngspice = kit_root() / "ihp-sg13g2/libs.tech/ngspice"
    libraries = [ngspice / "models/cornerRES.lib", ngspice / "models/cornerCAP.lib"]
    module = ngspice / "osdi/r3_cmc.osdi"
    for path in [*libraries, module]:
        if not path.is_file():
            raise BenchError(f"no {path}")
    # rhigh is an R3-CMC device, whose module must be loaded before the netlist is parsed
    return [f".lib {libraries[0]} res_typ", f".lib {libraries[1]} cap_typ"], [f"pre_osdi {module}"]


def simulate(kit, resistors, capacitors):
    """Ohms of each resistor chain from .op and farads of each capacitor group from .ac.

    resistors and capacitors map a name to netlist lines between node `<name>` and ground.
    """
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    models, preload = header(kit)
    lines = [f"* {kit} passive devices at tt", *models, "vvss vss 0 0"]
    control = [*preload, "set num_threads=1", "op"]
    for name, body in resistors.items():
        lines += [f"v{name} {name} 0 {PROBE_V}", *body]
        control += [f"let {name} = {PROBE_V}/abs(i(v{name}))", f"print {name}"]
    if capacitors:
        control.append(f"ac lin 1 {AC_HZ} {AC_HZ}")
    for name, body in capacitors.items():
        lines += [f"v{name} {name} 0 dc 0 ac 1", *body]
        control += [f"let {name} = abs(imag(i(v{name})))/(2*pi*{AC_HZ})", f"print {name}"]
    deck = "\n".join([*lines, ".control", *control, ".endc", ".end", ""])

    with tempfile.TemporaryDirectory(prefix="devices-") as scratch:
        path = Path(scratch) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=scratch, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "Error" in output or "Fatal" in output:
        raise BenchError(f"ngspice failed on the {kit} device deck:\n{output[-3000:]}")
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", output, re.MULTILINE))
    missing = [name for name in [*resistors, *capacitors] if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {missing}:\n{output[-3000:]}")
    return {name: float(values[name]) for name in [*resistors, *capacitors]}


def resistor_lines(kit, name, width, length, segments):
    size = {"w": width, "l": length, "segments": segments}
    if kit == "sky130":
        return render.resistor(f"X{name.upper()}", name, "0", size).splitlines()
    return render.sg13g2_resistor(f"X{name.upper()}", name, "0", size).splitlines()


def capacitor_lines(kit, name, array):
    line = render.capacitor if kit == "sky130" else render.sg13g2_capacitor
    size = {"w": array.unit_side, "l": array.unit_side}
    return [line(f"X{name.upper()}_{unit}", f"{name} 0", size) for unit in range(array.units_each)]


def agree(measured, expected):
    return abs(measured - expected) <= TOLERANCE * abs(expected)


# ngspice

# the kit's width and lengths for each check of resistor_ohm, and the drawn devices
SWEEP = {"sky130": ((0.69, 2.85), (2.0, 20.0, 200.0)), "sg13g2": ((0.5, 1.0), (2.0, 20.0, 200.0))}
DRAWN = {"sky130": (0.69, 4), "sg13g2": (0.5, 2)}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_drawn_devices_against_ngspice(kit):
    width, segments = DRAWN[kit]
    resistor = devices.draw_resistor(kit, 200e3, width, segments)
    capacitor = devices.draw_capacitor(kit, 0.5e-12)
    assert resistor.segments == segments and resistor.l > devices.rules(kit)[0].min_length
    assert agree(resistor.ohm, 200e3) and agree(capacitor.farads, 0.5e-12)

    resistors = {"rdrawn": resistor_lines(kit, "rdrawn", resistor.w, resistor.l, resistor.segments)}
    expected = {"rdrawn": resistor.ohm, "cdrawn": capacitor.farads}
    widths, lengths = SWEEP[kit]
    for row, strip_width in enumerate(widths):
        for column, length in enumerate(lengths):
            name = f"rs{row}{column}"
            resistors[name] = resistor_lines(kit, name, strip_width, length, 1)
            expected[name] = devices.resistor_ohm(kit, strip_width, length)
    measured = simulate(kit, resistors, {"cdrawn": capacitor_lines(kit, "cdrawn", capacitor)})

    for name, value in expected.items():
        print(f"{kit} {name}: model {value:.6g}, ngspice {measured[name]:.6g}")
    assert all(agree(measured[name], value) for name, value in expected.items())


def test_simulation_fails_on_a_device_the_kit_lacks():
    lines = [line.replace(" rhigh ", " rhigh_nokit ") for line in resistor_lines("sg13g2", "rbad", 0.5, 10.0, 1)]
    with pytest.raises(BenchError, match="ngspice failed"):
        simulate("sg13g2", {"rbad": lines}, {})


# figures read from the kits

def test_sky130_figures():
    resistor, capacitor = devices.rules("sky130")
    assert resistor.device == "res_high_po"
    assert resistor.widths == (0.35, 0.69, 1.41, 2.85, 5.73)
    assert (resistor.min_length, resistor.spacing_um, resistor.head_um, resistor.grid_um) == (0.5, 0.21, 2.16, 0.005)
    assert 320 < resistor.sheet_ohm[0.69] < 330 and 500 < resistor.end_ohm[0.69] < 550
    assert capacitor.device == "cap_mim_m3_1"
    assert math.isclose(capacitor.f_per_um2, 2e-15) and math.isclose(capacitor.f_per_um, 0.15e-15)
    assert (capacitor.min_side, capacitor.max_side) == (2.0, 30.0)
    assert (capacitor.spacing_um, capacitor.enclosure_um) == (1.2, 0.14)


def test_sg13g2_figures():
    resistor, capacitor = devices.rules("sg13g2")
    assert resistor.device == "rhigh" and resistor.any_width
    assert (resistor.min_width, resistor.min_length, resistor.spacing_um, resistor.head_um) == (0.5, 0.96, 0.18, 0.43)
    assert math.isclose(resistor.end_ohm[0.5], 320.0)
    assert capacitor.device == "cap_cmim"
    assert math.isclose(capacitor.f_per_um2, 1.5e-15) and math.isclose(capacitor.f_per_um, 40e-18)
    assert (capacitor.min_side, capacitor.max_side, capacitor.enclosure_um) == (1.145, 75.0, 0.6)


def test_rules_are_read_once():
    assert devices.rules("sky130") is devices.rules("sky130")


def test_segments_add():
    one = devices.resistor_ohm("sky130", 0.69, 40.0)
    assert math.isclose(devices.resistor_ohm("sky130", 0.69, 40.0, segments=3), 3 * one)


def test_sg13g2_width_off_the_table():
    # any width on the grid from the least width up, with the model's own figures
    between = devices.resistor_ohm("sg13g2", 0.73, 20.0)
    assert devices.resistor_ohm("sg13g2", 1.0, 20.0) < between < devices.resistor_ohm("sg13g2", 0.5, 20.0)


def test_capacitor_plate():
    assert math.isclose(devices.capacitor_f("sky130", 10.0, 10.0), 2e-15 * 10.15 ** 2)
    assert math.isclose(devices.capacitor_f("sg13g2", 10.0, 10.0), 1.5e-15 * 100 + 2 * 40e-18 * 20)


# drawn shapes

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("first, second", [(100e3, 150e3), (150e3, 100e3)])
def test_resistor_area_grows_with_the_value(kit, first, second):
    width = devices.rules(kit)[0].widths[1]
    one, other = (devices.draw_resistor(kit, ohms, width, 2) for ohms in (first, second))
    assert (other.area_um2 > one.area_um2) == (second > first)
    assert (other.ohm > one.ohm) == (second > first)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("first, second", [(0.4e-12, 3e-12), (3e-12, 0.4e-12)])
def test_capacitor_area_grows_with_the_value(kit, first, second):
    one, other = (devices.draw_capacitor(kit, farads, count=2) for farads in (first, second))
    assert (other.area_um2 > one.area_um2) == (second > first)
    assert (other.farads > one.farads) == (second > first)


def test_resistor_shape():
    resistor = devices.draw_resistor("sky130", 200e3, 0.69, 4)
    assert math.isclose(resistor.width_um, 4 * 0.69 + 3 * 0.21)
    assert math.isclose(resistor.height_um, resistor.l + 2 * 2.16)
    assert math.isclose(resistor.area_um2, resistor.width_um * resistor.height_um)
    assert math.isclose(resistor.l / 0.005, round(resistor.l / 0.005))
    assert math.isclose(resistor.ohm, devices.resistor_ohm("sky130", 0.69, resistor.l, 4))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_value_under_the_least_length(kit):
    resistor_rules = devices.rules(kit)[0]
    width = resistor_rules.widths[0]
    least = devices.resistor_ohm(kit, width, resistor_rules.min_length)
    under = devices.draw_resistor(kit, least * 0.5, width, 1)
    assert under.l == resistor_rules.min_length and math.isclose(under.ohm, least)
    just_over = devices.draw_resistor(kit, least * 1.01, width, 1)
    assert just_over.l > resistor_rules.min_length


def test_length_under_the_least_is_refused():
    with pytest.raises(devices.DeviceError) as caught:
        devices.resistor_ohm("sky130", 0.69, 0.45)
    assert caught.value.key == "length"
    devices.resistor_ohm("sky130", 0.69, 0.5)


@pytest.mark.parametrize("kit, width", [("sky130", 0.5), ("sky130", 0.34), ("sg13g2", 0.495), ("sg13g2", 0.733)])
def test_width_the_kit_lacks(kit, width):
    with pytest.raises(devices.DeviceError) as caught:
        devices.draw_resistor(kit, 100e3, width, 1)
    assert caught.value.key == "width"
    with pytest.raises(devices.DeviceError) as caught:
        devices.resistor_ohm(kit, width, 10.0)
    assert caught.value.key == "width"


@pytest.mark.parametrize("kit, width", [("sky130", 0.35), ("sg13g2", 0.5), ("sg13g2", 0.735)])
def test_width_the_kit_has(kit, width):
    assert devices.draw_resistor(kit, 100e3, width, 1).w == width


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_side_over_the_limit_is_split(kit):
    capacitor_rules = devices.rules(kit)[1]
    largest = devices.capacitor_f(kit, capacitor_rules.max_side, capacitor_rules.max_side)
    assert devices.draw_capacitor(kit, largest).units_each == 1
    split = devices.draw_capacitor(kit, largest * 1.01)
    assert split.units_each == 2 and split.unit_side <= capacitor_rules.max_side
    assert agree(split.farads, largest * 1.01)
    many = devices.draw_capacitor(kit, largest * 7.5)
    assert many.units_each == 8 and agree(many.farads, largest * 7.5)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_unit_side_limits(kit):
    capacitor_rules = devices.rules(kit)[1]
    for side in (capacitor_rules.max_side + 0.005, capacitor_rules.min_side - 0.005, 10.001):
        with pytest.raises(devices.DeviceError) as caught:
            devices.draw_capacitor(kit, 1e-12, unit_side=side)
        assert caught.value.key == "unit_side"
    largest = devices.draw_capacitor(kit, 1e-12, unit_side=capacitor_rules.max_side)
    assert largest.unit_side == capacitor_rules.max_side


def test_given_unit_is_kept():
    array = devices.draw_capacitor("sky130", 0.5e-12, unit_side=5.0, count=2)
    unit = devices.capacitor_f("sky130", 5.0, 5.0)
    assert array.unit_side == 5.0 and array.units_each == round(0.5e-12 / unit)
    assert math.isclose(array.farads, array.units_each * unit)


def test_array_has_a_ring_of_dummies():
    array = devices.draw_capacitor("sky130", 3.24e-12, count=2)
    assert array.units_each == 2 and array.count == 2
    assert (array.rows - 2) * (array.columns - 2) >= 4
    assert array.dummies == array.rows * array.columns - 4
    pitch = array.unit_side + 2 * 0.14 + 1.2
    assert math.isclose(array.width_um, array.columns * pitch - 1.2)
    assert math.isclose(array.height_um, array.rows * pitch - 1.2)
    assert math.isclose(array.area_um2, array.width_um * array.height_um)


def test_array_picks_the_least_area_core():
    capacitor_rules = devices.rules("sky130")[1]
    for units in (3, 5, 7):
        array = devices._array(capacitor_rules, 10.0, units, 1)
        pitch = 10.0 + 2 * 0.14 + 1.2
        areas = [((math.ceil(units / columns) + 2) * pitch - 1.2) * ((columns + 2) * pitch - 1.2)
                 for columns in range(1, units + 1)]
        assert math.isclose(array.area_um2, min(areas))


def test_sg13g2_units_keep_the_wide_metal_space():
    capacitor_rules = devices.rules("sg13g2")[1]
    assert capacitor_rules.plate_spacing(5.0) == 0.24
    assert capacitor_rules.plate_spacing(8.795) == 0.24
    assert capacitor_rules.plate_spacing(8.805) == 0.6


def test_capacitor_under_the_least_plate():
    least = devices.capacitor_f("sky130", 2.0, 2.0)
    with pytest.raises(devices.DeviceError) as caught:
        devices.draw_capacitor("sky130", least * 0.9)
    assert caught.value.key == "farads"
    assert devices.draw_capacitor("sky130", least).unit_side == 2.0


@pytest.mark.parametrize("call, key", [
    (lambda: devices.draw_resistor("sky130", -1.0, 0.69, 1), "ohms"),
    (lambda: devices.draw_resistor("sky130", 1e5, 0.69, 0), "segments"),
    (lambda: devices.draw_resistor("sky130", 1e5, 0.69, 1.5), "segments"),
    (lambda: devices.draw_capacitor("sky130", float("nan")), "farads"),
    (lambda: devices.draw_capacitor("sky130", 1e-12, count=0), "count"),
    (lambda: devices.capacitor_f("sky130", 0.0, 10.0), "width"),
])
def test_bad_values(call, key):
    with pytest.raises(devices.DeviceError) as caught:
        call()
    assert caught.value.key == key


@pytest.mark.parametrize("call", [
    lambda: devices.rules("nokit"),
    lambda: devices.resistor_ohm("nokit", 0.69, 10.0),
    lambda: devices.draw_resistor("nokit", 1e5, 0.69, 1),
    lambda: devices.capacitor_f("nokit", 10.0, 10.0),
    lambda: devices.draw_capacitor("nokit", 1e-12),
])
def test_unknown_kit(call):
    with pytest.raises(devices.DeviceError) as caught:
        call()
    assert caught.value.key == "kit"


# a broken kit

def kit_copy(tmp_path, trees, changes):
    """PDK_ROOT in tmp_path with links to the kit's files, except those changed (None removes one)."""
    root = kit_root()
    for tree in trees:
        for folder, _, names in os.walk(root / tree):
            for name in names:
                source = Path(folder) / name
                target = tmp_path / source.relative_to(root)
                target.parent.mkdir(parents=True, exist_ok=True)
                target.symlink_to(source)
    for relative, change in changes.items():
        target = tmp_path / relative
        text = target.read_text()
        target.unlink()
        if change is not None:
            target.write_text(change(text))
    return tmp_path


def replaced(old, new):
    def change(text):
        assert old in text
        return text.replace(old, new, 1)
    return change


BROKEN = [
    ("sky130", "sky130A/libs.tech/magic/sky130A.tech", None, "sky130A/libs.tech/magic/sky130A.tech"),
    ("sky130", "sky130A/libs.tech/combined/continuous/models_capacitors.spice", None,
     "sky130A/libs.tech/combined/continuous/models_capacitors.spice"),
    ("sky130", "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice",
     replaced("sw_cap_mim_ca = {2e-15+", "sw_cap_mim_ca = {2e-15+*"), "sw_cap_mim_ca"),
    ("sky130", "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice",
     replaced(".param sw_sky130_fd_pr__res_high_po_rs", ".param sw_sky130_fd_pr__res_high_po_rs_gone"),
     "sw_sky130_fd_pr__res_high_po_rs"),
    ("sky130", "sky130A/libs.tech/magic/sky130A.tech", replaced("extend  xpc/a xhrpoly,uhrpoly 2160",
                                                                "extend  xpc/a xhrpoly,uhrpoly 2l60"),
     "extend xpc/a xhrpoly,uhrpoly"),
    ("sky130", "sky130A/libs.tech/klayout/drc/sky130A_mr.drc", replaced('"capm.2b"', '"capm.2c"'), "capm.2b"),
    ("sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", None,
     "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"),
    ("sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", replaced(".LIB res_typ\n", ".LIB res_tip\n"),
     "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"),
    ("sg13g2", "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod.lib", replaced("CJSW=40E-18", "CJSW=40E-18)("),
     "cjsw"),
    ("sg13g2", devices.SG13G2_DRC_RULES, lambda text: text[:len(text) // 2], devices.SG13G2_DRC_RULES),
    ("sg13g2", devices.SG13G2_DRC_RULES, replaced('"Gat_b": 0.18,', ""), "Gat_b"),
    ("sg13g2", devices.SG13G2_PCELL_RULES, replaced('"rhigh_minL": "0.96u"', '"rhigh_minL": "0.96uu"'),
     "rhigh_minL"),
]


@pytest.mark.parametrize("kit, relative, change, key", BROKEN,
                         ids=[f"{kit}-{Path(relative).name}-{'missing' if change is None else 'garbled'}"
                              for kit, relative, change, _ in BROKEN])
def test_broken_kit_file(tmp_path, monkeypatch, kit, relative, change, key):
    trees = SKY130_TREES if kit == "sky130" else SG13G2_TREES
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, trees, {relative: change})))
    with pytest.raises(devices.DeviceError) as caught:
        devices.rules(kit)
    print(caught.value)
    assert caught.value.key.lower() == key.lower()


# Each pair holds a limit where the other rule of the two wins in the kit as shipped.
OTHER_RULE_WINS = [
    ("sky130", devices.SKY130_KLAYOUT_DRC, replaced("capm width : 1.0um", "capm width : 2.5um"), 1, "min_side", 2.5),
    ("sky130", devices.SKY130_MAGIC_DEVICES, replaced("lmax 30.0 wmax 30.0", "lmax 20.0 wmax 30.0"), 1, "max_side",
     20.0),
    ("sg13g2", devices.SG13G2_DRC_RULES, replaced('"Mim_a": 1.14,', '"Mim_a": 1.5,'), 1, "min_side", 1.5),
    ("sg13g2", devices.SG13G2_DRC_RULES, replaced('"Rhi_f": 0.5,', '"Rhi_f": 1.2,'), 0, "min_length", 1.2),
]


@pytest.mark.parametrize("kit, relative, change, device, name, value", OTHER_RULE_WINS,
                         ids=[f"{kit}-{name}" for kit, _, _, _, name, _ in OTHER_RULE_WINS])
def test_the_other_rule_wins(tmp_path, monkeypatch, kit, relative, change, device, name, value):
    trees = SKY130_TREES if kit == "sky130" else SG13G2_TREES
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, trees, {relative: change})))
    assert getattr(devices.rules(kit)[device], name) == value


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_intact_copy_reads_the_same(tmp_path, monkeypatch, kit):
    expected = devices.rules(kit)
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, SKY130_TREES if kit == "sky130" else SG13G2_TREES, {})))
    assert devices.rules(kit) == expected


def test_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(devices.DeviceError) as caught:
        devices.rules("sky130")
    assert caught.value.key == "PDK_ROOT"


# strips' capacitance to the substrate

def test_poly_capacitance_of_a_strip():
    # 0.69 um by 100 um at 106.13 aF/um2 and 55.27 aF/um: 69 * 0.10613 + 201.38 * 0.05527 = 18.453 fF
    poly = devices.poly_capacitance("sky130")
    strip = devices.Resistor("res_high_po", 0.69, 100.0, 1, 0.0, 0.0, 0.0, 0.0)
    assert poly.strip(strip) == pytest.approx(18.453e-15, rel=1e-4)
    assert poly.strip(devices.Resistor("res_high_po", 0.69, 100.0, 3, 0.0, 0.0, 0.0, 0.0)) == pytest.approx(
        3 * 18.453e-15, rel=1e-4)
    sg13g2 = devices.poly_capacitance("sg13g2")
    assert (sg13g2.f_per_um2, sg13g2.f_per_um) == pytest.approx((87.433e-18, 44.537e-18))


@pytest.mark.parametrize("kit, relative, change", [
    ("sky130", devices.SKY130_MAGIC_TECH, replaced(" defaultareacap     *poly active 106.13",
                                                   " defaultareacap     *poly active 1o6.13")),
    ("sky130", devices.SKY130_MAGIC_TECH, replaced(" defaultperimeter   *poly active 55.27", "")),
    ("sg13g2", devices.SG13G2_MAGIC_EXTRACT, None),
], ids=["sky130-garbled", "sky130-missing-line", "sg13g2-missing-file"])
def test_broken_poly_capacitance(tmp_path, monkeypatch, kit, relative, change):
    trees = SKY130_TREES if kit == "sky130" else SG13G2_TREES + ("ihp-sg13g2/libs.tech/magic",)
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, trees, {relative: change})))
    with pytest.raises(devices.DeviceError):
        devices.poly_capacitance(kit)


def test_poly_capacitance_of_nokit():
    with pytest.raises(devices.DeviceError) as caught:
        devices.poly_capacitance("nokit")
    assert caught.value.key == "kit"
