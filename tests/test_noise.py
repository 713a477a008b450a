"""The in-band noise budget: hand calculations, scaling, limits, garbled inputs and ngspice .noise."""

import json
import math
import pickle
import re
import time
from dataclasses import replace
from functools import lru_cache
from pathlib import Path

import numpy as np
import pytest

from loopsizer import noise, ntf, opamp, render, sizer, spice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build/gmid"
SMALL_TABLES = ROOT / "tests/cases/gmid"
COEFFICIENTS = ROOT / "build/ctdsm_sky130/coefficients.json"
DECK = ROOT / "tests/cases/noise/integrator.sp"
NETLIST = ROOT / "netlist/sky130/opamp.spice"
SIZING = ROOT / "sizing/sky130/opamp.toml"
DESIGN = ROOT / "sizing/sky130/opamp_design.toml"
IDEAL = noise.OpampNoise(0.0, 0.0)
BOLTZMANN = 1.380649e-23
HOT_C = 125.0
HOT_VDD = 1.98

# The summer's resistors are not sized yet, so these follow the plan's rules: a 50 kOhm feedback
# resistor, summing gains scaled for a noise gain of 2 and a pull-up that sets Vx = 0.6 vdd.
SUMMER_FEEDBACK_OHM = 50e3
SUMMER_NOISE_GAIN = 2.0


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@lru_cache(maxsize=None)
def design_loop():
    if not COEFFICIENTS.is_file():
        pytest.fail(f"{COEFFICIENTS} is missing, and make design builds it")
    data = json.loads(COEFFICIENTS.read_text())
    return data["coefficients"], data["fs_hz"]


def today(**changes):
    """Today's passives: R1 = R2 = 50 kOhm, pull-ups of 2 R1 and 4 R2, the T-network of the NTF study."""
    loop, fs = design_loop()
    period = 1 / fs
    r1 = r2 = 50e3
    c1 = period / (loop["k1"] * r1)
    rg = period / (loop["g"] * c1)
    rsf = SUMMER_FEEDBACK_OHM

    # The pull-up carries a quarter of the other conductance for Vx = 0.6 vdd, so the noise gain
    # is 1.25 (1 + rsf G), with G the inputs' conductance and rsf / ra0 = scale a0 and so on.
    scale = (SUMMER_NOISE_GAIN / 1.25 - 1) / sum(loop[name] for name in ("a0", "a1", "a2", "kb"))
    inputs = {key: rsf / (scale * loop[name]) for key, name in noise.SUMMER_INPUTS.items()}
    rspu = 4 / (sum(1 / value for value in inputs.values()) + 1 / rsf)
    network = noise.Network(r1=r1, rpu1=2 * r1, rt=ntf.TEE_ARM_OHMS, rsh=ntf.tee_shunt(rg), c1=c1, r2=r2,
                            rpu2=4 * r2, c2=period / (loop["k2"] * r2), rspu=rspu, rsf=rsf, **inputs)
    return replace(network, **changes)


def run(network=None, opamps=(IDEAL, IDEAL, IDEAL), coefficients=None, **settings):
    loop, fs = design_loop()
    return noise.budget(network or today(), opamps, coefficients or loop, fs, HOT_C, HOT_VDD, **settings)


# hand calculations and scaling

def test_first_integrator_resistors_against_the_hand_calculation():
    # 4 k T (R1 + Rdac) + 4 k T R1^2 / Rpu1 a half, both halves, times the 30 bins of fs / 4096
    network = today()
    budget = run(network)
    _, fs = design_loop()
    kelvin = HOT_C + 273.15
    density = 2 * 4 * BOLTZMANN * kelvin * (2 * network.r1 + network.r1 ** 2 / network.rpu1)
    hand = math.sqrt(density * 30 * fs / 4096)
    model = math.sqrt(sum(budget.sources[name] ** 2 for name in ("r1", "rdac", "rpu1")))
    assert model == pytest.approx(hand, rel=0.01)


