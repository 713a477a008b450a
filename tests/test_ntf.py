import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from loopsizer import behavioural, cli, conversion, ntf
from loopsizer.corners import CornerError
from loopsizer.ntf import Limits, StudyError
from loopsizer.passives import PassivesError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Limits(corners=(("tt", 1.8), ("ss_cold", 1.62), ("ff_hot", 1.98)),
                sndr_rows={0.8: 62.0, 1.0: 68.0, 1.2: 62.0}, window=(0.2, 1.6), area_um2=50000.0)

# The tests' own passives: 50 kOhm resistors and a plain resonator, as when their figures were recorded.
PASSIVES = behavioural.Passives()
OPTIMISED = conversion.convert(conversion.synthesise(64, 1.5, True), "half", 10.0, gains=(0.4, 0.3)).loop
PLAIN = conversion.convert(conversion.synthesise(64, 1.5, False), "half", 10.0, gains=(0.4, 0.3)).loop


# synthetic tables

def prototype_rows(gain, sndr=72.0, optimised=True, low=0.5, high=1.3, clipped=0, area=5000.0):
    """Three points at tt and wp T 10; the RC 0.8 and 1.2 points keep 3 dB more margin than RC 1.0."""
    rows = []
    for scale in ntf.RC_SCALES:
        rows.append({"gain": gain, "optimised": optimised, "rc_scale": scale, "corner": "tt", "summer_wt": 10.0,
                     "sndr_db": sndr if scale == 1.0 else sndr - 3.0, "swing_low": low, "swing_high": high,
                     "clipped": clipped, "area_um2": area})
    return rows


def table_of(*prototypes):
    return [row for rows in prototypes for row in rows]


@pytest.mark.parametrize("position", [0, 1, 2])
def test_pick_finds_the_best_prototype_in_any_position(position):
    scores = [69.0, 70.0]
    scores.insert(position, 73.0)
    table = table_of(*(prototype_rows(1.3 + 0.1 * index, sndr) for index, sndr in enumerate(scores)))
    best = ntf.pick(table, LIMITS)
    assert best.gain == pytest.approx(1.3 + 0.1 * position)
    assert best.sndr_margin_db == pytest.approx(5.0)
    assert [score.sndr_margin_db for score in ntf.rank(table, LIMITS)] == pytest.approx([5.0, 2.0, 1.0])


@pytest.mark.parametrize("position", [0, 1, 2])
def test_score_is_the_worst_point_in_any_position(position):
    rows = prototype_rows(1.5, 75.0)
    for row in rows:
        row["sndr_db"] = 75.0
    rows[position]["sndr_db"] = 64.0
    score = ntf.pick(rows, LIMITS)
    assert score.sndr_margin_db == pytest.approx(64.0 - LIMITS.sndr_rows[ntf.RC_SCALES[position]])


@pytest.mark.parametrize("position", [0, 1, 2])
def test_worst_swing_in_any_position(position):
    rows = prototype_rows(1.5)
    rows[position]["swing_low"] = 0.25
    rows[(position + 1) % 3]["swing_high"] = 1.53
    assert ntf.pick(rows, LIMITS).swing_margin_v == pytest.approx(0.05)


def test_structured_array_gives_the_same_pick():
    table = table_of(prototype_rows(1.4, 70.0), prototype_rows(1.6, 71.0, optimised=False))
    array = ntf.as_table(table)
    assert array.dtype.names
    assert ntf.pick(array, LIMITS) == ntf.pick(table, LIMITS)


# limits

