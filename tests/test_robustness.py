import math

import numpy as np
import pytest

from loopsizer import behavioural, conversion, robustness
from loopsizer.robustness import Draw, Gaussian, Recovery, RobustnessError, Sample

# The provisional loop and the model's 50 kOhm passives as they stood when these bounds were
# set, so a new specification or passives file leaves the tests alone.
LOOP = conversion.convert(conversion.synthesise(64, 1.5, True), "half", 10.0, gains=(0.4, 0.3)).loop
MODEL = robustness.circuit_model(LOOP, behavioural.Passives())
VCM = 0.9

# Short records: bin 3 of 1024 points is bin 12 of the model's grid. The clipping runs keep
# 2048 points, because a band taken from a shorter run from rest is too narrow for the
# swing rule and flags ordinary peaks.
SHORT = 1024
CLIPPED = 2048


def sample(seed, sndr_db):
    return Sample(Draw(seed, 0.0, (60.0, 60.0)), sndr_db, np.zeros((4, 2)), 0, 0.0, {})


def recovery_row(tone_bin, after, swing, shortfall=0.0):
    return Recovery(tone_bin, (0, 16), (70.0, 70.0), (70.0 - shortfall, 70.0), after, swing, 0, 1,
                    ((True, True), (True, True)), 10, 0.0)


# draws

def test_same_seed_gives_same_draws():
    assert robustness.draw(7) == robustness.draw(7)


def test_other_seed_gives_other_draws():
    first, second = robustness.draw(7), robustness.draw(8)
    assert first.offset_v != second.offset_v
    assert first.gains_db[0] != second.gains_db[0] and first.gains_db[1] != second.gains_db[1]


def test_draws_are_independent_of_the_models_stream():
    # the model's first R draw comes from the root sequence of the same seed
    root = np.random.default_rng(7).standard_normal()
    assert robustness.draw(7).offset_v != pytest.approx(robustness.COMPARATOR_OFFSET.sigma * root)


def test_draws_follow_their_distributions():
    draws = [robustness.draw(seed) for seed in range(400)]
    offsets = np.array([item.offset_v for item in draws])
    gains = np.array([item.gains_db for item in draws]).ravel()
    assert abs(offsets.mean()) < 4 * robustness.COMPARATOR_OFFSET.sigma / math.sqrt(400)
    assert offsets.std() == pytest.approx(robustness.COMPARATOR_OFFSET.sigma, rel=0.15)
    assert gains.mean() == pytest.approx(robustness.OPAMP_GAIN.mean, abs=4 * 0.15 / math.sqrt(800))
    assert gains.std() == pytest.approx(robustness.OPAMP_GAIN.sigma, rel=0.15)


def test_offset_is_referred_to_the_dac_level():
    item = Draw(0, 9e-3, (60.0, 60.0))
    assert item.offset(1.8) == pytest.approx(9e-3 / 0.9)


def test_circuit_model_carries_its_passives_and_clips():
    passives = behavioural.Passives(r1=120e3, r2=90e3)
    model = robustness.circuit_model(LOOP, passives)
    assert model.passives == passives and model.clip and model.loop == LOOP


def test_seed_model_carries_the_draws():
    item = robustness.draw(3)
    model = robustness.monte_carlo_model(MODEL, item)
    assert model.r_mismatch == 0.01 and model.c_mismatch == 0.002 and model.clip
    assert [opamp.dc_gain for opamp in model.opamps] == pytest.approx([10 ** (g / 20) for g in item.gains_db])


# picks

@pytest.mark.parametrize("values, expected", [([60.0, 70.0, 80.0], 0), ([80.0, 70.0, 60.0], 2),
                                              ([60.0, 70.0, 60.0], 0)])
def test_worst_index(values, expected):
    assert robustness.worst_index(values) == expected


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_sample_first_and_last(order):
    samples = [sample(seed, sndr) for seed, sndr in zip((10, 11, 12), np.array([65.0, 70.0, 72.0])[list(order)])]
    assert robustness.worst_sample(samples).draw.seed == (10 if order[0] == 0 else 12)


