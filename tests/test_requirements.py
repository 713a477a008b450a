import importlib.util
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from loopsizer import conversion, requirements
from loopsizer import corners as corner_table
from loopsizer.corners import CornerError
from loopsizer.behavioural import Model, ModelError, OpAmp
from loopsizer.requirements import LIMIT_DB, RequirementError

ROOT = Path(__file__).resolve().parents[1]

# the provisional loop of the default specification, built here so that a new NTF pick leaves these bounds alone
PROVISIONAL = conversion.convert(conversion.synthesise(64, 1.5, True), "half", 10.0, gains=(0.4, 0.3))
DOUBLE_INTEGRATOR = conversion.convert(conversion.Prototype((1 + 0j, 1 + 0j), (0j, 0j)), "half")
SPEC = {"conversion": PROVISIONAL, "fs_hz": 32e6, "bandwidth_hz": 250e3, "vdd": 1.8}
CORNERS = (("tt", 1.8), ("ff_hot", 1.98))


# search

def test_least_passing_finds_a_smooth_threshold():
    threshold = 37.0

    def figure(x):
        return LIMIT_DB * (threshold / x) ** 2

    search = requirements.least_passing(figure, 1.0, 1000.0)
    assert threshold <= search.value <= threshold * (1 + requirements.TOLERANCE)
    assert figure(search.value) <= LIMIT_DB < figure(search.value / (1 + 2 * requirements.TOLERANCE))
    assert search.changes == 1
    assert search.largest_rise_db == 0.0


@pytest.mark.parametrize("excess, passing", [(-1e-9, True), (1e-9, False)], ids=["just-inside", "just-outside"])
def test_least_passing_at_the_limit(excess, passing):
    def figure(x):
        return LIMIT_DB + excess if x >= 10.0 else 3 * LIMIT_DB

    if passing:
        search = requirements.least_passing(figure, 1.0, 100.0)
        assert 10.0 <= search.value <= 10.0 * (1 + requirements.TOLERANCE)
    else:
        with pytest.raises(RequirementError, match="fails at the top"):
            requirements.least_passing(figure, 1.0, 100.0)


def test_least_passing_counts_a_figure_that_is_not_monotonic():
    # passes on a pocket at 2 to 3, fails again up to 10, passes above
    def figure(x):
        return 0.0 if 2.0 <= x < 3.0 or x >= 10.0 else 1.0

    search = requirements.least_passing(figure, 1.0, 100.0)
    assert 10.0 <= search.value <= 10.0 * (1 + requirements.TOLERANCE)
    assert search.changes == 3


def test_least_passing_treats_an_unstable_point_as_failing():
    search = requirements.least_passing(lambda x: math.nan if x < 5.0 else 0.0, 1.0, 100.0)
    assert 5.0 <= search.value <= 5.0 * (1 + requirements.TOLERANCE)


def test_least_passing_refuses_a_range_that_passes_at_the_bottom():
    with pytest.raises(RequirementError, match="passes at the bottom"):
        requirements.least_passing(lambda x: 0.0, 1.0, 100.0)


@pytest.mark.parametrize("low, high", [(-1.0, 10.0), (math.nan, 10.0), (1.0, math.inf), (10.0, 1.0)])
def test_least_passing_refuses_a_garbled_range(low, high):
    with pytest.raises(RequirementError):
        requirements.least_passing(lambda x: 0.0, low, high)


# the in-band figure

@pytest.mark.parametrize("converted", [PROVISIONAL, DOUBLE_INTEGRATOR], ids=["provisional", "double-integrator"])
def test_ideal_inband_gain_equals_the_conversion_figure(converted):
    loop = converted.loop
    ours = requirements.inband_gain(Model(loop), 64, points=16385)
    _, theirs = conversion.ntf_figures(*loop.dt_equivalent(), 64)
    assert ours == pytest.approx(theirs, rel=1e-9)


def test_stability_of_the_summer_pole():
    model = Model(PROVISIONAL.loop)
    assert requirements.stable(model)
    assert not requirements.stable(requirements.with_summer(model, 0.3))


@pytest.mark.parametrize("settings", [{"dc_gain": -1000.0}, {"dc_gain": math.nan},
                                      {"gbw_hz": -1e6}, {"gbw_hz": math.nan}])
def test_garbled_opamp_fails(settings):
    model = requirements.with_opamp(Model(PROVISIONAL.loop), 1, **settings)
    with pytest.raises(ModelError):
        requirements.penalty_db(model, 1e-7, 64)


