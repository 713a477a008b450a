import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loopsizer import spectrum

ROOT = Path(__file__).resolve().parents[1]
TOTAL = spectrum.SETTLE + spectrum.POINTS


def sine(bin, amplitude, phase=0.3, points=spectrum.POINTS, total=TOTAL):
    n = np.arange(total)
    return amplitude * np.sin(2 * np.pi * bin * n / points + phase)


def second_order_bits(bin, amplitude):
    # ideal 1-bit loop in error-feedback form, NTF (1 - z^-1)^2
    bits = np.empty(TOTAL)
    last = before = 0.0
    for i, value in enumerate(sine(bin, amplitude, phase=0.0)):
        quantizer_input = value - 2 * last + before
        bits[i] = 1.0 if quantizer_input >= 0 else -1.0
        before, last = last, bits[i] - quantizer_input
    return bits


def write_lines(path, values):
    path.write_text("".join(f"{float(value)!r}\n" for value in values))
    return path


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# tone level

@pytest.mark.parametrize("bin", [3, spectrum.BENCH_BIN, 29])
@pytest.mark.parametrize("amplitude", [1.0, 0.5, 10 ** (-3 / 20), 1e-3])
@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_sine_reads_its_amplitude_in_dbfs(bin, amplitude, phase):
    result = spectrum.estimate(sine(bin, amplitude, phase), bin)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(amplitude), abs=0.01)


def test_full_scale_sine_sums_to_one_over_three_bins():
    power = spectrum.power_spectrum(sine(11, 1.0))
    assert power[10:13] == pytest.approx([1 / 6, 2 / 3, 1 / 6], rel=1e-9)
    assert power.sum() == pytest.approx(1.0, rel=1e-9)


# SNDR against the hand formula

def test_sndr_of_a_sine_in_white_noise():
    amplitude, sigma, records = 0.5, 0.01, 400
    points = spectrum.POINTS
    noise_bins = 27

    # Every Hann bin of white noise holds sigma^2 * sum(w^2) = sigma^2 * 3N/8,
    # and a full-scale sine's three bins hold 3N^2/32, so each noise bin reads
    # 4 sigma^2 / N of full scale. Put otherwise, the 27 bins (3 to 32 less the
    # tone's three) are 27 / (N/2) of the one-sided spectrum, whose sigma^2 is
    # set against the full-scale sine's power of 1/2. For A = 0.5, sigma = 0.01
    # and N = 4096 this gives 2.637e-6 (-55.79 dBFS) against a tone of
    # -6.02 dBFS, so SNDR = 10 log10(A^2 N / (108 sigma^2)) = 49.77 dB. The noise
    # in the tone's own bins adds 1.2e-6 of the tone and is left out.
    noise = noise_bins * 4 * sigma**2 / points
    expected = 10 * math.log10(amplitude**2 / noise)
    assert expected == pytest.approx(49.77, abs=0.005)

    # One record's noise bins scatter by about 1.1 dB because neighbouring Hann
    # bins are correlated, so we take the power mean over 400 records, which
    # brings the scatter to about 0.06 dB.
    rng = np.random.default_rng(20240)
    tone = sine(spectrum.BENCH_BIN, amplitude)
    results = [spectrum.estimate(tone + rng.normal(0.0, sigma, TOTAL), spectrum.BENCH_BIN)
               for _ in range(records)]
    mean_sndr = -10 * math.log10(np.mean([10 ** (-result["sndr_db"] / 10) for result in results]))
    mean_noise = np.mean([result["inband_noise"] for result in results])
    mean_tone = 10 * math.log10(np.mean([10 ** (result["tone_dbfs"] / 10) for result in results]))

    assert mean_sndr == pytest.approx(expected, abs=0.2)
    assert 10 * math.log10(mean_noise) == pytest.approx(10 * math.log10(noise), abs=0.2)
    assert mean_tone == pytest.approx(20 * math.log10(amplitude), abs=0.01)
    assert all(result["inband_noise_dbfs"] == pytest.approx(10 * math.log10(result["inband_noise"]))
               for result in results)


