"""The summer's start-up pair: off in operation at every corner, and a power-up run on the schematic."""

import json
import math
import re
import tomllib
from pathlib import Path

import pytest
import test_opamp_sim

from loopsizer import spice

NETLIST = "netlist/sky130/summer.spice"
PASSIVES = "netlist/sky130/passives.spice"
REQUIREMENTS = "build/ctdsm_sky130/requirements.json"
LIMITS = "signoff/summer_startup.limits.toml"
STAGES = (1, 2)

# The start-up current leaves the tail sink's fixed current, so the input pair loses what it takes,
# and a difference between the two devices is an offset current in the first stage. At 1 % of the
# pair current the pair's gm moves by under 1 % and the offset stays far below the comparator's.
STARTUP_SHARE_MAX = 0.01

# summer network as in the benches, from the passives include
NETWORK = """.include {passives}
.param ibias=5u
vdd vdd 0 {{vdd}}
emid mid 0 vdd 0 0.5
"""

# The integrator at a swing extreme drives its own path (ra1 or ra2); the other integrator's
# path and the a0 and kb T-networks rest at vdd/2.
POINT = """vinp{k} inp{k} 0 {vinp}
vinn{k} inn{k} 0 {vinn}
iib{k} vdd ibias{k} {{ibias}}
rdrivenp{k} xp{k} inp{k} {{{driven}}}
rdrivenn{k} xn{k} inn{k} {{{driven}}}
rrestingp{k} xp{k} mid {{{resting}}}
rrestingn{k} xn{k} mid {{{resting}}}
ra0ap{k} mid a0p{k} {{ra0_arm}}
ra0bp{k} a0p{k} xp{k} {{ra0_arm}}
ra0an{k} mid a0n{k} {{ra0_arm}}
ra0bn{k} a0n{k} xn{k} {{ra0_arm}}
ra0sh{k} a0p{k} a0n{k} {{ra0_shunt}}
rkbap{k} mid kbp{k} {{rkb_arm}}
rkbbp{k} kbp{k} xp{k} {{rkb_arm}}
rkban{k} mid kbn{k} {{rkb_arm}}
rkbbn{k} kbn{k} xn{k} {{rkb_arm}}
rkbsh{k} kbp{k} kbn{k} {{rkb_shunt}}
rsfp{k} xp{k} outn{k} {{rsf}}
rsfn{k} xn{k} outp{k} {{rsf}}
rspup{k} xp{k} vdd {{rspu}}
rspun{k} xn{k} vdd {{rspu}}
xsum{k} xp{k} xn{k} outp{k} outn{k} mid ibias{k} vdd 0 summer
"""
# the summer path that each integrator's output drives
PATHS = {1: ("ra1", "ra2"), 2: ("ra2", "ra1")}

DEVICE = "@m.xsum{k}.{name}.msky130_fd_pr__nfet_01v8[id]"

# Stand-in for the summer whose outputs step from 0 V to a level at a known time, to hold the
# power-up bench's own measurement to a known answer. d1 and d2 exist for the bench's .ic.
STAND_IN = """* summer stand-in, outputs stepping at {settle}
.subckt summer inp inn outp outn vcm ibias vdd vss
vop outp vss pwl(0 0 {settle} 0 {end} {level})
von outn vss pwl(0 0 {settle} 0 {end} {level})
rbias ibias vss 100k
rd1 d1 vss 1meg
rd2 d2 vss 1meg
.ends summer
"""


class CheckError(Exception):
    """An input that the check can't use."""


@pytest.fixture(autouse=True)
def at_root(monkeypatch, request):
    monkeypatch.chdir(request.config.rootpath)


# Reading inputs