@pytest.mark.parametrize("call", [
    lambda model: requirements.with_summer(model, -5.0),
    lambda model: requirements.with_summer(model, math.nan),
    lambda model: requirements.with_opamp(model, 3, dc_gain=1e3),
    lambda model: requirements.inband_gain(model, math.nan),
    lambda model: requirements.summer_gbw_hz(7.0, 32e6, noise_gain=-2.0),
], ids=["negative-pole", "nan-pole", "third-stage", "nan-osr", "negative-noise-gain"])
def test_garbled_parameter_fails(call):
    with pytest.raises(RequirementError):
        call(Model(PROVISIONAL.loop))


def test_summer_gbw_by_hand():
    # wp = 7 / 31.25 ns = 224 Mrad/s, times a noise gain of 2 over 2 pi
    assert requirements.summer_gbw_hz(7.0, 32e6) == pytest.approx(71.30e6, rel=1e-3)


@pytest.mark.parametrize("inband, expected", [(0.5, 7.0), (9.0, 9.0)], ids=["spread-binds", "inband-binds"])
def test_summer_pole_takes_the_larger_bound(inband, expected):
    assert requirements.summer_wp_t_min(inband, 10.0) == pytest.approx(expected)


# peaks and swing over cases

def _arrays(first, last, count=5):
    values = np.ones((count, 4, 2))
    values[0] = first
    values[-1] = last
    return values


@pytest.mark.parametrize("order", ["peak-first", "peak-last"])
def test_peak_current_over_bins(order):
    current = np.full((5, 4, 2), 10e-6)
    where = 0 if order == "peak-first" else -1
    current[where, 1, 1] = 47e-6     # sink of o1b
    current[where, 0, 0] = 39e-6     # source of o1a
    current[where, 3, 1] = 90e-6     # the second integrator's, which must not leak into the first
    assert requirements.peaks(current, 1) == (39e-6, 47e-6)
    assert requirements.peaks(current, 2) == (10e-6, 90e-6)


@pytest.mark.parametrize("order", ["extremes-first", "extremes-last"])
def test_swing_over_bins(order):
    extremes = np.tile([0.5, 1.3], (5, 4, 1))
    where = 0 if order == "extremes-first" else -1
    extremes[where, 0, 0] = 0.38
    extremes[-1 - where, 1, 1] = 1.42
    assert requirements.swing(extremes, 1) == (0.38, 1.42)
    assert requirements.swing(extremes, 2) == (0.5, 1.3)


@pytest.mark.parametrize("value", [math.nan, -1e-6])
def test_garbled_current_fails(value):
    current = np.full((3, 4, 2), 10e-6)
    current[1, 0, 1] = value
    with pytest.raises(RequirementError):
        requirements.peaks(current, 1)


def test_a_third_integrator_fails():
    with pytest.raises(RequirementError, match="stage"):
        requirements.peaks(np.full((3, 4, 2), 10e-6), 3)
    with pytest.raises(RequirementError, match="stage"):
        requirements.swing(np.full((3, 4, 2), 0.9), 0)


def test_overload_stops_at_the_first_unstable_amplitude(monkeypatch):
    # stable, stable, unstable, then stable again above it
    peaks = {-3.0: 1.0, -2.5: 1.5, -2.0: 2.5, -1.5: 1.2}
    monkeypatch.setattr(requirements, "quantiser_peak", lambda model, dbfs, bins, vdd: peaks.get(dbfs, 50.0))
    highest, seen = requirements.overload_dbfs(None)
    assert highest == -2.5
    assert [dbfs for dbfs, _ in seen] == [-3.0, -2.5, -2.0]


# SNDR confirmations