def test_summer_shares_grow_with_the_root_of_their_resistance():
    base = today()
    doubled = replace(base, **{key: 2 * getattr(base, key) for key in ("ra0", "ra1", "ra2", "rkb", "rspu", "rsf")})
    before, after = run(base), run(doubled)
    for name in before.sources:
        factor = math.sqrt(2) if name in ("ra0", "ra1", "ra2", "rkb", "rspu", "rsf") else 1.0
        assert after.sources[name] == pytest.approx(factor * before.sources[name], rel=1e-9), name


def test_first_integrator_shares_grow_as_c1_halves_at_the_same_rc():
    base = today()
    halved = replace(base, c1=base.c1 / 2, r1=2 * base.r1, rpu1=2 * base.rpu1, rt=2 * base.rt, rsh=2 * base.rsh)
    opamps = (noise.OpampNoise(1e-16, 1e-10),) * 3
    before, after = run(base, opamps), run(halved, opamps)
    for name in before.sources:
        factor = math.sqrt(2) if name in ("r1", "rdac", "rpu1", "rt", "rsh") else 1.0
        assert after.sources[name] == pytest.approx(factor * before.sources[name], rel=1e-9), name


def band_integral(exponent, band):
    """The integral of 1 / f^exponent over the band, by the trapezoidal rule on a fine grid."""
    frequency = np.geomspace(*band, 200001)
    values = frequency ** -exponent
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def test_band_is_bins_3_to_32_of_the_record():
    assert noise.BAND_HZ == (3 * 32e6 / 4096, 32 * 32e6 / 4096)


def test_opamp_noise_follows_the_tables_factors():
    pair, load, gm1, gm3, current = (10.0, 0.38), (5.0, 0.98), 160e-6, 70e-6, 10e-6
    result = noise.opamp_noise("sky130", "ff", HOT_C, pair, load, gm1, gm3, TABLES, pair_current=current,
                               load_current=current)
    pair_k, pair_af, pair_gamma = noise.noise_factors("sky130", "nmos", "ff", HOT_C, pair, current, TABLES)
    load_k, load_af, load_gamma = noise.noise_factors("sky130", "pmos", "ff", HOT_C, load, current, TABLES)
    four_kt = 4 * BOLTZMANN * (HOT_C + 273.15)
    assert result.white_v2_hz == pytest.approx(2 * four_kt * (pair_gamma / gm1 + load_gamma * gm3 / gm1 ** 2))

    # the 1 / f coefficient carries the devices' own flicker power over the band
    band = noise.BAND_HZ
    power = 2 * (pair_k / 3.8 * band_integral(pair_af, band) + load_k / 4.9 * (gm3 / gm1) ** 2
                 * band_integral(load_af, band))
    assert result.flicker_v2 * band_integral(1.0, band) == pytest.approx(power, rel=1e-6)


# (250000^0.16 - 23437.5^0.16) / 0.16 against ln(32 / 3) is 6.08, and a load of tiny gm drops out
def test_nmos_flicker_in_band_is_six_times_its_1hz_law():
    pair_k, pair_af, _ = noise.noise_factors("sky130", "nmos", "tt", 27, (1.0, 1.0), 1.5e-6, TABLES)
    result = noise.opamp_noise("sky130", "tt", 27, (1.0, 1.0), (1.0, 1.0), 1e-4, 1e-12, TABLES,
                               pair_current=1.5e-6, load_current=1.5e-6)
    assert pair_af == pytest.approx(0.84, abs=0.005)
    assert result.flicker_v2 / (2 * pair_k) == pytest.approx(6.08, rel=0.01)