def test_ideal_second_order_bit_stream():
    bits = second_order_bits(spectrum.BENCH_BIN, 10 ** (-3 / 20))
    result = spectrum.estimate(bits, spectrum.BENCH_BIN, bits=True)
    assert 60 < result["sndr_db"] < 80
    assert result["tone_dbfs"] == pytest.approx(-3.0, abs=0.05)
    assert spectrum.strongest_bin(bits, bits=True) == spectrum.BENCH_BIN
    assert spectrum.coherent(bits, spectrum.BENCH_BIN) < spectrum.LEAK_LIMIT


# noise bins, 3 to the band edge

@pytest.mark.parametrize("spur_bin, counted", [(1, 0.0), (2, 1 / 6), (33, 1 / 6), (34, 0.0)])
def test_noise_range_ends_at_bin_3_and_the_band_edge(spur_bin, counted):
    spur = 1e-3
    record = sine(15, 0.5) + sine(spur_bin, spur, phase=0.7)
    result = spectrum.estimate(record, 15)
    assert result["inband_noise"] == pytest.approx(counted * spur**2, rel=1e-6, abs=1e-20)


def test_distortion_counts_as_noise():
    harmonic = 1e-2
    record = sine(spectrum.BENCH_BIN, 0.5) + sine(3 * spectrum.BENCH_BIN, harmonic)
    result = spectrum.estimate(record, spectrum.BENCH_BIN)
    assert result["inband_noise"] == pytest.approx(harmonic**2, rel=1e-9)
    assert result["sndr_db"] == pytest.approx(20 * math.log10(0.5 / harmonic), abs=1e-6)


@pytest.mark.parametrize("bin, noise_bins", [(3, range(5, 33)),
                                             (5, [3, *range(7, 33)]),
                                             (29, [*range(3, 28), 31, 32])])
def test_noise_bins_around_the_tone(bin, noise_bins):
    record = sine(bin, 0.5) + np.random.default_rng(11).normal(0.0, 0.01, TOTAL)
    power = spectrum.power_spectrum(record)
    assert spectrum.estimate(record, bin)["inband_noise"] == pytest.approx(power[list(noise_bins)].sum(), rel=1e-12)


# tone bins

def test_tone_bins_are_every_odd_bin_the_checks_allow():
    assert spectrum.TONE_BINS == tuple(range(3, 30, 2))
    assert len(spectrum.TONE_BINS) == 14
    assert spectrum.BENCH_BIN in spectrum.TONE_BINS
    assert 3 * spectrum.BENCH_BIN + 1 <= spectrum.band_edge() < 3 * (spectrum.BENCH_BIN + 2) + 1
    for bin in spectrum.TONE_BINS:
        assert spectrum.estimate(sine(bin, 0.5), bin)["tone_dbfs"] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("bin", [3, 29])
def test_lowest_and_highest_bins_are_accepted(bin):
    assert spectrum.checked_bin(bin) == bin


@pytest.mark.parametrize("bin, problem", [
    (1, "outside 3 to 30"),
    (31, "outside 3 to 30"),
    (33, "outside 3 to 30"),
    (-3, "not in a 4096-point record"),
    (2, "is even"),
    (30, "is even"),
    (32, "is even"),
    (4097, "not in a 4096-point record"),
    (9.0, "not a whole number"),
    (True, "not a whole number"),
])
def test_bin_that_cannot_hold_the_tone(bin, problem):
    with pytest.raises(ValueError, match=problem):
        spectrum.estimate(sine(9, 0.5), bin)
    with pytest.raises(ValueError, match=problem):
        spectrum.coherent(sine(9, 0.5), bin)


def test_band_edge_follows_the_osr():
    assert spectrum.band_edge() == 32
    assert spectrum.band_edge(osr=32) == 64
    assert spectrum.checked_bin(61, osr=32) == 61
    with pytest.raises(ValueError, match="outside 3 to 62"):
        spectrum.checked_bin(63, osr=32)
    with pytest.raises(ValueError, match="whole number of bins"):
        spectrum.band_edge(points=4000, osr=64)


# record checks