def swings(text, corner):
    """Output extremes of each integrator at the corner, as [(low, high), ...] from requirements.json text."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as problem:
        raise CheckError(f"requirements are not JSON ({problem})") from None
    found = []
    for stage in STAGES:
        pair = []
        for edge in ("low", "high"):
            key = f"integrator{stage}.{corner}.swing_v_{edge}"
            if key not in data:
                raise CheckError(f"{key}: missing")
            value = data[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"{key}: {value!r} is not a finite number")
            pair.append(float(value))
        if not pair[0] < pair[1]:
            raise CheckError(f"integrator{stage}.{corner}: low {pair[0]} is not below high {pair[1]}")
        found.append(tuple(pair))
    return found


def read_swings(path, corner):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file (run make design)")
    return swings(path.read_text(), corner)


def printed(text, name):
    """Every value printed as `name = number`, in order; at least one, each finite."""
    values = []
    for line in text.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise CheckError(f"{name}: {match.group(1)!r} is not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"{name}: {value} is not finite")
            values.append(value)
    if not values:
        raise CheckError(f"no value printed for {name}")
    return values


def limit(name, bound):
    """A bound of a row of the summer's start-up limits."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    matches = [row for row in rows if row["name"] == name]
    if len(matches) != 1 or bound not in matches[0]:
        raise CheckError(f"{LIMITS}: no single row {name} with a {bound}")
    return matches[0][bound]


# Operating points

def points(extremes):
    """Input pairs at the swing extremes of each integrator: both differential signs and both common modes."""
    found = []
    for low, high in extremes:
        found += [(low, high), (high, low), (low, low), (high, high)]
    return found


def driven_points(extremes):
    """(stage, (vinp, vinn)) for every point of each integrator's swing extremes, in the order of STAGES."""
    return [(stage, point) for stage, pair in zip(STAGES, extremes) for point in points([pair])]


def operating_deck(inputs):
    lines = ["* summer start-up pair at its operating points", NETWORK.format(passives=Path(PASSIVES).resolve())]
    for k, (stage, (vinp, vinn)) in enumerate(inputs):
        driven, resting = PATHS[stage]
        lines.append(POINT.format(k=k, vinp=vinp, vinn=vinn, driven=driven, resting=resting))
    lines += [".control", "set num_threads=1", "op"]
    for k in range(len(inputs)):
        for name, label in (("xms1", "startup1"), ("xms2", "startup2"), ("xm1", "pair1"), ("xm2", "pair2")):
            lines.append(f"let {label}_{k} = {DEVICE.format(k=k, name=name)}")
        lines.append(f"print startup1_{k} startup2_{k} pair1_{k} pair2_{k}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def shares(output, count):
    """Start-up drain current over the input device current of the same side, for every device and point."""
    found = []
    for k in range(count):
        for side in (1, 2):
            startup = printed(output, f"startup{side}_{k}")[-1]
            pair = printed(output, f"pair{side}_{k}")[-1]
            if not pair > 0:
                raise CheckError(f"point {k}: input device {side} carries {pair} A, so the summer is not running")
            found.append(abs(startup) / pair)
    return found


def worst(values):
    if not values:
        raise CheckError("no value to judge")
    return max(values)


def within(value, bound):
    return value < bound


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_startup_pair_carries_no_current_in_operation(corner, tmp_path):
    inputs = driven_points(read_swings(REQUIREMENTS, corner))
    deck = tmp_path / "operating.sp"
    deck.write_text(operating_deck(inputs))
    output, _ = spice.run(deck, corner, [NETLIST])
    share = worst(shares(output, len(inputs)))
    assert within(share, STARTUP_SHARE_MAX), f"start-up pair carries {share:.2%} of the pair current at {corner}"


def test_power_up_at_ss_cold(tmp_path):
    output, _ = spice.run(test_opamp_sim.bench_copy("benches/summer_startup.sp", tmp_path), "ss_cold", [NETLIST])
    times = printed(output, "startup_us")
    errors = printed(output, "vocm_error_mv")
    assert len(times) == len(errors) == 3
    assert within(worst(times), limit("summer_startup_time", "max"))
    assert within(worst(errors), limit("summer_output_common_mode", "max"))


# The power-up bench's measurement

def stand_in_run(tmp_path, settle_us, level):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN.format(settle=f"{settle_us}u", end=f"{settle_us + 0.01}u", level=level))
    output, _ = spice.run(test_opamp_sim.bench_copy("benches/summer_startup.sp", tmp_path), "tt", [netlist])
    return printed(output, "startup_us"), printed(output, "vocm_error_mv")


def test_bench_finds_a_known_start_up_time(tmp_path):
    times, errors = stand_in_run(tmp_path, 3.0, "{vdd/2}")
    assert len(times) == 3
    assert all(3.0 <= value <= 3.03 for value in times), times
    assert worst(errors) < 1