def tables_with(tmp_path, changes):
    """Copies of the small sky130 tt tables with some entries changed, None to drop one.

    A callable change is given the table's entry and returns the new one.
    """
    for polarity in ("nmos", "pmos"):
        data = pickle.loads((SMALL_TABLES / f"sky130_{polarity}_tt.pkl").read_bytes())
        for key, value in changes.get(polarity, {}).items():
            if value is None:
                del data[key]
            elif callable(value):
                data[key] = value(data[key])
            else:
                data[key] = value
        (tmp_path / f"sky130_{polarity}_tt.pkl").write_bytes(pickle.dumps(data))
    return tmp_path


def ones(values):
    return np.ones_like(values)


def test_exponent_of_one_keeps_the_1hz_coefficient(tmp_path):
    folder = tables_with(tmp_path, {"nmos": {"AFLICKER": ones}, "pmos": {"AFLICKER": ones}})
    pair, load, gm1, gm3, current = (10.0, 0.38), (5.0, 0.98), 160e-6, 70e-6, 10e-6
    pair_k, _, _ = noise.noise_factors("sky130", "nmos", "tt", 27, pair, current, folder)
    load_k, _, _ = noise.noise_factors("sky130", "pmos", "tt", 27, load, current, folder)
    for band in (noise.BAND_HZ, (10.0, 1e6)):
        result = noise.opamp_noise("sky130", "tt", 27, pair, load, gm1, gm3, folder, band, pair_current=current,
                                   load_current=current)
        assert result.flicker_v2 == pytest.approx(2 * (pair_k / 3.8 + load_k / 4.9 * (gm3 / gm1) ** 2), rel=1e-12)


def with_entry(row, column, value):
    def change(values):
        values = np.array(values, dtype=float)
        values[row, column] = value
        return values
    return change


@pytest.mark.parametrize("changes, message", [
    ({"nmos": {"AFLICKER": None}}, "nmos tt table holds no AFLICKER"),
    ({"pmos": {"KFLICKER": None}}, "pmos tt table holds no KFLICKER"),
    ({"nmos": {"NOISE_DENSITY": None}}, "nmos tt table holds no NOISE_DENSITY"),
    ({"nmos": {"AFLICKER": with_entry(1, 0, float("nan"))}}, "AFLICKER = nan at L = 1 um"),
    ({"pmos": {"GAMMA": with_entry(0, 2, -1.0)}}, "GAMMA = -1 at L = 0.15 um and ID L / W = 7.5e-06 A"),
    ({"nmos": {"KFLICKER": 2.8e-10}}, "KFLICKER has shape (), expected (2, 3)"),
    ({"pmos": {"GAMMA": lambda values: values[:, :2]}}, "GAMMA has shape (2, 2), expected (2, 3)"),
    ({"nmos": {"KFLICKER": lambda values: values.T}}, "KFLICKER has shape (3, 2), expected (2, 3)"),
    ({"nmos": {"NOISE_DENSITY": lambda values: values[::-1]}}, "NOISE_DENSITY is not a rising row"),
    ({"pmos": {"NOISE_DENSITY": "3e-7 1.5e-6 7.5e-6"}}, "NOISE_DENSITY is not a rising row"),
])
def test_table_without_usable_noise_factors_names_it(tmp_path, changes, message):
    folder = tables_with(tmp_path, changes)
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise("sky130", "tt", 27, (10, 0.38), (5, 0.98), 160e-6, 70e-6, folder, pair_current=10e-6,
                          load_current=10e-6)
    assert error.value.key == "tables"
    assert message in str(error.value)


# interpolation between the noise runs

def small_table(polarity="nmos"):
    return pickle.loads((SMALL_TABLES / f"sky130_{polarity}_tt.pkl").read_bytes())


def factors_at(folder, length, density, polarity="nmos", width=10.0):
    return noise.noise_factors("sky130", polarity, "tt", 27, (width, length), density * width / length, folder)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_factors_on_the_grid_are_the_stored_ones(polarity):
    data = small_table(polarity)
    for i, length in enumerate(data["L"]):
        for k, density in enumerate(data["NOISE_DENSITY"]):
            found = factors_at(SMALL_TABLES, length, density, polarity)
            stored = [data[key][i, k] for key in noise.NOISE_FACTORS]
            assert found == pytest.approx(stored, rel=1e-12)


