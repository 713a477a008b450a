import math
from dataclasses import fields, replace

import numpy as np
import pytest
from scipy import signal

from loopsizer import behavioural, conversion, spectrum
from loopsizer.behavioural import Case, Model, ModelError, OpAmp, Passives

FS = 32e6
PERIOD = 1 / FS
VDD = 1.8
VCM = VDD / 2
PASSIVES = Passives()

LOOP = conversion.convert(conversion.synthesise(64, 1.5, True), "half", 10.0).loop
IDEAL_SUMMER_LOOP = conversion.convert(conversion.synthesise(64, 1.5, True), "half").loop

# The provisional loop swings its first integrator from about -0.4 V to 2.2 V. With
# k1 = k2 = 0.4 every output stays between 0.38 V and 1.42 V at -6 dBFS, inside the
# clip levels, which the drift and stepping tests need.
SCALED_LOOP = conversion.convert(conversion.synthesise(64, 1.5, True), "half", 10.0, gains=(0.4, 0.4)).loop

# Closed-loop cases. A run costs little more for 40 cases than for 14, so the
# ideal and jittered models run every set that uses them in one batch.
MINUS_3_DBFS = 10 ** (-3 / 20)
CASES = behavioural.batch(tone_bin=list(spectrum.TONE_BINS), amplitude=MINUS_3_DBFS)
SHIFTED_CASES = [replace(case, offset=0.05) for case in CASES]
QUIET_CASES = behavioural.batch(tone_bin=list(spectrum.TONE_BINS), amplitude=10 ** (-10 / 20),
                                seed=list(range(len(spectrum.TONE_BINS))))
JITTER_S = 0.005 * PERIOD

# Clipping and current limits step every flagged interval in Python, so these runs
# keep 1024 points. Tone bins 12 and 20 of the 4096-point grid are bins 3 and 5 here.
SHORT_POINTS = 1024
SHORT_CASES = behavioural.batch(tone_bin=[12, 20], amplitude=MINUS_3_DBFS)
SHORT_STEPS = 16


def dc_case(u, **settings):
    return Case(0, u, phase=math.pi / 2, **settings)


def x1(result):
    outputs = result.outputs
    return -(outputs[..., 0] - outputs[..., 1]) / VDD


def first_capacitor(loop=LOOP, passives=PASSIVES):
    return PERIOD / (loop.k1 * passives.r1)


def first_conductance(loop=LOOP, passives=PASSIVES):
    """Every resistor on one virtual ground of the first integrator."""
    total = 2 / passives.r1 + 1 / passives.pullup1
    if loop.g:
        total += loop.g * first_capacitor(loop, passives) / PERIOD
    return total


def noise_bins(bin, points=spectrum.POINTS):
    edge = spectrum.band_edge(points)
    return [k for k in range(spectrum.FIRST_NOISE_BIN, edge + 1) if abs(k - bin) > 1]