@pytest.mark.parametrize("values", [[68.0, 70.0, 75.0], [75.0, 70.0, 68.0]])
def test_summary_in_either_order(values):
    figures = robustness.summary(values)
    assert figures["min"] == 68.0 and figures["max"] == 75.0 and figures["median"] == 70.0
    assert figures["p5"] == pytest.approx(68.2)


@pytest.mark.parametrize("rows, expected", [
    ([recovery_row(3, 0, 12), recovery_row(5, 16, 12)], 5),
    ([recovery_row(5, 16, 12), recovery_row(3, 0, 12)], 5),
    ([recovery_row(3, None, 12), recovery_row(5, 16, 40)], 3),
    ([recovery_row(3, 0, 13), recovery_row(5, 0, 12)], 3),
    ([recovery_row(3, 0, 12), recovery_row(5, 0, None)], 5),
    ([recovery_row(3, 0, 12, 0.2), recovery_row(5, 0, 12, 0.4)], 5),
])
def test_worst_recovery(rows, expected):
    assert robustness.worst_recovery(rows).tone_bin == expected


# the settling rule

def cm_trace(late):
    trace = np.full(300, VCM)
    trace[:20] = np.linspace(0.0, VCM - 0.02, 20)
    trace[150] = VCM + late
    return trace


def test_common_mode_just_inside_is_settled():
    assert robustness.settled_from(cm_trace(0.0099), VCM - 0.01, VCM + 0.01) == 20


def test_common_mode_just_past_is_not_yet_settled():
    assert robustness.settled_from(cm_trace(0.0101), VCM - 0.01, VCM + 0.01) == 151


def test_common_mode_outside_at_the_end_never_settles():
    trace = cm_trace(0.0)
    trace[-1] = VCM - 0.0101
    assert robustness.settled_from(trace, VCM - 0.01, VCM + 0.01) is None


def test_every_channel_must_be_inside():
    trace = np.column_stack([cm_trace(0.0), cm_trace(0.0101)])
    assert robustness.settled_from(trace, VCM - 0.01, VCM + 0.01) == 151


@pytest.mark.parametrize("differences, expected", [
    ([-1.2, -0.99, -0.5, -0.2], 1),
    ([-1.2, -1.01, -0.5, -0.2], 2),
    ([-0.5, -1.01, -0.2, -0.1], 2),
    ([-0.2, -0.3, -0.4, -1.01], None),
    ([0.5, -0.1, 0.2, 2.0], 0),
])
def test_sndr_rule_at_one_decibel(differences, expected):
    assert robustness.settled_from(differences, -1.0, math.inf) == expected


def test_envelope_widens_by_the_margin():
    low, high = robustness.envelope(np.array([[0.0, -1.0], [1.0, 1.0]]), 0.1)
    assert low == pytest.approx([-0.1, -1.2]) and high == pytest.approx([1.1, 1.2])


# garbled input

@pytest.mark.parametrize("call", [
    lambda: robustness.sndr_over_bins(MODEL, (3,), math.nan, points=SHORT),
    lambda: robustness.monte_carlo(MODEL, (0,), 3, math.nan, points=SHORT),
    lambda: robustness.power_up(MODEL, (3,), math.nan, points=SHORT),
    lambda: robustness.jitter(MODEL, (3,), math.nan, points=SHORT),
], ids=["bins", "monte-carlo", "power-up", "jitter"])
def test_nan_amplitude_fails(call):
    with pytest.raises(RobustnessError, match="amplitude"):
        call()


@pytest.mark.parametrize("sigma", [-0.001, math.nan, math.inf])
def test_bad_sigma_fails(sigma):
    with pytest.raises(RobustnessError, match="sigma"):
        Gaussian("comparator offset", 0.0, sigma, "V", "each seed")


@pytest.mark.parametrize("seeds", [[], None])
def test_empty_seed_list_fails(seeds):
    with pytest.raises(RobustnessError, match="seeds: the list is empty"):
        robustness.monte_carlo(MODEL, seeds, 3, points=SHORT)


@pytest.mark.parametrize("seeds", [[-1], [1.5], [True], [2, 2]])
def test_bad_seed_fails(seeds):
    with pytest.raises(RobustnessError, match="seeds"):
        robustness.monte_carlo(MODEL, seeds, 3, points=SHORT)