def test_record_without_settling_values():
    record = sine(9, 0.5, total=spectrum.POINTS)
    with pytest.raises(ValueError, match="has 4096 values, expected 4352"):
        spectrum.estimate(record, 9)
    assert spectrum.estimate(record, 9, settle=0)["tone_dbfs"] == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("length", [TOTAL - 1, TOTAL + 1, 1])
def test_record_of_the_wrong_length(length):
    with pytest.raises(ValueError, match=f"has {length} values, expected 4352 \\(256 settling and 4096 kept\\)"):
        spectrum.estimate(np.ones(length), 9)


def test_settling_values_are_dropped():
    record = sine(9, 0.5)
    record[:spectrum.SETTLE] = 0.9
    clean = spectrum.estimate(sine(9, 0.5), 9)
    assert spectrum.estimate(record, 9) == pytest.approx(clean)


def test_empty_record():
    for call in (spectrum.estimate, spectrum.coherent):
        with pytest.raises(ValueError, match="record is empty"):
            call([], 9)
    with pytest.raises(ValueError, match="record is empty"):
        spectrum.strongest_bin([])


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite(value):
    record = sine(9, 0.5)
    record[1000] = value
    with pytest.raises(ValueError, match="record value 1000 is .*, not a finite number"):
        spectrum.estimate(record, 9)


def test_record_that_is_not_flat():
    with pytest.raises(ValueError, match="2 dimensions"):
        spectrum.estimate(np.ones((2, TOTAL)), 9)


def test_bits_must_be_plus_or_minus_one():
    bits = np.sign(sine(9, 1.0, phase=0.1))
    assert spectrum.estimate(bits, 9, bits=True)["tone_dbfs"] > -3
    for value in (0.0, 0.5, 1.8):
        spoilt = bits.copy()
        spoilt[300] = value
        with pytest.raises(ValueError, match=f"record value 300 is {value:g}, not \\+1 or -1"):
            spectrum.estimate(spoilt, 9, bits=True)
        spectrum.estimate(spoilt, 9)


def test_silent_record():
    with pytest.raises(ValueError, match="no power at tone bin 9"):
        spectrum.estimate(np.zeros(TOTAL), 9)


# strongest bin, both orders and both ends

@pytest.mark.parametrize("strong, weak", [(5, 27), (27, 5), (3, 29), (29, 3)])
def test_strongest_bin_in_either_order(strong, weak):
    record = sine(strong, 0.5) + sine(weak, 0.1)
    assert spectrum.strongest_bin(record) == strong


@pytest.mark.parametrize("outside, inside", [(1, 3), (35, 29)])
def test_strongest_bin_ignores_tones_outside_the_band(outside, inside):
    record = sine(outside, 0.9) + sine(inside, 0.01)
    assert spectrum.strongest_bin(record) == inside


def test_strongest_bin_reaches_the_band_edge():
    record = sine(32, 0.5) + sine(3, 0.1)
    assert spectrum.strongest_bin(record) == 32
    with pytest.raises(ValueError, match="is even"):
        spectrum.estimate(record, spectrum.strongest_bin(record))


# coherence

@pytest.mark.parametrize("bin", [3, spectrum.BENCH_BIN, 29])
def test_coherent_tone_passes(bin):
    assert spectrum.coherent(sine(bin, 0.5), bin) < 1e-20
    rng = np.random.default_rng(3)
    assert spectrum.coherent(sine(bin, 0.5) + rng.normal(0.0, 0.01, TOTAL), bin) < spectrum.LEAK_LIMIT


@pytest.mark.parametrize("bin", [3, spectrum.BENCH_BIN, 29])
def test_tone_off_its_bin_fails(bin):
    with pytest.raises(ValueError, match=f"tone at bin {bin} is not coherent: .* \\(limit 0.0001\\)"):
        spectrum.coherent(sine(bin + 0.1, 0.5), bin)