def _sndr(mean, spread=1.0, bins=14):
    return mean + spread * np.array([1.0, -1.0] * (bins // 2))


@pytest.mark.parametrize("margin, confirmed", [(1e-6, True), (-1e-6, False)], ids=["just-inside", "just-outside"])
def test_confirmation_tolerance(margin, confirmed):
    reference = np.full(14, 70.0)
    spread = float(np.std(_sndr(0.0), ddof=1))
    tolerance = LIMIT_DB + requirements.ERROR_FACTOR * spread / math.sqrt(14)
    ok, change = requirements.confirms(_sndr(70.0 - tolerance + margin), reference)
    assert ok is confirmed
    assert change.error_db == pytest.approx(spread / math.sqrt(14))


@pytest.mark.parametrize("order", ["below-first", "below-second"])
def test_costs_more_is_one_sided(order):
    point = _sndr(70.0, 0.1)
    below = _sndr(65.0, 0.1)
    first, second = (below, point) if order == "below-first" else (point, below)
    more, _ = requirements.costs_more(first, second)
    assert more is (order == "below-first")


@pytest.mark.parametrize("point, reference", [
    (np.array([70.0, math.nan, 71.0]), np.array([70.0, 70.0, 70.0])),
    (np.array([70.0, 71.0]), np.array([70.0, 70.0, 70.0])),
    (np.array([70.0]), np.array([70.0])),
], ids=["nan", "unequal", "one-bin"])
def test_garbled_sndr_fails(point, reference):
    with pytest.raises(RequirementError):
        requirements.difference(point, reference)


# corners and the requirements file

def test_corners_of_the_limits_file():
    found = corner_table.read(ROOT / "signoff/ctdsm_sky130.limits.toml")
    assert requirements.corner_pairs(found) == (("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98))


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        corner_table.read(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nvdd = "high"\n')
    with pytest.raises(CornerError, match="vdd"):
        corner_table.read(garbled)


@pytest.mark.parametrize("key", ["conversion", "fs_hz"])
def test_compute_refuses_an_incomplete_spec(key):
    spec = {name: value for name, value in SPEC.items() if name != key}
    with pytest.raises(RequirementError, match=key):
        requirements.compute(spec, corners=CORNERS)


def test_corners_as_the_design_command_gives_them():
    from loopsizer.corners import Corner
    given = [Corner("tt", "tt", 1.8, 27.0), Corner("ff_hot", "ff", 1.98, 125.0)]
    assert requirements.corner_pairs(given) == CORNERS


def test_compute_refuses_a_negative_vdd():
    with pytest.raises(RequirementError, match="vdd"):
        requirements.compute(SPEC, corners=(("tt", -1.8),))


@pytest.fixture(scope="module")
def reduced():
    # two bins, two corners and coarse grids keep this near 8 s
    return requirements.compute(SPEC, corners=CORNERS, bins=(9, 21), points=257, grid_points=11)


def test_compute_on_the_provisional_loop(reduced):
    bounds = {
        "integrator1.dc_gain_db_alone": (43, 47),
        "integrator1.gbw_hz_alone": (160e6, 200e6),
        "integrator2.dc_gain_db_alone": (33, 37),
        "integrator2.gbw_hz_alone": (58e6, 76e6),
        "summer.wp_t_min_inband": (0.45, 0.65),
        "summer.wp_t_min": (7, 7),
        "overload_dbfs": (-1.5, -0.5),
        "integrator1.tt.sink_ua_peak": (38, 47),
        "integrator1.tt.source_ua_peak": (31, 40),
        "integrator2.tt.sink_ua_peak": (7, 12),
        "integrator1.tt.swing_v_low": (0.35, 0.45),
        "integrator1.tt.swing_v_high": (1.35, 1.45),
    }
    for key, (least, greatest) in bounds.items():
        assert least <= reduced[key] <= greatest, f"{key} = {reduced[key]:.6g}, expected {least} to {greatest}"

    # every output voltage and current scales with vdd while nothing clips
    assert reduced["integrator1.ff_hot.sink_ua_peak"] == pytest.approx(
        reduced["integrator1.tt.sink_ua_peak"] * 1.98 / 1.8, rel=1e-6)
    assert reduced["integrator1.sink_ua_peak"] == reduced["integrator1.ff_hot.sink_ua_peak"]
    assert reduced["integrator1.tt.sink_ua_peak_overload"] > reduced["integrator1.tt.sink_ua_peak"]


def test_write_gives_every_key(reduced, tmp_path):
    path = requirements.write(reduced, tmp_path / "build/requirements.json")
    data = json.loads(path.read_text())
    assert list(data) == requirements.keys([name for name, _ in CORNERS])
    assert all(key in data for key in reduced)
    for pattern in requirements.FIELDS:
        stem = pattern.replace("{n}", "1").replace("{corner}", "tt")
        assert stem in data


@pytest.mark.parametrize("change", [
    lambda figures: figures.pop("integrator2.gbw_hz_min"),
    lambda figures: figures.update({"integrator1.tt.sink_ua_peak": math.nan}),
    lambda figures: figures.update({"integrator1.gbw_hz_min": "fast"}),
    lambda figures: figures.update({"integrator3.gbw_hz_min": 1e6}),
], ids=["missing", "nan", "text", "unknown"])
def test_write_refuses_a_garbled_dict(reduced, tmp_path, change):
    figures = dict(reduced)
    change(figures)
    with pytest.raises(RequirementError):
        requirements.write(figures, tmp_path / "requirements.json")
    assert not (tmp_path / "requirements.json").exists()


def test_search_on_an_unstable_reference_fails():
    model = requirements.with_summer(Model(PROVISIONAL.loop), 0.3)
    with pytest.raises(RequirementError, match="unstable"):
        requirements.searches(model, 64, points=129, grid_points=5)


def test_a_loop_or_a_model():
    loop = PROVISIONAL.loop
    assert requirements.inband_gain(loop, 64, points=257) == requirements.inband_gain(Model(loop), 64, points=257)

    # a first op-amp of 40 dB in the model raises its figure by about 0.7 dB
    weak = replace(Model(loop), opamps=(OpAmp(dc_gain=100.0), OpAmp()))
    assert requirements.penalty_db(weak, requirements.inband_gain(loop, 64, points=257), 64, points=257) \
        == pytest.approx(0.705, abs=0.01)


# the study's reading of the sign-off record

def _study():
    spec = importlib.util.spec_from_file_location("requirements_study", ROOT / "studies/requirements/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RECORD = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC gain of each op-amp with the load it drives in the modulator | at least 50 | {gain} | dB | ff_hot \
| 58.882 | 60.45 | met |
"""


def test_study_reads_the_worst_of_a_row(tmp_path):
    study = _study()
    record = tmp_path / "record.md"
    record.write_text(RECORD.format(gain="58.882"))
    assert study.signed_off_worst(record, study.GAIN_ROW) == (58.882, "ff_hot")


@pytest.mark.parametrize("text, row", [
    (RECORD.format(gain="58.882"), "unity-gain frequency of each loaded op-amp"),
    (RECORD.format(gain=""), "DC gain of each op-amp with the load it drives in the modulator"),
    (RECORD.format(gain="nan"), "DC gain of each op-amp with the load it drives in the modulator"),
    (None, "DC gain of each op-amp with the load it drives in the modulator"),
], ids=["missing-row", "empty", "nan", "missing-file"])
def test_study_refuses_a_garbled_record(tmp_path, text, row):
    study = _study()
    record = tmp_path / "record.md"
    if text is not None:
        record.write_text(text)
    with pytest.raises(ValueError):
        study.signed_off_worst(record, row)


def test_joint_figures_lie_above_the_single_ones(reduced):
    # both integrators at their single least figures lose more than the limit, so the joint step is positive
    for stage in (1, 2):
        assert reduced[f"integrator{stage}.dc_gain_db_min"] > reduced[f"integrator{stage}.dc_gain_db_alone"]
        assert reduced[f"integrator{stage}.gbw_hz_min"] > reduced[f"integrator{stage}.gbw_hz_alone"]
    step = reduced["integrator1.dc_gain_db_min"] - reduced["integrator1.dc_gain_db_alone"]
    assert reduced["integrator2.dc_gain_db_min"] - reduced["integrator2.dc_gain_db_alone"] == pytest.approx(step)


def test_joint_figures_hold_the_limit_together():
    model = Model(PROVISIONAL.loop)
    reference, found = requirements.searches(model, 64, points=257, grid_points=9)
    factors = requirements.joint(model, reference, found, 64, points=257, grid_points=9)
    built = model
    for stage in (1, 2):
        gain_db = found[f"integrator{stage}.dc_gain_db"].value + 20 * math.log10(factors["dc_gain"])
        built = requirements.with_opamp(built, stage, dc_gain=10 ** (gain_db / 20))
    assert abs(requirements.penalty_db(built, reference, 64, points=257)) <= requirements.LIMIT_DB + 1e-3
    slower = model
    for stage in (1, 2):
        slower = requirements.with_opamp(slower, stage, gbw_hz=found[f"integrator{stage}.gbw_hz"].value * 0.9 * factors["gbw"])
    assert abs(requirements.penalty_db(slower, reference, 64, points=257)) > requirements.LIMIT_DB


@pytest.mark.parametrize("process", [None, "slow", 3])
def test_corner_without_a_process_fails(tmp_path, process):
    limits = tmp_path / "limits.toml"
    entry = "" if process is None else f"process = {process!r}\n".replace("'", '"')
    limits.write_text(f'[[corner]]\nname = "tt"\n{entry}vdd = 1.8\n')
    with pytest.raises(CornerError) as caught:
        corner_table.read(limits)
    assert caught.value.key == "corner[0].process"


def test_corner_processes_in_order():
    found = corner_table.read(ROOT / "signoff/ctdsm_sky130.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found] == [
        ("tt", "tt", 1.8, 27.0), ("ss_cold", "ss", 1.62, -40.0), ("ff_hot", "ff", 1.98, 125.0)]