# At the geometric mean of two lengths each factor is the geometric mean of the two runs.
@pytest.mark.parametrize("order", [1, -1], ids=["larger at the shorter", "larger at the longer"])
def test_factor_between_two_lengths_lies_between_them(tmp_path, order):
    rows = np.array([[2e-10, 3e-10, 4e-10], [1e-10, 1.5e-10, 2e-10]])[::order]
    folder = tables_with(tmp_path, {"nmos": {"KFLICKER": rows}})
    lengths = small_table()["L"]
    middle = math.sqrt(lengths[0] * lengths[1])
    for k, density in enumerate(small_table()["NOISE_DENSITY"]):
        low, high = sorted(rows[:, k])
        found = factors_at(folder, middle, density)[0]
        assert low < found < high
        assert found == pytest.approx(math.sqrt(low * high), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["larger at the lower", "larger at the higher"])
def test_factor_between_two_densities_lies_between_them(tmp_path, order):
    rows = np.array([[1.2, 1.6, 2.0], [1.4, 1.8, 2.2]])[:, ::order]
    folder = tables_with(tmp_path, {"nmos": {"GAMMA": rows}})
    densities = small_table()["NOISE_DENSITY"]
    middle = math.sqrt(densities[1] * densities[2])
    for i, length in enumerate(small_table()["L"]):
        low, high = sorted(rows[i, 1:])
        found = factors_at(folder, length, middle)[2]
        assert low < found < high


@pytest.mark.parametrize("scale, fails", [(1 + 1e-10, False), (1 + 1e-8, True)])
@pytest.mark.parametrize("side", ["below", "above"])
def test_length_just_at_and_past_the_noise_runs(side, scale, fails):
    lengths = small_table()["L"]
    length = lengths[0] / scale if side == "below" else lengths[-1] * scale
    density = small_table()["NOISE_DENSITY"][1]
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            factors_at(SMALL_TABLES, length, density)
        assert error.value.key == "device.l_um"
        assert "outside the noise runs' L range 0.15 to 1 um" in str(error.value)
    else:
        edge = 0 if side == "below" else -1
        assert factors_at(SMALL_TABLES, length, density)[0] == pytest.approx(small_table()["KFLICKER"][edge, 1],
                                                                             rel=1e-6)


@pytest.mark.parametrize("scale, fails", [(1 + 1e-10, False), (1 + 1e-8, True)])
@pytest.mark.parametrize("side", ["below", "above"])
def test_density_just_at_and_past_the_noise_runs(side, scale, fails):
    densities = small_table()["NOISE_DENSITY"]
    density = densities[0] / scale if side == "below" else densities[-1] * scale
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            factors_at(SMALL_TABLES, 1.0, density)
        assert error.value.key == "current"
    else:
        factors_at(SMALL_TABLES, 1.0, density)


def test_opamp_names_the_device_outside_the_noise_runs():
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise("sky130", "tt", 27, (10, 0.38), (5, 1.2), 160e-6, 70e-6, SMALL_TABLES, pair_current=10e-6,
                          load_current=10e-6)
    assert error.value.key == "load.l_um"
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise("sky130", "tt", 27, (10, 0.38), (5, 0.98), 160e-6, 70e-6, SMALL_TABLES, pair_current=1e-6,
                          load_current=10e-6)
    assert error.value.key == "pair_current"