@pytest.mark.parametrize("offset, passes", [(0.04, True), (0.06, False)])
def test_coherence_limit_near_a_twentieth_of_a_bin(offset, passes):
    record = sine(spectrum.BENCH_BIN + offset, 0.5)
    if passes:
        assert spectrum.coherent(record, spectrum.BENCH_BIN) < spectrum.LEAK_LIMIT
    else:
        with pytest.raises(ValueError, match="not coherent"):
            spectrum.coherent(record, spectrum.BENCH_BIN)


def test_tone_on_another_bin_fails():
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.coherent(sine(11, 0.5) + sine(9, 1e-3), 9)


# command line

def test_command_line_prints_the_figures(tmp_path, capsys):
    record = sine(spectrum.BENCH_BIN, 0.5) + np.random.default_rng(5).normal(0.0, 0.01, TOTAL)
    path = write_lines(tmp_path / "tran.txt", record)
    assert spectrum.main([str(path), "--bin", str(spectrum.BENCH_BIN)]) == 0
    printed = capsys.readouterr()
    assert printed.err == ""
    assert list(figures(printed.out)) == ["sndr_db", "inband_noise_dbfs", "tone_dbfs"]
    expected = spectrum.estimate(record, spectrum.BENCH_BIN)
    for name, value in figures(printed.out).items():
        assert value == pytest.approx(expected[name], rel=1e-6)


def test_command_line_reads_a_bit_stream(tmp_path, capsys):
    bits = second_order_bits(spectrum.BENCH_BIN, 10 ** (-3 / 20))
    path = tmp_path / "bits.txt"
    path.write_text("".join("1\n" if bit > 0 else "-1\n" for bit in bits[spectrum.SETTLE:]))
    assert spectrum.main([str(path), "--bin", "9", "--bits", "--settle", "0"]) == 0
    assert figures(capsys.readouterr().out)["sndr_db"] > 60


def test_command_line_as_a_module(tmp_path):
    path = write_lines(tmp_path / "tran.txt", sine(spectrum.BENCH_BIN, 0.5))
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "loopsizer.spectrum", str(path), "--bin", "9"],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["tone_dbfs"] == pytest.approx(-6.0206, abs=1e-3)


def test_command_line_missing_file(tmp_path, capsys):
    path = tmp_path / "none.txt"
    assert spectrum.main([str(path), "--bin", "9"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.splitlines() == [f"loopsizer: {path}: no such file"]


def test_command_line_unreadable_file(tmp_path, capsys, unreadable):
    spoil, problem = unreadable
    path = tmp_path / "tran.txt"
    spoil(path)
    assert spectrum.main([str(path), "--bin", "9"]) == 1
    assert capsys.readouterr().err.splitlines() == [f"loopsizer: {path}: {problem}"]


@pytest.mark.parametrize("garbage, problem", [("0.5 0.25", "is not a number"),
                                              ("one", "is not a number"),
                                              ("nan", "is not a finite number")])
def test_command_line_garbled_line(tmp_path, capsys, garbage, problem):
    lines = [repr(float(value)) for value in sine(9, 0.5)]
    lines[41] = garbage
    path = tmp_path / "tran.txt"
    path.write_text("\n".join(lines) + "\n")
    assert spectrum.main([str(path), "--bin", "9"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.splitlines() == [f"loopsizer: {path}:42: {garbage!r} {problem}"]


@pytest.mark.parametrize("record, problem", [
    (sine(9, 0.5, total=TOTAL - 1), "record has 4351 values, expected 4352"),
    (sine(9.1, 0.5), "tone at bin 9 is not coherent"),
    (np.zeros(0), "record is empty"),
])
def test_command_line_bad_record(tmp_path, capsys, record, problem):
    path = write_lines(tmp_path / "tran.txt", record)
    assert spectrum.main([str(path), "--bin", "9"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert len(printed.err.splitlines()) == 1
    assert printed.err.startswith(f"loopsizer: {path}: {problem}")


def test_command_line_even_bin(tmp_path, capsys):
    path = write_lines(tmp_path / "tran.txt", sine(9, 0.5))
    assert spectrum.main([str(path), "--bin", "10"]) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"loopsizer: {path}: tone bin 10 is even, and only an odd bin puts every sample at its own phase"]
