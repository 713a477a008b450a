import math
import pickle
import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from loopsizer import corners as corner_table
from loopsizer import gmid
from loopsizer.corners import CornerError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gmid"
SIGN = {"nmos": 1, "pmos": -1}


def table(kit="sg13g2", polarity="nmos"):
    return gmid.Table(CASES / f"{kit}_{polarity}_tt.pkl", kit)


def raw_plane(kit, polarity, i, j):
    """The plane's L and VSB, and its vectors as ngspice wrote them."""
    path = CASES / f"raw/{kit}_{polarity}_tt_plane_{i}_{j}.txt"
    first, second = path.read_text().splitlines()[:2]
    bias = dict(re.findall(r"(L|VSB)=(\S+?),? ", first + " "))
    names = second.lstrip("# ").split()
    values = np.loadtxt(path)
    return float(bias["L"]), float(bias["VSB"]), {name: values[:, k] for k, name in enumerate(names)}


# lookups on the grid
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_lookup_at_swept_point_equals_raw_value(kit, polarity):
    lookup = table(kit, polarity)
    axes = lookup.axes
    length, vsb, raw = raw_plane(kit, polarity, 1, 1)
    assert (length, vsb) == (axes["L"][1], axes["VSB"][1])
    device = gmid.KITS[kit].path(polarity)
    nvgs, nvds = len(axes["VGS"]), len(axes["VDS"])

    for vgs_index, vds_index in [(nvgs * 2 // 3, 2), (nvgs - 1, nvds - 1)]:
        row = vds_index * nvgs + vgs_index
        assert raw["v(v-sweep)"][row] == pytest.approx(SIGN[polarity] * axes["VGS"][vgs_index], abs=1e-9)
        point = dict(L=length, VGS=axes["VGS"][vgs_index], VDS=axes["VDS"][vds_index], VSB=vsb)
        gm = raw[f"@{device}[gm]"][row] / gmid.REFERENCE_WIDTH
        current = -SIGN[polarity] * raw["i(vd)"][row] / gmid.REFERENCE_WIDTH
        assert gm > 0 and current > 0
        assert lookup.look_up("GM", **point) == pytest.approx(gm, rel=1e-12)
        assert lookup.look_up("ID", **point) == pytest.approx(current, rel=1e-12)
        assert lookup.look_up("GM_ID", **point) == pytest.approx(gm / current, rel=1e-12)


def test_ratio_against_ratio_passes_through_grid_points():
    lookup = table()
    axes = lookup.axes
    point = dict(L=axes["L"][0], VDS=axes["VDS"][3], VSB=0.0)
    gm_id = lookup.look_up("GM_ID", VGS=axes["VGS"], **point)
    peak = int(np.argmax(gm_id))
    index = peak + 4
    expected = lookup.look_up("GM_CGG", VGS=axes["VGS"][index], **point)
    assert lookup.look_up("GM_CGG", GM_ID=gm_id[index], **point) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_derived_quantities_follow_from_the_table(kit, polarity):
    data = table(kit, polarity).data
    shape = (len(data["L"]), len(gmid.NOISE_DENSITIES))
    assert list(data["NOISE_DENSITY"]) == list(gmid.NOISE_DENSITIES)
    for key in ("KFLICKER", "AFLICKER", "GAMMA", "NOISE_GM_ID"):
        assert np.shape(data[key]) == shape
    assert np.all((0.5 < data["GAMMA"]) & (data["GAMMA"] < 2.5))
    assert np.all((0.5 < data["AFLICKER"]) & (data["AFLICKER"] < 1.5))

    # each point takes the factors of its own length and ID L / W
    lengths = data["L"][:, None, None, None]
    density = data["ID"] * lengths
    gamma = gmid.along_density(data["GAMMA"], density)
    assert np.allclose(data["STH"], 4 * gmid.BOLTZMANN * data["TEMP"] * gamma * data["GM"])
    assert np.allclose(data["SFL"], gmid.along_density(data["KFLICKER"], density) * data["GM"] ** 2 / lengths)
    strong = data["CGG"] > 0
    assert np.allclose(data["FT"][strong], data["GM"][strong] / (2 * math.pi * data["CGG"][strong]))


# The BSIM4 cards of SKY130 give the NMOS flicker an exponent of 0.84 and the PMOS one of 1.
@pytest.mark.parametrize("polarity, exponent", [("nmos", 0.84), ("pmos", 1.0)])
def test_flicker_exponent_of_the_sky130_devices(polarity, exponent):
    assert np.allclose(table("sky130", polarity).data["AFLICKER"], exponent, atol=0.005)


# The three densities put the SKY130 NMOS at gm/ID of about 20, 14 and 8 at L = 1 um in tt.
def test_noise_runs_span_the_gm_id_of_the_op_amps():
    data = table("sky130", "nmos").data
    gm_id = data["NOISE_GM_ID"][list(data["L"]).index(1.0)]
    assert gm_id[0] > 19 and gm_id[-1] < 9 and np.all(np.diff(gm_id) < 0)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_along_density_between_and_outside_the_runs(order):
    values = np.array([[1.0, 2.0, 4.0][::order]])
    densities = np.array(gmid.NOISE_DENSITIES)
    middle = math.sqrt(densities[0] * densities[1])
    points = np.array([[densities[0], middle, densities[2], densities[0] / 10, densities[2] * 10, 0.0]])
    found = gmid.along_density(values, points)[0]
    assert found[0] == pytest.approx(values[0, 0]) and found[2] == pytest.approx(values[0, 2])
    assert found[1] == pytest.approx(math.sqrt(values[0, 0] * values[0, 1]))
    assert found[3] == pytest.approx(values[0, 0]) and found[5] == pytest.approx(values[0, 0])
    assert found[4] == pytest.approx(values[0, 2])


# flicker law of the noise runs
SWEEP = np.logspace(4, 6, 21)
WHITE = 2e-15
COEFFICIENT = 1e-11


def law(exponent=0.84, coefficient=COEFFICIENT):
    return coefficient * SWEEP ** -exponent


def spectrum(exponent=0.84, coefficient=COEFFICIENT, white=WHITE):
    return white + law(exponent, coefficient)


@pytest.mark.parametrize("exponent", [0.84, 1.0, 1.2])
def test_flicker_law_recovers_the_law_and_the_floor(exponent):
    coefficient, fitted, white = gmid.flicker_law(SWEEP, spectrum(exponent), law(exponent))
    assert coefficient == pytest.approx(COEFFICIENT, rel=1e-9)
    assert fitted == pytest.approx(exponent, rel=1e-9)
    assert white == pytest.approx(WHITE, rel=1e-9)


# A ripple of +d and -d on alternate points of the density leaves 1.12 d between it and the law
# (1.90 % and 2.02 % here), because the ripple also moves the mean white floor a little.
@pytest.mark.parametrize("scale, fails", [(0.85, False), (0.9, True)])
def test_ripple_just_inside_and_past_the_fit_tolerance(scale, fails):
    ripple = np.where(np.arange(SWEEP.size) % 2, -1.0, 1.0) * scale * gmid.FIT_TOLERANCE
    density = spectrum() * (1 + ripple)
    if fails:
        with pytest.raises(gmid.TableError, match="misses the noise density"):
            gmid.flicker_law(SWEEP, density, law())
    else:
        assert gmid.flicker_law(SWEEP, density, law())[1] == pytest.approx(0.84, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["larger first", "larger last"])
def test_fit_names_the_worst_frequency_in_either_order(order):
    density = spectrum()
    first, second = 5, 15
    bumps = [0.06, 0.04][::order]
    density[first] *= 1 + bumps[0]
    density[second] *= 1 + bumps[1]
    worst = SWEEP[first if order == 1 else second]
    with pytest.raises(gmid.TableError, match=f"at {worst:g} Hz"):
        gmid.flicker_law(SWEEP, density, law())


@pytest.mark.parametrize("frequency, density, flicker, message", [
    (SWEEP, spectrum()[:-1], law()[:-1], "frequencies,"),
    (SWEEP, spectrum(), law()[:-1], "flicker values"),
    (SWEEP, np.where(SWEEP == SWEEP[10], np.nan, spectrum()), law(), "not positive and rising"),
    (SWEEP, spectrum(), np.where(SWEEP == SWEEP[10], 0.0, law()), "not positive and rising"),
    (SWEEP[::-1], spectrum()[::-1], law()[::-1], "not positive and rising"),
    (SWEEP[:18], spectrum()[:18], law()[:18], "does not cover"),
    (SWEEP[3:], spectrum()[3:], law()[3:], "does not cover"),
    (SWEEP, spectrum(), 2 * spectrum(), "flicker part exceeds"),
])
def test_spectrum_the_fit_cant_use(frequency, density, flicker, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.flicker_law(frequency, density, flicker)


def write_raw(path, names, columns):
    header = (f"Title: x\nNo. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n"
              + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)))
    path.write_bytes(header.encode() + b"Binary:\n" + np.column_stack(columns).astype("<f8").tobytes())


# A noise run of an NMOS as ngspice writes it, onoise in V/sqrt(Hz) of one volt per ampere.
GM, LENGTH, DENSITY = 2e-4, 0.5, 1.5e-6
CURRENT = DENSITY * gmid.REFERENCE_WIDTH / LENGTH
SKY130_FLICKER = ["onoise.m.xm1.msky130_fd_pr__nfet_01v8.1overf"]
SG13G2_FLICKER = ["onoise_n.xm1.nsg13_lv_nmos_flicker"] * 2


def write_run(folder, flicker_names=SKY130_FLICKER, frequency=SWEEP, current=CURRENT, gm=GM):
    total = np.sqrt(WHITE + COEFFICIENT * frequency ** -0.84) * gm
    flicker = np.sqrt(COEFFICIENT * frequency ** -0.84) * gm
    parts = [flicker, *[np.zeros(frequency.size)] * len(flicker_names)][:len(flicker_names)]
    write_raw(folder / "noise_1_2.raw", ["frequency", *flicker_names, "onoise_spectrum"], [frequency, *parts, total])
    np.savetxt(folder / "reference_1_2.txt", [[0.9, gm, 0.9, -current]])


@pytest.mark.parametrize("kit, names", [("sky130", SKY130_FLICKER), ("sg13g2", SG13G2_FLICKER)])
def test_noise_factors_of_a_run(tmp_path, kit, names):
    kelvin = 300.0
    write_run(tmp_path, names)
    coefficient, exponent, gamma, gm_id = gmid.noise_factors(tmp_path, gmid.KITS[kit], "nmos", (1, 2), LENGTH,
                                                             DENSITY, kelvin)
    assert coefficient == pytest.approx(COEFFICIENT * gmid.REFERENCE_WIDTH * LENGTH, rel=1e-9)
    assert exponent == pytest.approx(0.84, rel=1e-9)
    assert gamma == pytest.approx(WHITE * GM / (4 * gmid.BOLTZMANN * kelvin), rel=1e-9)
    assert gm_id == pytest.approx(GM / CURRENT)


@pytest.mark.parametrize("offset, fails", [(0.009, False), (0.011, True), (-0.011, True)])
def test_run_current_just_inside_and_past_its_density(tmp_path, offset, fails):
    write_run(tmp_path, current=CURRENT * (1 + offset))
    arguments = (tmp_path, gmid.KITS["sky130"], "nmos", (1, 2), LENGTH, DENSITY, 300.0)
    if fails:
        with pytest.raises(gmid.TableError, match="ran at ID = "):
            gmid.noise_factors(*arguments)
    else:
        gmid.noise_factors(*arguments)


@pytest.mark.parametrize("case, message", [
    ("missing", "left no readable spectrum"),
    ("garbled", "left no readable spectrum"),
    ("old sweep", "swept 1000 Hz to 1e\\+08 Hz"),
    ("no gm", "gave gm = 0.0"),
    ("no flicker", "lists no flicker source ending in .1overf"),
    ("other kit", "lists no flicker source ending in .1overf"),
])
def test_noise_run_that_cant_be_used(tmp_path, case, message):
    if case == "old sweep":
        write_run(tmp_path, frequency=np.logspace(3, 8, 51))
    elif case == "no gm":
        write_run(tmp_path, gm=0.0)
    elif case == "no flicker":
        write_run(tmp_path, [])
    elif case == "other kit":
        write_run(tmp_path, SG13G2_FLICKER)
    else:
        write_run(tmp_path)
    if case == "missing":
        (tmp_path / "noise_1_2.raw").unlink()
    elif case == "garbled":
        (tmp_path / "noise_1_2.raw").write_bytes(b"Title: x\nNo. Points: many\nBinary:\n")
    with pytest.raises(gmid.TableError, match=f"the .noise run at L = 0.5 um and ID L / W = 1.5e-06 A .*{message}"):
        gmid.noise_factors(tmp_path, gmid.KITS["sky130"], "nmos", (1, 2), LENGTH, DENSITY, 300.0)


# a separate .op of both devices
def test_gm_id_against_operating_point():
    kit = gmid.KITS["sg13g2"]
    library, preload = kit.header("tt")
    bias = dict(L=1.0, VGS=0.55, VDS=0.6, VSB=0.4)
    lines = ["* gm/ID check of both SG13G2 devices", *library, ".temp 27"]
    for polarity, sign in SIGN.items():
        name = polarity[0]
        lines += [f"X{name} d{name} g{name} 0 b{name} {kit.devices[polarity]} "
                  f"w={gmid.REFERENCE_WIDTH}u l={bias['L']}u ng=1",
                  f"vd{name} d{name} 0 {sign * bias['VDS']}", f"vg{name} g{name} 0 {sign * bias['VGS']}",
                  f"vb{name} b{name} 0 {-sign * bias['VSB']}"]
    printed = " ".join(f"i(vd{p[0]}) @n.x{p[0]}.n{kit.devices[p]}[gm]" for p in SIGN)
    lines += [".control", *preload, "op", f"print {printed}", ".endc", ".end"]

    with tempfile.TemporaryDirectory() as folder:
        output = gmid.run_deck("\n".join(lines) + "\n", folder)
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", output, re.M)}

    for polarity, sign in SIGN.items():
        name = polarity[0]
        current = -sign * values[f"i(vd{name})"]
        gm = values[f"@n.x{name}.n{kit.devices[polarity]}[gm]"]
        expected = table("sg13g2", polarity).look_up("GM_ID", **bias)
        assert gm / current == pytest.approx(expected, rel=0.02)


# deck and raw files
def test_pmos_deck_sweeps_negative_with_the_bulk_above():
    grid = gmid.small_grid("sg13g2")
    text = gmid.deck("sg13g2", "pmos", "tt", 27, grid, "/folder")
    assert text.startswith("* gm/ID sweep of sg13_lv_pmos, tt at 27 C\n")
    assert "dc vg 0 -1.2 -0.05 vd 0 -1.2 -0.2" in text
    assert "alter vb dc=0.4" in text and "alter vb dc=-0.4" not in text
    assert text.count("\nreset\n") == len(grid.lengths)


# Every length gets one noise run at each density, after the gate voltage is found for it.
def test_deck_runs_noise_at_every_length_and_density():
    grid = gmid.small_grid("sky130")
    text = gmid.deck("sky130", "nmos", "tt", 27, grid, "/folder")
    for i, length in enumerate(grid.lengths):
        block = text.split(f"alterparam len={length}\n")[1].split("alterparam")[0]
        for k, density in enumerate(gmid.NOISE_DENSITIES):
            current = density * gmid.REFERENCE_WIDTH / length
            assert f"when logid={math.log(current):.9g} cross=last" in block
            assert f"write /folder/noise_{i}_{k}.raw" in block
    assert text.count("noise v(out) vg dec 10 10000 1e+06 1\n") == len(grid.lengths) * len(gmid.NOISE_DENSITIES)


def test_truncated_raw_file(tmp_path):
    header = ("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
              "\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd)\tcurrent\n")
    path = tmp_path / "plane_0_0.raw"
    path.write_bytes(header.encode() + b"Binary:\n" + np.arange(5, dtype="<f8").tobytes())
    with pytest.raises(gmid.TableError, match="holds 5 values, expected 6"):
        gmid.read_raw(path)
    path.write_bytes(header.encode() + b"Binary:\n" + np.arange(6, dtype="<f8").tobytes())
    assert list(gmid.read_raw(path)["i(vd)"]) == [1.0, 3.0, 5.0]


# largest and smallest picks
def write_limits(root, corners):
    (root / "signoff").mkdir(exist_ok=True)
    text = "".join(f'[[corner]]\nname = "{process}"\nprocess = "{process}"\nvdd = 1.8\ntemp = {temp}\n\n'
                   for process, temp in corners)
    corner_table.limits_path("sky130", root).write_text(text)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_coldest_and_hottest_corners_in_either_order(tmp_path, order):
    write_limits(tmp_path, [("ss", -40), ("tt", 27), ("ff", 125)][::order])
    assert gmid.corners("sky130", tmp_path) == {"tt": ("tt", 27), "ss": ("ss", -40), "ff": ("ff", 125)}


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_extremes_that_are_not_ss_and_ff(tmp_path, order):
    write_limits(tmp_path, [("ff", -40), ("tt", 27), ("ss", 125)][::order])
    with pytest.raises(CornerError, match="expected ss coldest and ff hottest"):
        gmid.corners("sky130", tmp_path)


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_tied_extremes(tmp_path, order):
    write_limits(tmp_path, [("ss", -40), ("sf", -40), ("tt", 27), ("ff", 125)][::order])
    with pytest.raises(CornerError, match="not unique"):
        gmid.corners("sky130", tmp_path)


def test_corners_of_both_kits():
    for kit in gmid.KITS:
        found = gmid.corners(kit, ROOT)
        assert found["ss"][1] == -40 and found["ff"][1] == 125 and found["tt"][0] == "tt"


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_query_order_does_not_hide_a_point_outside(order):
    lookup = table()
    for axis, grid in lookup.axes.items():
        for outside in (grid.min() - 0.05, grid.max() + 0.05):
            values = [float(np.median(grid)), outside][::order]
            with pytest.raises(gmid.TableError, match=f"^{axis} = "):
                lookup.look_up("GM", **{axis: values})


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_ratio_argument_range_in_either_order(order):
    lookup = table()
    point = dict(L=1.0, VDS=0.6)
    inside = lookup.look_up("GM_CGG", GM_ID=[8.0, 14.0][::order], **point)
    assert np.all(np.isfinite(inside)) and (inside[0] > inside[1]) == (order == 1)
    for wanted in ([8.0, 60.0], [0.5, 8.0]):
        with pytest.raises(gmid.TableError, match="^GM_ID = "):
            lookup.look_up("GM_CGG", GM_ID=wanted[::order], **point)


# files that can't be used
def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.Table(tmp_path / "sg13g2_nmos_tt.pkl", "sg13g2")


def test_truncated_table(tmp_path):
    data = (CASES / "sg13g2_nmos_tt.pkl").read_bytes()
    path = tmp_path / "sg13g2_nmos_tt.pkl"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.Table(path, "sg13g2")


def test_table_without_a_quantity(tmp_path):
    data = pickle.loads((CASES / "sg13g2_nmos_tt.pkl").read_bytes())
    del data["CGG"]
    path = tmp_path / "sg13g2_nmos_tt.pkl"
    path.write_bytes(pickle.dumps(data))
    with pytest.raises(gmid.TableError, match="missing CGG"):
        gmid.Table(path, "sg13g2")


def test_table_of_another_kit():
    with pytest.raises(gmid.TableError, match="table is for kit sg13g2, not sky130"):
        gmid.Table(CASES / "sg13g2_nmos_tt.pkl", "sky130")


def test_unknown_kit():
    with pytest.raises(gmid.TableError, match="unknown kit 'nokit'"):
        gmid.Table(CASES / "sg13g2_nmos_tt.pkl", "nokit")


def test_output_that_pygmid_cant_give():
    with pytest.raises(gmid.TableError, match="ratio output"):
        table().look_up("ID", GM_ID=10.0, L=1.0, VDS=0.6)


# every axis, below and above
@pytest.mark.parametrize("side", ["below", "above"])
@pytest.mark.parametrize("axis", gmid.AXES)
def test_axis_out_of_range_is_named(axis, side):
    lookup = table("sky130")
    grid = lookup.axes[axis]
    value = grid.min() - 0.01 if side == "below" else grid.max() + 0.01

    # without pygmid behind it, only the guard can answer
    lookup.lookup = None
    with pytest.raises(gmid.TableError, match=f"^{axis} = .* outside the table's {axis} range"):
        lookup.look_up("GM_ID", **{axis: value})