def test_sizing_takes_each_device_at_its_own_length_and_current(monkeypatch):
    calls = []
    factors = noise._noise_factors

    def record(kit, polarity, process, temp_c, device, current, *rest):
        calls.append((polarity, tuple(device), current))
        return factors(kit, polarity, process, temp_c, device, current, *rest)

    monkeypatch.setattr(noise, "_noise_factors", record)
    noise.opamp_noise_from_sizing(SIZING, DESIGN, "sky130", "tt", 27, TABLES)
    _, _, sizes = render.load(SIZING)
    current = opamp.currents(sizes, render.read_toml(DESIGN)["ibias_a"])["pair"]
    assert calls == [(polarity, (sizes[group]["w"] * sizes[group]["m"], sizes[group]["l"]), current)
                     for polarity, group in (("nmos", "pair"), ("pmos", "load"))]


@pytest.mark.parametrize("polarity, device", [("nmos", (10.0, 0.38)), ("pmos", (5.0, 0.98))])
def test_current_from_gm_inverts_device_gm(polarity, device):
    gm = noise.device_gm("sky130", polarity, "ff", device, 10e-6, TABLES)
    assert noise.device_current("sky130", polarity, "ff", device, gm, TABLES) == pytest.approx(10e-6, rel=0.01)


def test_opamp_noise_without_currents_finds_them_from_gm():
    pair, load, current = (10.0, 0.38), (5.0, 0.98), 10e-6
    pair_gm = noise.device_gm("sky130", "nmos", "ff", pair, current, TABLES)
    load_gm = noise.device_gm("sky130", "pmos", "ff", load, current, TABLES)
    given = noise.opamp_noise("sky130", "ff", HOT_C, pair, load, pair_gm, load_gm, TABLES, pair_current=current,
                              load_current=current)
    found = noise.opamp_noise("sky130", "ff", HOT_C, pair, load, pair_gm, load_gm, TABLES)
    assert found.white_v2_hz == pytest.approx(given.white_v2_hz, rel=0.01)
    assert found.flicker_v2 == pytest.approx(given.flicker_v2, rel=0.01)