@pytest.mark.parametrize("order", [1, -1])
def test_sndr_exactly_on_the_row_meets_it(order):
    on, below = prototype_rows(1.5, 68.0), prototype_rows(1.6, 67.99)
    best = ntf.pick(table_of(*[on, below][::order]), LIMITS)
    assert best.gain == 1.5 and best.meets and best.sndr_margin_db == 0.0
    short = ntf.pick(below, LIMITS)
    assert not short.meets and short.eligible
    assert short.sndr_margin_db == pytest.approx(-0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_sndr_on_the_rc_row(order):
    on, below = prototype_rows(1.5, 75.0), prototype_rows(1.6, 75.0)
    on[0]["sndr_db"] = 62.0
    below[0]["sndr_db"] = 61.99
    best = ntf.pick(table_of(*[on, below][::order]), LIMITS)
    assert best.gain == 1.5 and best.meets
    assert not ntf.pick(below, LIMITS).meets


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side, edge, past", [("swing_low", 0.2, 0.199), ("swing_high", 1.6, 1.601)])
def test_swing_margin_of_zero_passes_and_just_below_fails(order, side, edge, past):
    inside = prototype_rows(1.5, 70.0, **{side.split("_")[1]: edge})
    outside = prototype_rows(1.6, 75.0, **{side.split("_")[1]: past})
    ranking = ntf.rank(table_of(*[inside, outside][::order]), LIMITS)
    assert ranking[0].gain == 1.5 and ranking[0].swing_margin_v == 0.0 and ranking[0].eligible
    assert ranking[1].swing_margin_v == pytest.approx(-0.001)
    assert ranking[1].rejected.startswith("swing margin -1.0 mV")


@pytest.mark.parametrize("order", [1, -1])
def test_one_clipped_half_period_rejects(order):
    clean, clipped = prototype_rows(1.5, 70.0), prototype_rows(1.6, 75.0, clipped=1)
    ranking = ntf.rank(table_of(*[clean, clipped][::order]), LIMITS)
    assert ranking[0].gain == 1.5
    assert ranking[1].rejected == "3 clipped half periods"


@pytest.mark.parametrize("order", [1, -1])
def test_area_share_limit(order):
    limit = ntf.AREA_SHARE * LIMITS.area_um2
    assert limit == 10000.0
    on, over = prototype_rows(1.5, 70.0, area=limit), prototype_rows(1.6, 75.0, area=limit + 0.01)
    ranking = ntf.rank(table_of(*[on, over][::order]), LIMITS)
    assert ranking[0].gain == 1.5 and ranking[0].eligible
    assert "area 10000 um^2 over 10000" in ranking[1].rejected


@pytest.mark.parametrize("order", [1, -1])
def test_exact_tie_goes_to_the_smaller_area(order):
    small, large = prototype_rows(1.5, 70.0, area=4000.0), prototype_rows(1.6, 70.0, area=4000.5)
    assert ntf.pick(table_of(*[small, large][::order]), LIMITS).gain == 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_tie_in_area_goes_to_the_larger_swing_margin(order):
    wide, narrow = prototype_rows(1.5, 70.0, low=0.4), prototype_rows(1.6, 70.0, low=0.3)
    assert ntf.pick(table_of(*[wide, narrow][::order]), LIMITS).gain == 1.5


def test_no_eligible_prototype_fails_with_every_reason():
    table = table_of(prototype_rows(1.5, low=0.1), prototype_rows(1.6, clipped=2))
    with pytest.raises(StudyError, match="no prototype can be picked") as raised:
        ntf.pick(table, LIMITS)
    assert "1.5 opt: swing margin -100.0 mV" in str(raised.value)
    assert "1.6 opt: 6 clipped half periods" in str(raised.value)


# garbled input

def garble(change):
    rows = table_of(prototype_rows(1.5), prototype_rows(1.6))
    change(rows)
    return rows


@pytest.mark.parametrize("table, message", [
    ([], "table: is empty"),
    (np.zeros(0, dtype=ntf.POINT_FIELDS), "table: is empty"),
    ("points.txt", "table: str is neither a list of rows nor a structured array"),
    ([("1.5", True)], r"table\[0\]: \('1.5', True\) is not a row of named values"),
    (garble(lambda rows: rows[2].pop("sndr_db")), r"table\[2\].sndr_db: missing"),
    (np.zeros(3, dtype=[("gain", "f8")]), "optimised: missing from the table"),
    (garble(lambda rows: rows[1].update(sndr_db=math.nan)), r"table\[1\].sndr_db: nan is not a finite number"),
    (garble(lambda rows: rows[0].update(swing_low="low")), "table: a value is not of its field's kind"),
    (garble(lambda rows: rows[4].update(rc_scale=0.9)), "rc_scale: 0.9 has no SNDR row"),
    (garble(lambda rows: rows[3].update(corner="fs")), r"table\[3\].corner: 'fs' is not one of"),
    (garble(lambda rows: rows[5].update(clipped=-1)), r"table\[5\].clipped: -1 is negative"),
    (garble(lambda rows: rows[0].update(area_um2=0.0)), r"table\[0\].area_um2: 0.0 is not positive"),
    (garble(lambda rows: rows[1].update(area_um2=4999.0)), r"table\[1\].area_um2: prototype \(1.5, True\) has more"),
    (garble(lambda rows: rows[4].update(rc_scale=0.8)), r"table\[4\]: point \(0.8, 'tt', 10.0\) of prototype"),
    (garble(lambda rows: rows.pop()), r"table: prototype \(1.6, True\) lacks points \[\(1.2, 'tt', 10.0\)\]"),
])
def test_garbled_table_fails_with_a_message(table, message):
    with pytest.raises(StudyError, match=message):
        ntf.rank(table, LIMITS)


def test_limits_of_the_specification():
    limits = ntf.read_limits(ROOT / ntf.LIMITS)
    assert limits == LIMITS


@pytest.mark.parametrize("text, error, message", [
    ("corner = [", CornerError, "is not TOML"),
    ('kind = "analog"', CornerError, "corner: no"),
    ('[[corner]]\nname = "tt"\nvdd = "1.8"', CornerError, r"corner\[0\].vdd: '1.8' is not a finite number"),
    ('[[corner]]\nname = "tt"\nvdd = 1.8\nprocess = "tt"\ntemp = 27\n[[spec]]\nname = "peak_sndr"\nmin = 68',
     StudyError, "spec.rc_spread.at.rc_scale"),
])
def test_garbled_limits_fail_with_a_message(tmp_path, text, error, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(error, match=message):
        ntf.read_limits(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        ntf.read_limits(tmp_path / "none.toml")


# swing scaling

@pytest.mark.parametrize("order", [1, -1])
def test_allowed_excursion_takes_the_tightest_corner_on_each_side(order):
    limits = Limits(LIMITS.corners[::order], LIMITS.sndr_rows, LIMITS.window, LIMITS.area_um2)
    up, down = ntf.allowed_excursion(limits, 0.1)
    assert up == pytest.approx((1.6 - 0.1 - 0.99) / 1.98)
    assert down == pytest.approx((0.81 - 0.2 - 0.1) / 1.62)


def test_margin_that_fills_the_window_fails():
    with pytest.raises(StudyError, match="swing_margin: 0.62 V leaves no room"):
        ntf.allowed_excursion(LIMITS, 0.62)


@pytest.mark.parametrize("order", [1, -1])
def test_scale_gains_takes_the_binding_side(order):
    excursion = np.array([[1.0, 0.8], [0.5, 1.5]])[:, ::order]
    allowed = (0.25, 0.3)[::order]
    k1, k2 = ntf.scale_gains((1.0, 0.5), excursion, allowed)
    # first integrator: 0.25 / 1.0 binds against 0.3 / 0.8; second: 0.3 / 1.5 against 0.25 / 0.5
    assert k1 == pytest.approx(0.25)
    assert k2 == pytest.approx(0.5 * 0.2 / 0.25)


@pytest.mark.parametrize("excursion", [[[1.0, math.nan], [1.0, 1.0]], [[1.0, 0.0], [1.0, 1.0]], [1.0, 1.0]])
def test_garbled_excursion_fails(excursion):
    with pytest.raises(StudyError, match="excursion: .* is not two positive finite pairs"):
        ntf.scale_gains((1.0, 0.5), excursion, (0.25, 0.3))


def test_excursions_take_either_half():
    # (cases, outputs o1a o1b o2a o2b, lowest and highest)
    swing = np.array([
        [[0.5, 1.2], [0.7, 1.4], [0.8, 1.0], [0.6, 1.0]],
        [[0.3, 1.0], [0.6, 1.1], [0.9, 0.9], [0.9, 1.5]],
    ])
    result = ntf.excursions(swing, [1.8, 2.0])
    assert result[0] == pytest.approx(np.array([[0.5, 0.4], [0.1, 0.3]]) / 1.8)
    assert result[1] == pytest.approx(np.array([[0.1, 0.7], [0.5, 0.1]]) / 2.0)


# area

def test_area_against_a_hand_calculation():
    area = ntf.passive_area(OPTIMISED, PASSIVES)

    # C1 = 31.25 ns / (0.4 * 50 kOhm) = 1.5625 pF, C2 = 2.0833 pF, at 2 fF/um^2, two halves each
    assert area.capacitors == pytest.approx(2 * (781.25 + 1041.6667), rel=1e-6)

    # 50 kOhm is 53.85 um at 0.35 um wide: two strips, four heads of 2.16 um, 0.56 um pitch; six of them
    assert area.resistors == pytest.approx(6 * (53.846 + 4 * 2.16) * 0.56, rel=1e-4)

    # R_g = k1 k2 r1 / theta^2 with theta = pi / (64 sqrt 3): 7.4702 MOhm, 8044.8 um in 161 strips a half
    assert area.resonator_ohms == pytest.approx(7.4702e6, rel=1e-4)
    assert area.resonator == pytest.approx(2 * (8044.84 + 2 * 2.16 * 161) * 0.56, rel=1e-5)

    # T-network: 300 kOhm arms (323.08 um, 7 strips) and a shunt of 2 * 300k^2 / (7.4702M - 600k) = 26.200 kOhm
    assert area.shunt_ohms == pytest.approx(26200.1, rel=1e-5)
    assert area.tee == pytest.approx(4 * (323.077 + 2 * 2.16 * 7) * 0.56 + (28.2155 + 2 * 2.16) * 0.56, rel=1e-5)
    assert area.total == pytest.approx(area.capacitors + area.resistors + area.tee)
    assert area.plain_total == pytest.approx(area.capacitors + area.resistors + area.resonator)


def test_design_review_tee_example():
    # 2 x 300 kOhm for 9.975 MOhm: the shunt joining the halves is 19.2 kOhm, 9.6 kOhm for each half
    assert ntf.tee_shunt(9.975e6) == pytest.approx(19.2e3)
    plain = 2 * ntf.resistor_area(9.975e6)
    tee = 4 * ntf.resistor_area(300e3) + ntf.resistor_area(19.2e3)
    assert 1 / 18 < tee / plain < 1 / 14


def test_area_takes_the_designs_arms():
    design = replace(PASSIVES, r1=100e3, resonator_arm=150e3, resonator_shunt=1.0)
    area = ntf.passive_area(OPTIMISED, design)

    # R_g doubles with r1 to 14.9404 MOhm; the shunt is 2 * 150k^2 / (14.9404M - 300k) = 3.0736 kOhm
    assert area.resonator_ohms == pytest.approx(2 * 7.4702e6, rel=1e-4)
    assert area.shunt_ohms == pytest.approx(3073.6, rel=1e-4)
    assert area.tee == pytest.approx(4 * ntf.resistor_area(150e3) + ntf.resistor_area(area.shunt_ohms))


def test_area_without_passives_fails():
    with pytest.raises(StudyError, match="^passives"):
        ntf.passive_area(OPTIMISED, None)


def test_plain_loop_has_no_resonator():
    area = ntf.passive_area(PLAIN, PASSIVES)
    assert area.resonator == area.tee == area.resonator_ohms == 0.0
    assert area.total == area.plain_total


@pytest.mark.parametrize("call, message", [
    (lambda: ntf.tee_shunt(600e3), "resonator: 6e\\+05 ohms can't be made"),
    (lambda: ntf.resistor_area(0.0), "resistor: 0.0 ohms is not positive"),
])
def test_impossible_resistors_fail(call, message):
    with pytest.raises(StudyError, match=message):
        call()


# the design's passives on the study's loops

DESIGN = behavioural.Passives(r1=120e3, r2=90e3, pullup1=200e3, pullup2=400e3, summer_load=70e3,
                              summer_first=110e3, summer_ground=0.6, resonator_arm=150e3, resonator_shunt=1.0)


def test_each_loop_gets_its_own_shunt():
    own = ntf.passives_for(OPTIMISED, DESIGN)
    assert ntf.tee_ohms(own.resonator_arm, own.resonator_shunt) == pytest.approx(0.4 * 120e3 / OPTIMISED.g,
                                                                                 rel=1e-12)
    assert ntf.resonator_error(OPTIMISED, own) == pytest.approx(0.0, abs=1e-12)
    assert replace(own, resonator_shunt=DESIGN.resonator_shunt) == DESIGN


def test_plain_loop_gets_no_tee():
    own = ntf.passives_for(PLAIN, DESIGN)
    assert own.resonator_arm is None and own.resonator_shunt is None
    assert replace(own, resonator_arm=150e3, resonator_shunt=1.0) == DESIGN


def test_plain_resonator_stays_plain():
    assert ntf.passives_for(OPTIMISED, PASSIVES) == PASSIVES
    assert ntf.resonator_error(OPTIMISED, PASSIVES) == 0.0


@pytest.mark.parametrize("share, fails", [(0.4999, False), (0.5, True)])
def test_arms_may_not_reach_the_resonator(share, fails):
    arm = share * 0.4 * DESIGN.r1 / OPTIMISED.g
    design = replace(DESIGN, resonator_arm=arm)
    if fails:
        with pytest.raises(StudyError, match="^resonator"):
            ntf.passives_for(OPTIMISED, design)
    else:
        assert ntf.passives_for(OPTIMISED, design).resonator_shunt > 0


@pytest.mark.parametrize("call, key", [
    (lambda: ntf.passives_for(OPTIMISED, None), "passives"),
    (lambda: ntf.resonator_error(OPTIMISED, replace(DESIGN, resonator_shunt=None)), "passives.resonator_arm"),
    (lambda: ntf.resonator_error(PLAIN, DESIGN), "passives.resonator_arm"),
    (lambda: ntf.run_job(ntf.Job(ntf.Candidate(1.5, True), (0.4, 0.3), ntf.cases((9,), [1.0], [("tt", 1.8)]),
                                 None)), "passives"),
], ids=["not-passives", "half-tee", "tee-without-resonator", "job-without-passives"])
def test_garbled_passives_fail(call, key):
    with pytest.raises(StudyError, match=f"^{key}:"):
        call()


# the specification's loop and the committed passives, read as the study reads them

SPEC = cli.read_spec(ROOT / "specs/ctdsm_sky130.toml")


def test_specification_loop_is_one_of_the_prototypes():
    candidate, gains = ntf.design_candidate(SPEC["conversion"])
    assert ntf.loop(candidate, gains) == SPEC["conversion"].loop
    assert candidate in ntf.candidates()


@pytest.mark.parametrize("change, key", [
    (lambda loop: replace(loop, a1=loop.a1 * (1 + 1e-6)), "loop.a1"),
    (lambda loop: replace(loop, g=loop.g * (1 - 1e-6)), "loop.g"),
    (lambda loop: replace(loop, summer_wt=13.0), "loop.summer_wt"),
], ids=["a1", "g", "summer-pole"])
def test_a_loop_off_the_prototypes_fails(change, key):
    converted = replace(SPEC["conversion"], loop=change(SPEC["conversion"].loop))
    with pytest.raises(StudyError, match=f"^{key}:"):
        ntf.design_candidate(converted)


def test_a_prototype_off_the_grid_fails():
    with pytest.raises(StudyError, match="^prototype:"):
        ntf.design_candidate(SPEC["conversion"], gains=(1.5, 2.0))


def passives_file(tmp_path, error):
    """The committed passives file with its shunt moved so that the resonator is `error` off the loop's."""
    text = (ROOT / SPEC["passives"]["sizing"]).read_text()
    found = ntf.design_passives(SPEC["conversion"].loop, ROOT / SPEC["passives"]["sizing"], SPEC["kit"])
    wanted = ntf.resonator_ohms(SPEC["conversion"].loop, found) * (1 + error)
    shunt = 2 * found.resonator_arm ** 2 / (wanted - 2 * found.resonator_arm)
    path = tmp_path / "passives.toml"
    path.write_text(re.sub(r"\nrsh = .*\n", f"\nrsh = {shunt!r}\n", text))
    return path


@pytest.mark.parametrize("error, fails", [(-0.99e-4, False), (0.99e-4, False), (-1.01e-4, True), (1.01e-4, True)])
def test_committed_passives_must_fit_the_loop(tmp_path, error, fails):
    path = passives_file(tmp_path, error)
    if fails:
        with pytest.raises(StudyError, match="^passives.resonator:"):
            ntf.design_passives(SPEC["conversion"].loop, path, SPEC["kit"])
    else:
        found = ntf.design_passives(SPEC["conversion"].loop, path, SPEC["kit"])
        assert ntf.resonator_error(SPEC["conversion"].loop, found) == pytest.approx(error, rel=1e-3)


def test_committed_passives_fit_the_specification():
    found = ntf.design_passives(SPEC["conversion"].loop, ROOT / SPEC["passives"]["sizing"], SPEC["kit"])
    assert abs(ntf.resonator_error(SPEC["conversion"].loop, found)) < ntf.RESONATOR_TOLERANCE


@pytest.mark.parametrize("change, key", [
    (lambda text: "", "kit"),
    (lambda text: text.replace("\nrsh = ", "\nrsh = -"), "values.rsh"),
], ids=["empty", "negative"])
def test_garbled_passives_file_fails(tmp_path, change, key):
    path = tmp_path / "passives.toml"
    path.write_text(change((ROOT / SPEC["passives"]["sizing"]).read_text()))
    with pytest.raises(PassivesError) as caught:
        ntf.design_passives(SPEC["conversion"].loop, path, SPEC["kit"])
    assert caught.value.key == key


def test_missing_passives_file_fails(tmp_path):
    with pytest.raises(PassivesError, match="no such file"):
        ntf.design_passives(SPEC["conversion"].loop, tmp_path / "absent.toml", SPEC["kit"])


def test_passives_of_another_kit_fail():
    with pytest.raises(StudyError, match="^passives.kit:"):
        ntf.design_passives(SPEC["conversion"].loop, ROOT / SPEC["passives"]["sizing"], "nokit")


# overload

@pytest.mark.parametrize("worst, overload", [
    ([60.0, 70.0, 64.0, 64.0], None),
    ([60.0, 70.0, 64.0, 63.99], 0.0),
    ([70.0, 60.0, 66.0, 66.0], -4.0),
    ([50.0, 55.0, 60.0, 70.0], None),
])
def test_overload_level_past_the_peak(worst, overload):
    assert ntf.overload_level([-6, -4, -2, 0], worst, [0, 0, 0, 0]) == overload


@pytest.mark.parametrize("clipped, overload", [([0, 0, 1, 0], -2.0), ([0, 0, 0, 5], 0.0), ([1, 0, 0, 0], -6.0)])
def test_clipping_is_overload(clipped, overload):
    assert ntf.overload_level([-6, -4, -2, 0], [60.0, 62.0, 64.0, 66.0], clipped) == overload


@pytest.mark.parametrize("levels, worst, clipped, message", [
    ([], [], [], "0 levels"),
    ([-2, -4], [60.0, 61.0], [0, 0], "levels must rise"),
    ([-4, -2], [60.0], [0, 0], "2 levels, 1 SNDR values"),
    ([-4, -2], [60.0, math.nan], [0, 0], "must be finite"),
])
def test_garbled_sweep_fails(levels, worst, clipped, message):
    with pytest.raises(StudyError, match=message):
        ntf.overload_level(levels, worst, clipped)


# reduced run of the real study

REDUCED = (ntf.Candidate(1.5, True), ntf.Candidate(2.0, False))

# k1, k2 and the SNDR at RC 0.8, 1.0 and 1.2 that the reduced run gave on bin 9. The gains
# may move by 3 %, which rounding that parts the bit streams late can give, while recording the
# swing only at the samples or a wrong feed-in moves them by 15 % or more. The SNDR may move by
# 3 dB, above the 2.1 dB that one record moved by between simulators in the proofs and far
# below what a broken loop costs.
RECORDED = {
    ntf.Candidate(1.5, True): ((0.25960, 0.45430), (73.73, 72.14, 70.50)),
    ntf.Candidate(2.0, False): ((0.21598, 0.36041), (69.68, 66.44, 69.88)),
}


@pytest.fixture(scope="module")
def reduced():
    limits = ntf.read_limits(ROOT / ntf.LIMITS)
    tt = limits.corners[:1]
    found = {}
    for candidate in REDUCED:
        ideal = ntf.run_job(ntf.Job(candidate, ntf.REFERENCE_GAINS, ntf.cases((9,), ntf.RC_SCALES, tt), PASSIVES,
                                    clip=False))
        gains, _ = ntf.gains_from([ideal], limits)
        judged = ntf.run_job(ntf.Job(candidate, gains, ntf.cases((9,), ntf.RC_SCALES, limits.corners), PASSIVES))
        area = ntf.passive_area(ntf.loop(candidate, gains), PASSIVES)
        found[candidate] = (gains, ntf.points([judged], limits, {candidate: area.total}), area)
    return limits, found


@pytest.mark.parametrize("candidate", REDUCED, ids=lambda c: c.label)
def test_reduced_run_gains_and_sndr(reduced, candidate):
    limits, found = reduced
    gains, table, _ = found[candidate]
    recorded_gains, recorded_sndr = RECORDED[candidate]
    assert gains == pytest.approx(recorded_gains, rel=0.03)
    for scale, sndr in zip(ntf.RC_SCALES, recorded_sndr):
        at = np.isclose(table["rc_scale"], scale)
        assert table["clipped"][at].sum() == 0
        assert np.ptp(table["sndr_db"][at]) < 0.01
        assert table["sndr_db"][at] == pytest.approx(sndr, abs=3.0)


@pytest.mark.parametrize("candidate", REDUCED, ids=lambda c: c.label)
def test_reduced_run_swing_margin_at_every_corner(reduced, candidate):
    limits, found = reduced
    _, table, _ = found[candidate]
    at = np.isclose(table["rc_scale"], 0.8)
    margins = dict(zip(table["corner"][at], ntf.swing_margins(table[at], limits)))

    # The excursion that binds is 0.51/1.98 of vdd upwards, at RC 0.8 for both prototypes. It
    # scales exactly with vdd when nothing clips, so the margins hold to rounding.
    upward = 0.51 / 1.98
    assert margins["ff_hot"] == pytest.approx(ntf.SWING_MARGIN, abs=1e-9)
    assert margins["tt"] == pytest.approx(1.6 - 0.9 - 1.8 * upward, abs=1e-9)
    assert margins["ss_cold"] == pytest.approx(0.81 - 0.2 - 1.62 * upward, abs=1e-9)


@pytest.mark.parametrize("candidate", REDUCED, ids=lambda c: c.label)
def test_loop_is_invariant_to_the_scaled_gains(reduced, candidate):
    _, found = reduced
    gains, _, _ = found[candidate]
    cases = list(ntf.cases((9,), [1.0], [("tt", 1.8)]))
    reference = behavioural.simulate(behavioural.Model(ntf.loop(candidate, ntf.REFERENCE_GAINS), passives=PASSIVES),
                                     cases)
    scaled = behavioural.simulate(behavioural.Model(ntf.loop(candidate, gains), passives=PASSIVES), cases)
    assert np.array_equal(reference.bits, scaled.bits)

    loop = ntf.loop(candidate, gains)
    peak, in_band = conversion.ntf_figures(*loop.dt_equivalent(), ntf.OSR)
    _, ideal = conversion.ntf_figures(*ntf.prototype(candidate).loop_filter(), ntf.OSR)
    assert abs(10 * math.log10(in_band / ideal)) < 0.01
    assert peak == pytest.approx(candidate.gain, rel=0.01)


def test_reduced_run_area_and_pick(reduced):
    limits, found = reduced
    optimised = found[ntf.Candidate(1.5, True)][2]
    assert 5e6 < optimised.resonator_ohms < 10e6
    assert optimised.tee < optimised.resonator / 8
    assert found[ntf.Candidate(2.0, False)][2].resonator == 0.0

    table = np.concatenate([found[candidate][1] for candidate in REDUCED])
    ranking = ntf.rank(table, limits)
    assert {score.candidate for score in ranking} == set(REDUCED)
    assert ntf.pick(table, limits) == ranking[0]