def figures(result, cases, points=spectrum.POINTS):
    """Per-case estimates of every bit stream in the batch."""
    scale = spectrum.POINTS // points
    return [spectrum.estimate(bits.astype(float), case.tone_bin // scale, settle=0, points=points)
            for bits, case in zip(result.bits, cases)]


def power_means(result, cases, points=spectrum.POINTS):
    """Mean in-band noise and the SNDR of the mean tone and noise powers."""
    estimates = figures(result, cases, points)
    noise = float(np.mean([e["inband_noise"] for e in estimates]))
    tone = float(np.mean([10 ** (e["tone_dbfs"] / 10) for e in estimates]))
    return noise, 10 * math.log10(tone / noise)


def first_swing(result):
    """Mean over cases of the first integrator's largest excursion from mid-rail."""
    excursion = np.abs(result.swing[:, :2, :] - VCM).max(axis=(1, 2))
    return float(excursion.mean())


def split(result, sets):
    """One Result for each set of cases of a combined batch."""
    parts = {}
    start = 0
    for name, cases in sets.items():
        stop = start + len(cases)
        parts[name] = behavioural.Result(*(getattr(result, field.name)[start:stop] for field in fields(result)))
        start = stop
    return parts


def run_sets(model, sets):
    return split(behavioural.simulate(model, [case for cases in sets.values() for case in cases]), sets)


@pytest.fixture(scope="module")
def ideal_sets():
    return run_sets(Model(LOOP), {"loud": CASES, "shifted": SHIFTED_CASES, "quiet": QUIET_CASES})


@pytest.fixture(scope="module")
def jittered_sets():
    return run_sets(Model(LOOP, jitter_s=JITTER_S), {"loud": CASES, "quiet": QUIET_CASES})


@pytest.fixture(scope="module")
def ideal(ideal_sets):
    return ideal_sets["loud"]


@pytest.fixture(scope="module")
def short_ideal():
    model = Model(LOOP, steps_per_period=SHORT_STEPS)
    return behavioural.simulate(model, SHORT_CASES, samples=behavioural.SETTLE + SHORT_POINTS)


# finite GBW, eq. 3-13

@pytest.mark.parametrize("gbw_hz, expected", [(3 * FS, 0.8828), (FS, 0.7152)])
def test_gbw_gain_error_of_the_first_integrator(gbw_hz, expected):
    # G/C = (2 / r1 + 1 / pullup1 + 1 / r_g) / C1 = 2.5016 / T = 80.05e6 1/s
    rate = first_conductance() / first_capacitor()
    assert rate * PERIOD == pytest.approx(2.5016, abs=1e-4)
    unity = 2 * math.pi * gbw_hz
    assert unity / (unity + rate) == pytest.approx(expected, abs=1e-4)

    u = 0.1
    model = Model(LOOP, opamps=(OpAmp(gbw_hz=gbw_hz), OpAmp()), feedback=False)
    result = behavioural.simulate(model, [dc_case(u)], samples=4, settle=0)

    # The second pole's time constant is under T / 8, so it has settled by the second
    # sample, and the resonator has taken only 0.1 % off the slope by the third.
    state = x1(result)[0]
    slope = state[2] - state[1]
    assert slope / (LOOP.k1 * u) == pytest.approx(expected, rel=3e-3)


# finite DC gain, eq. 3-9

@pytest.mark.parametrize("dc_gain, u, periods, early, settled", [
    (30, 0.05, 62, 0.04649, 0.5960),
    (100, 0.02, 200, 0.01956, 0.7943),
])
def test_dc_gain_leaks_the_first_integrator(dc_gain, u, periods, early, settled):
    # The resonator would feed the open-loop second integrator back into the first,
    # so we take it out and G/C T = 2 + r1 / pullup1 = 2.5.
    loop = replace(LOOP, g=0.0)
    model = Model(loop, opamps=(OpAmp(dc_gain=dc_gain), OpAmp()), feedback=False)
    result = behavioural.simulate(model, [dc_case(u)], samples=periods + 1, settle=0)

    alpha = dc_gain / (1 + dc_gain)
    gamma = first_conductance(loop) / first_capacitor(loop) * PERIOD / (1 + dc_gain)
    n = np.arange(periods + 1)
    hand = alpha * loop.k1 * u * (1 - np.exp(-gamma * n)) / gamma

    # the first sample is within 4 % of alpha k1 u, and five leak time constants
    # bring the last within 1 % of the final alpha k1 u / gamma
    assert hand[1] == pytest.approx(early, rel=1e-3)
    assert hand[-1] == pytest.approx(settled, rel=1e-3)
    assert gamma * periods > 4.9

    state = x1(result)[0]
    assert state[1] == pytest.approx(hand[1], rel=1e-6)
    assert state[-1] == pytest.approx(hand[-1], rel=1e-6)
    assert np.max(np.abs(state - hand)) < 1e-6 * np.max(np.abs(hand))


# clock jitter, eq. 3-15

def test_jitter_noise_rise_matches_the_edge_error(ideal_sets, jittered_sets):
    sigma = JITTER_S
    clean, jittered = ideal_sets["quiet"], jittered_sets["quiet"]
    cases = QUIET_CASES

    hand = []
    edge = spectrum.band_edge()
    for bits, case in zip(jittered.bits, cases):
        error_power = np.mean(np.diff(bits.astype(float)) ** 2) * (sigma / PERIOD) ** 2
        share = len(noise_bins(case.tone_bin)) / edge / spectrum.OSR

        # a full-scale sine has power 1/2, so a variance counts twice
        hand.append(2 * error_power * share)
    rise = [after["inband_noise"] - before["inband_noise"]
            for after, before in zip(figures(jittered, cases), figures(clean, cases))]

    # About 3 transitions in 4 periods give mean((v[n] - v[n-1])^2) = 3.0, so the
    # rise is 2 * 3.0 * 2.5e-5 / 64 * 27 / 32 = 2.0e-6 (-57 dBFS), 100 times the
    # quantisation noise. Each record's 27 noise bins scatter its rise by about 30 %,
    # and the mean over 14 records by about 8 %, so we allow 25 %.
    assert np.mean(hand) == pytest.approx(2.0e-6, rel=0.05)
    assert np.mean(rise) == pytest.approx(np.mean(hand), rel=0.25)


# RC scale against the scaled coefficients

def test_rc_scale_divides_every_integrator_coefficient():
    case = [Case(9, 0.5, rc_scale=1.2)]
    closed = behavioural.simulate(Model(LOOP), case, samples=600, settle=0)
    opened = behavioural.simulate(Model(LOOP, feedback=False), case, samples=600, settle=0)
    bits = closed.bits[0].astype(float)
    target = closed.quantiser[0]
    peak = np.max(np.abs(target))

    scaled = replace(LOOP, k1=LOOP.k1 / 1.2, k2=LOOP.k2 / 1.2, g=LOOP.g / 1.2)
    rebuilt = opened.quantiser[0] - signal.lfilter(*scaled.dt_equivalent(), bits)
    assert np.max(np.abs(rebuilt - target)) < 1e-6 * peak

    unscaled = opened.quantiser[0] - signal.lfilter(*LOOP.dt_equivalent(), bits)
    assert np.max(np.abs(unscaled - target)) > 0.1 * peak


# lost charge at a current limit

def test_sink_limit_loses_the_excess_charge_each_period():
    # Half a takes the input above mid-rail, so its capacitor charges and o1a falls.
    # Its op-amp must sink the capacitor current and also the load current that
    # flows in from the second integrator's virtual ground, which pullup2 holds at
    # 1.08 V. Half b only sources, so the sink limit is hit on half a alone.
    u = 0.5
    sink = 5e-6
    capacitor = u * VDD / 2 / PASSIVES.r1
    second_ground = (VCM / PASSIVES.r2 + VDD / PASSIVES.pullup2) / (1 / PASSIVES.r2 + 1 / PASSIVES.pullup2)
    parked = second_ground - sink * PASSIVES.r2
    assert capacitor == pytest.approx(9e-6)
    assert parked == pytest.approx(0.83)

    # At 0.83 V the load takes all of the 5 uA, and the 9 uA that the capacitor
    # wants is the excess over the 14 uA demand, 0.28125 pC a period. We pin the
    # virtual grounds (no CM loop) because the CM loop would stall half b with half a
    # and lower both grounds. The resonator is taken out so that the clipped second
    # integrator does not feed the first.
    excess = capacitor
    loop = replace(LOOP, g=0.0)
    model = Model(loop, opamps=(OpAmp(sink_a=sink), OpAmp()), feedback=False, cmfb_hz=None, clip=True)
    runs = {periods: behavioural.simulate(model, [dc_case(u)], samples=periods, settle=0) for periods in (16, 32)}

    # the output parks within a few r2 C1 = T, so the second 16 periods are steady
    lost = (runs[32].lost_charge[0] - runs[16].lost_charge[0]) / 16
    assert lost[0] == pytest.approx(excess * PERIOD, rel=0.02)
    assert np.all(lost[1:] == 0)
    assert runs[32].swing[0, 0, 0] == pytest.approx(parked, abs=1e-3)
    assert runs[32].current[0, 0, 1] == pytest.approx(sink, rel=1e-6)
    assert runs[32].current[0, 1, 1] == 0


# one non-ideality at a time

def test_low_dc_gain_raises_inband_noise(ideal):
    # A0 = 30 gives the first integrator a leak pole at 2.5 / 31 = 0.08 rad a sample,
    # above the band edge at pi / 64 = 0.05, so the loop gain stops rising in band.
    lossy = behavioural.simulate(Model(LOOP, opamps=(OpAmp(dc_gain=30), OpAmp())), CASES)
    assert power_means(lossy, CASES)[0] > 4 * power_means(ideal, CASES)[0]


def test_low_gbw_raises_noise_and_shrinks_the_first_swing(ideal):
    # at GBW = fs the first integrator's gain falls to 0.715
    slow = behavioural.simulate(Model(LOOP, opamps=(OpAmp(gbw_hz=FS), OpAmp())), CASES)
    assert power_means(slow, CASES)[0] > 1.1 * power_means(ideal, CASES)[0]
    assert first_swing(slow) < 0.8 * first_swing(ideal)


def test_jitter_raises_inband_noise(ideal, jittered_sets):
    assert power_means(jittered_sets["loud"], CASES)[0] > 10 * power_means(ideal, CASES)[0]


def test_thermal_noise_adds_its_inband_power(ideal):
    # 50 nV/sqrt(Hz) over 250 kHz is 25 uV rms against a full-scale sine of
    # 1.27 V rms, an SNR of 94 dB. That lies about 18 dB under the loop's own
    # in-band noise at -76 dBFS, so we use 400 nV/sqrt(Hz), an SNR of 76 dB.
    density = 400e-9
    full_scale = VDD ** 2 / 2
    assert 10 * math.log10(full_scale / (50e-9 ** 2 * 250e3)) == pytest.approx(94.1, abs=0.1)
    assert 10 * math.log10(full_scale / (density ** 2 * 250e3)) == pytest.approx(76.1, abs=0.1)

    noisy = behavioural.simulate(Model(LOOP, noise_density=density), CASES)
    bin_width = FS / spectrum.POINTS
    hand = np.mean([2 * (density / VDD) ** 2 * len(noise_bins(case.tone_bin)) * bin_width for case in CASES])
    assert hand == pytest.approx(2.08e-8, rel=0.01)
    rise = power_means(noisy, CASES)[0] - power_means(ideal, CASES)[0]
    assert rise == pytest.approx(hand, rel=0.3)


def test_mismatch_keeps_sndr_and_r_mismatch_adds_an_offset(ideal):
    # With the CM loop the modulator stays linear and fully differential, so 1 %
    # mismatch changes each integrator's gain by the mean RC error of its halves.
    # R mismatch also turns the constant common-mode currents of the input, DAC and
    # pull-up resistors (-3.6, -3.6 and 7.2 uA at 1.08 V) into a differential
    # offset, 0.0037 of the DAC level rms over draws, which lands below bin 3.
    sndr = power_means(ideal, CASES)[1]
    for settings in ({"r_mismatch": 0.01}, {"c_mismatch": 0.01}):
        mismatched = behavioural.simulate(Model(LOOP, **settings), CASES)
        assert power_means(mismatched, CASES)[1] == pytest.approx(sndr, abs=1.5)

    # open loop without input, where k1 = 1 makes the slope the offset itself
    offsets = {}
    for name in ("r_mismatch", "c_mismatch"):
        model = Model(LOOP, feedback=False, **{name: 0.01})
        state = x1(behavioural.simulate(model, [dc_case(0.0, seed=7)], samples=4, settle=0))[0]
        offsets[name] = state[3] - state[2]
    assert 1e-4 < abs(offsets["r_mismatch"]) < 0.02
    assert abs(offsets["c_mismatch"]) < 1e-12


def test_comparator_offset_changes_bits_not_sndr(ideal, ideal_sets):
    shifted = ideal_sets["shifted"]
    assert power_means(shifted, SHIFTED_CASES)[1] == pytest.approx(power_means(ideal, CASES)[1], abs=1.5)
    assert np.mean(shifted.bits != ideal.bits) > 0.1


def test_uncompensated_summer_pole_raises_noise_and_swing():
    # coefficients for an ideal summer, run with wp T = 3
    matched = behavioural.simulate(Model(IDEAL_SUMMER_LOOP), CASES)
    slow = behavioural.simulate(Model(replace(IDEAL_SUMMER_LOOP, summer_wt=3.0)), CASES)
    assert power_means(slow, CASES)[0] > 3 * power_means(matched, CASES)[0]
    assert first_swing(slow) > first_swing(matched)


def test_clipping_bounds_the_swing(short_ideal):
    low, high = 0.2, VDD - 0.2
    assert short_ideal.swing[:, :2, 0].min() < low and short_ideal.swing[:, :2, 1].max() > high

    model = Model(LOOP, clip=True, clip_margin=0.2, steps_per_period=SHORT_STEPS)
    clipped = behavioural.simulate(model, SHORT_CASES, samples=behavioural.SETTLE + SHORT_POINTS)
    assert clipped.swing[..., 0].min() >= low - 1e-9
    assert clipped.swing[..., 1].max() <= high + 1e-9
    assert clipped.swing[:, :2, 0].min() == pytest.approx(low, abs=1e-9)

    sndr = power_means(clipped, SHORT_CASES, SHORT_POINTS)[1]
    assert sndr < power_means(short_ideal, SHORT_CASES, SHORT_POINTS)[1] - 10


def test_sink_limit_below_the_dac_step_costs_sndr(short_ideal):
    # a DAC edge steps the current into each virtual ground by vdd / r1 = 36 uA
    step = VDD / PASSIVES.r1
    sink = 0.8 * step
    assert short_ideal.current[:, :2, 1].max() > step

    model = Model(LOOP, opamps=(OpAmp(sink_a=sink), OpAmp()), steps_per_period=SHORT_STEPS)
    limited = behavioural.simulate(model, SHORT_CASES, samples=behavioural.SETTLE + SHORT_POINTS)
    assert limited.current[:, :2, 1].max() == pytest.approx(sink, rel=1e-6)
    assert np.all(limited.lost_charge[:, :2] > 0)
    assert np.all(limited.lost_charge[:, 2:] == 0)

    sndr = power_means(limited, SHORT_CASES, SHORT_POINTS)[1]
    assert sndr < power_means(short_ideal, SHORT_CASES, SHORT_POINTS)[1] - 10


# common-mode drift without the CM loop

def test_r_mismatch_drifts_into_a_clip_level_without_the_cm_loop():
    # Without the CM loop each virtual ground is pinned, and the resonator resistors
    # feed the second integrator's common mode back into the first with the same
    # sign on both halves. The common mode then grows as exp(sqrt(g k2) n), by e
    # every 35 periods, from the offset current that 1 % R mismatch leaves, and the
    # seed-0 draw reaches a clip level after 78 periods. 512 periods are ample.
    margin = 0.2
    case = [Case(9, 10 ** (-6 / 20), seed=0)]
    assert 1 / math.sqrt(SCALED_LOOP.g * SCALED_LOOP.k2) == pytest.approx(35.3, abs=0.1)

    results = {}
    for cmfb_hz in (None, Model.cmfb_hz):
        model = Model(SCALED_LOOP, r_mismatch=0.01, cmfb_hz=cmfb_hz, clip=True, clip_margin=margin,
                      steps_per_period=SHORT_STEPS)
        results[cmfb_hz] = behavioural.simulate(model, case, samples=512, settle=0)

    outputs = results[None].outputs[0]
    at_clip = np.flatnonzero(np.any((outputs <= margin + 1e-9) | (outputs >= VDD - margin - 1e-9), axis=1))
    assert at_clip.size and at_clip[0] < 200

    bounded = results[Model.cmfb_hz].swing[0]
    assert bounded[:, 0].min() > margin + 0.05
    assert bounded[:, 1].max() < VDD - margin - 0.05


# fine stepping

def test_fine_stepping_keeps_the_bit_stream():
    cases = behavioural.batch(tone_bin=[5, 17], amplitude=10 ** (-6 / 20))
    runs = {}
    for fine in (False, True):
        model = Model(SCALED_LOOP, clip=True, fine=fine, steps_per_period=SHORT_STEPS)
        runs[fine] = behavioural.simulate(model, cases, samples=300, settle=0)

    assert runs[False].swing[..., 0].min() > 0.2 and runs[False].swing[..., 1].max() < VDD - 0.2
    assert np.array_equal(runs[True].bits, runs[False].bits)
    assert np.allclose(runs[True].outputs, runs[False].outputs, rtol=0, atol=1e-9)
    assert np.allclose(runs[True].swing, runs[False].swing, rtol=0, atol=1e-9)


# parameter errors

def model_with(**settings):
    return Model(LOOP, **settings)


@pytest.mark.parametrize("model, cases, key", [
    (model_with(opamps=(OpAmp(dc_gain=0.0), OpAmp())), [Case(9, 0.5)], "opamps[1].dc_gain"),
    (model_with(opamps=(OpAmp(), OpAmp(dc_gain=-30.0))), [Case(9, 0.5)], "opamps[2].dc_gain"),
    (model_with(opamps=(OpAmp(gbw_hz=0.0), OpAmp())), [Case(9, 0.5)], "opamps[1].gbw_hz"),
    (model_with(opamps=(OpAmp(gbw_hz=-FS), OpAmp())), [Case(9, 0.5)], "opamps[1].gbw_hz"),
    (model_with(), [Case(9, 0.5, rc_scale=0.0)], "cases[0].rc_scale"),
    (model_with(), [Case(9, 0.5), Case(9, 0.5, rc_scale=-1.2)], "cases[1].rc_scale"),
    (model_with(), [Case(9, 0.5, vdd=0.0)], "cases[0].vdd"),
    (model_with(), [Case(9, 0.5, vdd=-1.8)], "cases[0].vdd"),
    (model_with(steps_per_period=33), [Case(9, 0.5)], "steps_per_period"),
    (model_with(steps_per_period=1), [Case(9, 0.5)], "steps_per_period"),
    (model_with(steps_per_period=0), [Case(9, 0.5)], "steps_per_period"),
    (model_with(), [Case(9, math.nan)], "cases[0].amplitude"),
    (model_with(noise_density=math.nan), [Case(9, 0.5)], "noise_density"),
    (model_with(jitter_s=-1e-12), [Case(9, 0.5)], "jitter_s"),
    (model_with(), [], "cases"),
    (Model(replace(LOOP, main=(0.25, 1.25))), [Case(9, 0.5)], "loop"),
], ids=["dc-gain-zero", "dc-gain-negative", "gbw-zero", "gbw-negative", "rc-scale-zero", "rc-scale-negative",
        "vdd-zero", "vdd-negative", "steps-odd", "steps-one", "steps-zero", "amplitude-nan", "noise-nan",
        "jitter-negative", "empty-batch", "pulses"])
def test_parameter_error_names_the_parameter(model, cases, key):
    with pytest.raises(ModelError) as error:
        behavioural.simulate(model, cases, samples=8, settle=0)
    assert error.value.key == key


def test_ragged_batch():
    with pytest.raises(ModelError) as error:
        behavioural.batch(tone_bin=[5, 9], amplitude=[0.5])
    assert error.value.key == "cases"
    assert "unequal length" in str(error.value)


def test_unknown_batch_column():
    with pytest.raises(ModelError) as error:
        behavioural.batch(tone_bin=[5], level=[0.5])
    assert error.value.key == "level"


# resonator as a T-network

def tee_passives(shunt, loop=LOOP, passives=PASSIVES):
    """Arms that give the plain resonator's resistance with this shunt: 2 arm + 2 arm^2 / shunt = k1 r1 / g."""
    total = loop.k1 * passives.r1 / loop.g
    arm = (-2 * shunt + math.sqrt(4 * shunt ** 2 + 8 * shunt * total)) / 4
    return replace(passives, resonator_arm=arm, resonator_shunt=shunt)


def test_tee_network_keeps_the_differential_loop():
    plain = Model(LOOP, clip=True)
    tee = replace(plain, passives=tee_passives(10e3))
    cases = behavioural.batch(tone_bin=[9, 13], amplitude=MINUS_3_DBFS)
    first = behavioural.simulate(plain, cases, samples=SHORT_POINTS)
    second = behavioural.simulate(tee, cases, samples=SHORT_POINTS)
    assert np.array_equal(first.bits, second.bits)
    assert np.max(np.abs(first.quantiser - second.quantiser)) < 1e-9


def test_tee_network_passes_the_common_mode_through_both_arms():
    # With the CM loops off, Vx1 is what the pull-up sets against the resonator's common-mode
    # path: 1 / (2 arm) for the T, g C1 / T for the plain resistor.
    for passives in (PASSIVES, tee_passives(10e3)):
        model = Model(LOOP, passives=passives, cmfb_hz=None)
        system = behavioural._System(model, [dc_case(0.0)], behavioural._draws(model, [dc_case(0.0)], 1)[0])
        path = 1 / (2 * passives.resonator_arm) if passives.resonator_shunt else 1 / (LOOP.k1 * passives.r1 / LOOP.g)
        expected = (VCM * (2 / passives.r1 + path) + VDD / passives.pullup1) / (2 / passives.r1 + path
                                                                                + 1 / passives.pullup1)
        assert system.vx1[0] == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("settings, key", [
    ({"resonator_arm": 1e5}, "passives.resonator_shunt"),
    ({"resonator_arm": -1e5, "resonator_shunt": 1e4}, "passives.resonator_arm"),
    ({"resonator_arm": 1e12, "resonator_shunt": 1e4}, "passives.resonator_arm"),
    ({"summer_first": 0.0}, "passives.summer_first"),
    ({"summer_ground": 1.0}, "passives.summer_ground"),
])
def test_garbled_tee_or_summer_passives_fail(settings, key):
    model = Model(LOOP, passives=replace(PASSIVES, **settings))
    with pytest.raises(ModelError) as caught:
        behavioural.check(model, [dc_case(0.0)])
    assert caught.value.key == key


def test_summer_input_on_the_first_integrator_loads_it():
    cases = behavioural.batch(tone_bin=[9], amplitude=MINUS_3_DBFS)
    alone = behavioural.simulate(Model(LOOP), cases, samples=SHORT_POINTS)
    loaded = behavioural.simulate(Model(LOOP, passives=replace(PASSIVES, summer_first=25e3)), cases,
                                  samples=SHORT_POINTS)
    assert np.array_equal(alone.bits, loaded.bits)
    assert loaded.current[0, :2].max() > alone.current[0, :2].max() + 5e-6