@pytest.mark.parametrize("scale, fails", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_gm_just_inside_and_past_the_devices_reach(scale, fails):
    table = noise.table_of("sky130", "nmos", "ff", TABLES)
    vds, vsb = sizer.planned_bias(1.8)["pair"]
    largest = 10 * float(np.max(table.look_up("GM", L=0.38, VGS=table.axes["VGS"], VDS=vds, VSB=vsb)))
    arguments = ("sky130", "ff", HOT_C, (10, 0.38), (5, 0.98), scale * largest, 70e-6, TABLES)
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            noise.opamp_noise(*arguments)
        assert error.value.key == "pair_gm"
    else:
        assert noise.device_current("sky130", "nmos", "ff", (10, 0.38), scale * largest, TABLES) > 0


@pytest.mark.parametrize("band, fails", [
    ((100e3, 100e3 * (1 + 1e-9)), False),
    ((100e3, 100e3), True),
    ((250e3, 23.4e3), True),
    ((0.0, 250e3), True),
    ((23.4e3, float("inf")), True),
    ((23.4e3,), True),
    ("23.4e3 250e3", True),
])
def test_band_just_inside_and_past_its_limits(band, fails):
    arguments = ("sky130", "ff", HOT_C, (10, 0.38), (5, 0.98), 160e-6, 70e-6, TABLES, band)
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            noise.opamp_noise(*arguments)
        assert error.value.key == "band_hz"
    else:
        assert noise.opamp_noise(*arguments).flicker_v2 > 0


def test_sizing_passes_the_band_on():
    narrow = (100e3, 110e3)
    whole = noise.opamp_noise_from_sizing(SIZING, DESIGN, "sky130", "tt", 27, TABLES)
    part = noise.opamp_noise_from_sizing(SIZING, DESIGN, "sky130", "tt", 27, TABLES, narrow)
    assert part.white_v2_hz == whole.white_v2_hz
    assert part.flicker_v2 > whole.flicker_v2


# Row R27 of the design review of the plan measured nfet_01v8 at W = 20 um, L = 0.5 um and 20 uA
# at tt, 18.2 uV rms over bins 3 to 32 with 10 nV/sqrt(Hz) of white noise.
REVIEW_DEVICE_UV = 18.2
REVIEW_WHITE_NV = 10.0


@pytest.mark.xfail(strict=True, reason="the model's K of 2.47e-10 at L = 0.5 um and 20 uA gives 73, 28 and "
                                       "10.2 nV/sqrt(Hz) at 23.4 kHz, 250 kHz and 10 MHz against the review's 72, 28 "
                                       "and 10, but 19.5 uV of flicker over the bins against the 17.5 uV that the "
                                       "review's 18.2 uV leaves, and the review's own densities integrate to 19.2 uV")
def test_flicker_figure_against_the_review_measurement():
    _, fs = design_loop()
    width = fs / 4096
    frequency = width * np.arange(3, 33)
    coefficient, exponent, _ = noise.noise_factors("sky130", "nmos", "tt", 27, (20.0, 0.5), 20e-6, TABLES)
    model = math.sqrt(coefficient / (20 * 0.5) * np.sum(width / frequency ** exponent))
    measured = math.sqrt((REVIEW_DEVICE_UV * 1e-6) ** 2 - (REVIEW_WHITE_NV * 1e-9) ** 2 * 30 * width)
    assert model == pytest.approx(measured, rel=0.1)


# the limit and the largest source

def test_margin_just_inside_and_just_past_the_limit():
    base = run()
    for offset, passes in ((0.01, True), (-0.01, False)):
        # every share of a network scaled in R, with C scaled back, grows with the root of the scale
        scale = 10 ** ((base.margin_db - noise.REQUIRED_DB - offset) / 10)
        network = today()
        network = replace(network, **{key: getattr(network, key) * scale for key in noise.NAMES if key[0] == "r"},
                          c1=network.c1 / scale, c2=network.c2 / scale)
        budget = run(network)
        assert budget.margin_db == pytest.approx(noise.REQUIRED_DB + offset, abs=1e-6)
        assert budget.passes is passes


@pytest.mark.parametrize("order", [("r1", "opamp1"), ("opamp1", "r1")])
@pytest.mark.parametrize("larger", ["r1", "opamp1"])
def test_largest_source_in_both_orders(order, larger):
    values = {name: (2e-6 if name == larger else 1e-6) for name in order}
    budget = noise.Budget(values, {"opamp1": 0.5e-6}, math.sqrt(5) * 1e-6, 1.0, 100.0)
    assert budget.largest == larger
    assert budget.table().splitlines()[2].startswith(f"| {larger} |")


def test_budget_takes_well_under_a_millisecond():
    network, opamps = today(), (noise.OpampNoise(7e-16, 2e-10),) * 3
    loop, fs = design_loop()
    noise.budget(network, opamps, loop, fs, HOT_C, HOT_VDD)
    count = 2000
    start = time.perf_counter()
    for _ in range(count):
        noise.budget(network, opamps, loop, fs, HOT_C, HOT_VDD)
    assert (time.perf_counter() - start) / count < 1e-3


# garbled inputs

@pytest.mark.parametrize("changes, key", [
    ({"r1": -50e3}, "r1"),
    ({"rsf": 0.0}, "rsf"),
    ({"rpu2": float("nan")}, "rpu2"),
    ({"c2": "2p"}, "c2"),
    ({"rsh": None}, "rsh"),
    ({"rt": None, "rsh": None}, "rt"),
    ({"ra0": None}, "ra0"),
])
def test_garbled_network_names_the_element(changes, key):
    with pytest.raises(noise.NoiseError) as error:
        run(today(**changes))
    assert error.value.key == key


@pytest.mark.parametrize("name", ["k1", "kb", "g"])
def test_missing_coefficient_names_it(name):
    loop, _ = design_loop()
    with pytest.raises(noise.NoiseError) as error:
        run(coefficients={key: value for key, value in loop.items() if key != name})
    assert error.value.key == name


@pytest.mark.parametrize("offset, fails", [(0.009, False), (0.011, True)])
def test_c1_just_inside_and_just_past_the_coefficient_tolerance(offset, fails):
    # k1 = T / (R1 C1), so C1 / (1 + x) moves k1 by exactly x
    network = today(c1=today().c1 / (1 + offset))
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            run(network)
        assert error.value.key == "c1"
    else:
        run(network)


@pytest.mark.parametrize("offset, fails", [(0.009, False), (0.011, True)])
def test_summing_ratio_just_inside_and_just_past_the_tolerance(offset, fails):
    network = today(ra2=today().ra2 / (1 + offset))
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            run(network)
        assert error.value.key == "ra2"
    else:
        run(network)


@pytest.mark.parametrize("bins, fails", [((3, 2048), False), ((3, 2049), True), ((0, 32), True), ((33, 32), True)])
def test_bins_inside_and_past_the_record(bins, fails):
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            run(bins=bins)
        assert error.value.key == "bins"
    else:
        run(bins=bins)


def test_garbled_opamp_noise_names_it():
    opamps = (IDEAL, noise.OpampNoise(-1e-16, 0.0), IDEAL)
    with pytest.raises(noise.NoiseError) as error:
        run(opamps=opamps)
    assert error.value.key == "opamps[1].white_v2_hz"


def test_missing_table_names_it(tmp_path):
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise("sky130", "ff", 125, (10, 0.38), (5, 0.98), 160e-6, 70e-6, tmp_path)
    assert error.value.key == "tables"
    assert "sky130_nmos_ff.pkl" in str(error.value)


def test_unknown_kit_names_it():
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise("nokit", "ff", 125, (10, 0.38), (5, 0.98), 160e-6, 70e-6, TABLES)
    assert error.value.key == "kit"


@pytest.mark.parametrize("temp_c, fails", [(125.4, False), (125.6, True), (27.0, True)])
def test_temperature_just_inside_and_past_the_tables(temp_c, fails):
    if fails:
        with pytest.raises(noise.NoiseError) as error:
            noise.opamp_noise("sky130", "ff", temp_c, (10, 0.38), (5, 0.98), 160e-6, 70e-6, TABLES)
        assert error.value.key == "temp_c"
    else:
        noise.opamp_noise("sky130", "ff", temp_c, (10, 0.38), (5, 0.98), 160e-6, 70e-6, TABLES)


def test_garbled_sizing_names_the_group(tmp_path):
    broken = tmp_path / "opamp.toml"
    broken.write_text(re.sub(r"\[pair\]\n(.*\n){4}", "", SIZING.read_text()))
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise_from_sizing(broken, DESIGN, "sky130", "ff", 125, TABLES)
    assert error.value.key.endswith("pair")


def test_design_without_bias_current_names_it(tmp_path):
    broken = tmp_path / "opamp_design.toml"
    broken.write_text(DESIGN.read_text().replace("ibias_a = 5e-06\n", ""))
    with pytest.raises(noise.NoiseError) as error:
        noise.opamp_noise_from_sizing(SIZING, broken, "sky130", "ff", 125, TABLES)
    assert "ibias_a" in str(error.value)


def network_arguments(network):
    return [f"{name}={getattr(network, name)!r}" for name in noise.NAMES]


def test_command_prints_the_budget(capsys):
    arguments = ["--coefficients", str(COEFFICIENTS), "--process", "ff", "--temp", "125", "--vdd", "1.98"]
    assert noise.main(arguments + network_arguments(today())) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "sky130 ff at 125 C and 1.98 V, bins 3 to 32 of 4096"
    assert any(line.startswith("| opamp1 |") for line in lines)
    assert "limit" in lines[-1]


def test_command_refuses_a_missing_element(capsys):
    arguments = ["--coefficients", str(COEFFICIENTS), "--process", "ff", "--temp", "125", "--vdd", "1.98"]
    assert noise.main(arguments + network_arguments(today())[1:]) == 1
    assert capsys.readouterr().err == "loopsizer-noise: r1: missing\n"


# against ngspice .noise

def deck_passives():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(".param rin="))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def integrator_alone(corner):
    """The model of the deck's circuit: the first integrator feeding the summer alone, no resonator."""
    passives = deck_passives()
    _, fs = design_loop()
    period = 1 / fs
    r1, c1 = passives["rin"], passives["c1"]
    network = noise.Network(r1=r1, rpu1=passives["rpu"], rt=None, rsh=None, c1=c1, r2=50e3, rpu2=200e3,
                            c2=period / (0.2 * 50e3), ra0=None, ra1=50e3, ra2=None, rkb=None, rspu=200e3, rsf=50e3)
    loop = {"k1": period / (r1 * c1), "k2": 0.2, "a0": 0.0, "a1": 1.0, "a2": 0.0, "kb": 0.0, "g": 0.0}
    point = spice.CORNERS[corner]
    opamp = noise.opamp_noise_from_sizing(SIZING, DESIGN, "sky130", point["process"], point["temp"], TABLES)
    budget = noise.budget(network, (opamp, IDEAL, IDEAL), loop, fs, point["temp"], point["vdd"])
    resistors = math.sqrt(sum(budget.sources[name] ** 2 for name in ("r1", "rdac", "rpu1")))
    return {"total": math.hypot(resistors, budget.sources["opamp1"]), "resistors": resistors,
            "opamp": budget.sources["opamp1"], "flicker": budget.flicker["opamp1"]}