def test_bench_start_up_just_past_the_limit_fails(tmp_path):
    bound = limit("summer_startup_time", "max")
    times, _ = stand_in_run(tmp_path, bound + 0.05, "{vdd/2}")
    assert not within(worst(times), bound)


def test_bench_stuck_outputs_fail(tmp_path):
    _, errors = stand_in_run(tmp_path, 3.0, "0")
    assert not within(worst(errors), limit("summer_output_common_mode", "max"))


# The check's own cases

def requirements_text(**changes):
    data = {f"integrator{stage}.tt.swing_v_{edge}": value
            for stage in STAGES for edge, value in (("low", 0.6), ("high", 1.2))}
    data.update(changes)
    return json.dumps(data)


def test_swings_read_every_integrator():
    assert swings(requirements_text(), "tt") == [(0.6, 1.2), (0.6, 1.2)]


def test_missing_requirements_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        read_swings(tmp_path / "requirements.json", "tt")


def test_garbled_requirements_fail():
    with pytest.raises(CheckError, match="not JSON"):
        swings("{integrator1", "tt")


def test_missing_swing_key_fails():
    data = json.loads(requirements_text())
    del data["integrator2.tt.swing_v_high"]
    with pytest.raises(CheckError, match="integrator2.tt.swing_v_high: missing"):
        swings(json.dumps(data), "tt")


def test_missing_corner_fails():
    with pytest.raises(CheckError, match="missing"):
        swings(requirements_text(), "ss_cold")


@pytest.mark.parametrize("value", ["0.6", None, True, float("nan")])
def test_swing_that_is_not_a_number_fails(value):
    with pytest.raises(CheckError):
        swings(requirements_text(**{"integrator1.tt.swing_v_low": value}), "tt")


def test_swapped_swing_edges_fail():
    with pytest.raises(CheckError, match="not below"):
        swings(requirements_text(**{"integrator1.tt.swing_v_low": 1.3}), "tt")


def test_points_cover_both_signs_and_both_common_modes():
    assert points([(0.6, 1.2)]) == [(0.6, 1.2), (1.2, 0.6), (0.6, 0.6), (1.2, 1.2)]


def test_each_integrator_drives_its_own_path():
    found = driven_points([(0.6, 1.2), (0.5, 1.3)])
    assert found[:4] == [(1, point) for point in points([(0.6, 1.2)])]
    assert found[4:] == [(2, point) for point in points([(0.5, 1.3)])]
    deck = operating_deck(found[3:5])
    assert "rdrivenp0 xp0 inp0 {ra1}" in deck and "rrestingp0 xp0 mid {ra2}" in deck
    assert "rdrivenp1 xp1 inp1 {ra2}" in deck and "rrestingp1 xp1 mid {ra1}" in deck


def test_share_just_past_the_limit_fails():
    assert within(0.0099, STARTUP_SHARE_MAX)
    assert not within(0.0101, STARTUP_SHARE_MAX)


@pytest.mark.parametrize("values", [[0.002, 0.02], [0.02, 0.002]])
def test_worst_share_in_either_order(values):
    assert worst(values) == 0.02


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError):
        worst([])


def fake_output(startup, pair):
    return (f"startup1_0 = {startup}\nstartup2_0 = 1e-12\n"
            f"pair1_0 = {pair}\npair2_0 = 9e-6\n")


def test_shares_of_each_side():
    assert shares(fake_output(9e-8, 9e-6), 1) == pytest.approx([0.01, 1e-12 / 9e-6])


def test_share_of_a_stopped_pair_fails():
    with pytest.raises(CheckError, match="not running"):
        shares(fake_output(1e-9, 0.0), 1)


def test_missing_printed_value_fails():
    with pytest.raises(CheckError, match="no value printed for pair2_0"):
        shares("startup1_0 = 1e-9\nstartup2_0 = 1e-9\npair1_0 = 9e-6\n", 1)


@pytest.mark.parametrize("text", ["startup_us = abc", "startup_us = nan"])
def test_garbled_printed_value_fails(text):
    with pytest.raises(CheckError):
        printed(text, "startup_us")


def test_every_printed_value_in_order():
    assert printed("startup_us = 2.0\nvx_final_v = 0.9\nstartup_us = 1.0\n", "startup_us") == [2.0, 1.0]