@pytest.mark.parametrize("call, key", [
    (lambda: robustness.sndr_over_bins(MODEL, (), points=SHORT), "tone_bins"),
    (lambda: robustness.sndr_over_bins(MODEL, (4,), points=SHORT), "tone_bins"),
    (lambda: robustness.sndr_over_bins(MODEL, (3,), points=3000), "points"),
    (lambda: robustness.sndr_over_bins(MODEL, (3,), points=SHORT, workers=0), "workers"),
    (lambda: robustness.jitter(MODEL, (3,), jitter_s=-1e-12, points=SHORT), "jitter_s"),
    (lambda: robustness.recovery(MODEL, (3,), phases=0, points=SHORT), "phases"),
    (lambda: robustness.recovery(MODEL, (3,), starts=(64, 0), points=SHORT), "starts"),
    (lambda: robustness.as_model("loop"), "model"),
    (lambda: robustness.as_model(LOOP), "model"),
    (lambda: robustness.circuit_model(LOOP, None), "passives"),
    (lambda: robustness.circuit_model(MODEL, behavioural.Passives()), "loop"),
    (lambda: robustness.worst_index([]), "values"),
    (lambda: robustness.worst_index([70.0, math.nan]), "values"),
    (lambda: robustness.settled_from([], 0.0, 1.0), "trace"),
    (lambda: robustness.settled_from([0.5, math.nan], 0.0, 1.0), "trace"),
], ids=["no-bins", "even-bin", "points", "workers", "jitter", "phases", "starts", "model", "bare-loop",
        "no-passives", "model-as-loop", "empty", "nan-value", "empty-trace", "nan-trace"])
def test_garbled_input_fails(call, key):
    with pytest.raises(RobustnessError, match=f"^{key}"):
        call()


def test_tone_states_must_hold_the_tone():
    cases = behavioural.batch(tone_bin=[12], amplitude=robustness.AMPLITUDE)
    state = np.zeros((1, 12))
    with pytest.raises(RobustnessError, match="final"):
        robustness._scale_tone(state, cases, 2.0)


# reduced regressions of each study

def test_monte_carlo_reduced():
    samples = robustness.monte_carlo(MODEL, (0, 1), 3, points=SHORT)
    assert [item.draw.seed for item in samples] == [0, 1]
    for item in samples:
        assert 65.0 < item.sndr_db < 80.0
        assert abs(item.ntf_change_db) < 0.5
        assert item.fine_intervals == 0
        assert item.swing.min() > 0.3 and item.swing.max() < 1.5
    assert set(samples[0].elements) == {f"r_{name}{half}" for name in ("in", "dac", "pu1", "r2", "pu2", "g")
                                        for half in "ab"} | {f"c_{n}{half}" for n in "12" for half in "ab"}
    assert robustness.worst_sample(samples).sndr_db == min(item.sndr_db for item in samples)


def test_jitter_reduced():
    result = robustness.jitter(MODEL, (3, 5), points=SHORT)
    assert result.jittered_noise > result.clean_noise
    # the jitter noise follows eq. 3-14 within a factor of 2 on two short records
    assert 0.5 < (result.jittered_noise - result.clean_noise) / result.predicted_noise < 2.0
    assert all(60.0 < value < 75.0 for value in result.jittered_db)


def test_power_up_reduced():
    (row,) = robustness.power_up(MODEL, (3,), points=SHORT)
    assert row.cm_periods is not None and row.cm_periods <= 5
    assert row.swing_periods is not None and row.swing_periods <= robustness.SETTLE
    assert abs(row.sndr_db - row.nominal_db) <= robustness.SNDR_TOLERANCE_DB


def test_recovery_reduced():
    (row,) = robustness.recovery(MODEL, (3,), phases=2, starts=(0, 64), points=CLIPPED)
    assert row.clipped == 2 and row.fine_intervals > 0
    assert row.swing_periods is not None and row.swing_periods <= 50
    assert row.cm_periods == 0
    # two phases scatter by a few dB, so this bound checks only that the loop runs again
    assert all(value > 60.0 for value in row.recovered_db)