def read_ascii_raw(text):
    """Vectors of an ngspice ASCII raw file with real data, as {name: array}."""
    lines = text.splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise AssertionError(f"the raw file holds {len(numbers)} numbers, expected {points * (count + 1)}")
    values = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: values[:, index] for index, name in enumerate(names)}


@lru_cache(maxsize=None)
def simulated(corner):
    """In-band totals of the deck at a corner, input-referred, summed over its 30 bins."""
    _, files = spice.run(DECK, corner, [NETLIST], files=["noise.txt"])
    vectors = read_ascii_raw(files["noise.txt"])
    _, fs = design_loop()
    width = fs / 4096
    frequency = vectors["frequency"]
    if not np.allclose(frequency, width * np.arange(3, 33), rtol=1e-9):
        raise AssertionError(f"the deck swept {frequency}, not bins 3 to 32")
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]

    def part(names):
        return math.sqrt(sum(float(np.sum((vectors[name] / gain) ** 2)) for name in names) * width)

    resistors = [f"onoise_r{name}{side}" for name in ("in", "dac", "pu") for side in "pn"]
    devices = [f"onoise.m.xdut.xm{index}.msky130_fd_pr__{kind}_01v8" for index, kind in
               ((1, "nfet"), (2, "nfet"), (3, "pfet"), (4, "pfet"))]
    return {"total": math.sqrt(float(np.sum(vectors["inoise_spectrum"] ** 2)) * width),
            "resistors": part(resistors), "opamp": part(devices),
            "flicker": part([f"{device}.1overf" for device in devices])}


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_integrator_against_noise(corner):
    model, simulation = integrator_alone(corner), simulated(corner)
    print(f"{corner}: " + ", ".join(f"{name} model {model[name] * 1e6:.2f} uV, .noise {simulation[name] * 1e6:.2f} uV"
                                    for name in model) + f", ratio {model['total'] / simulation['total']:.3f}")
    assert model["total"] == pytest.approx(simulation["total"], rel=0.1)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_integrator_resistors_against_noise(corner):
    assert integrator_alone(corner)["resistors"] == pytest.approx(simulated(corner)["resistors"], rel=0.01)
