"""SNDR of a modulator's output record, read from a Hann-windowed coherent FFT.

The input tone sits on an odd bin, so the record holds a whole number of its
periods and the window keeps the tone in its own bin and the two beside it.
Noise and distortion are summed from bin 3 to the band edge outside those three
bins, and every power is given against a full-scale sine whose peak equals the
DAC level. The testbenches run this module on their records from the command
line, so it imports nothing of the model.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

SETTLE = 256
POINTS = 4096
OSR = 64
FIRST_NOISE_BIN = 3

# Every odd bin from 3 to 29, fixed before any loop was measured. The tone's
# lower neighbour must stay above the DC bins 0 and 1 and its upper neighbour
# below the band edge (bin 32), which leaves exactly these 14 bins, two apart.
TONE_BINS = (3, 5, 7, 9, 11, 13, 15, 17, 19, 21, 23, 25, 27, 29)

# The benches use bin 9 because it is the highest listed bin whose third
# harmonic still falls in the band with both its neighbours (3 * 9 + 1 = 28),
# so the bench's SNDR counts the loop's second and third harmonics.
BENCH_BIN = 9

# A tone off its bin by d bins puts about 0.04 d^2 of its power into bins
# k - 2 and k + 2. We fail above 1e-4 (-40 dBc, an offset of about 0.05 bin or
# 400 Hz), which shaped in-band noise alone reaches only in records below about
# 35 dB SNDR. Smaller offsets still cost SNDR at 68 dB, so benches must set the
# tone to exactly bin * fs / points.
LEAK_LIMIT = 1e-4


def whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} {value!r} is not a whole number")
    if value < least:
        raise ValueError(f"{name} {value} is under {least}")
    return int(value)


def band_edge(points=POINTS, osr=OSR):
    """The last bin of the band, points / (2 * osr)."""
    points = whole("points", points, 1)
    osr = whole("osr", osr, 1)
    if points % (2 * osr):
        raise ValueError(f"{points} points do not split into a whole number of bins per band at OSR {osr}")
    return points // (2 * osr)


def checked_bin(bin, points=POINTS, osr=OSR):
    """The tone bin as an int, or a ValueError that says why it can't hold a coherent tone."""
    edge = band_edge(points, osr)
    if isinstance(bin, bool) or not isinstance(bin, (int, np.integer)):
        raise ValueError(f"tone bin {bin!r} is not a whole number")
    if not 0 <= bin <= points // 2:
        raise ValueError(f"tone bin {bin} is not in a {points}-point record (bins 0 to {points // 2})")
    if bin % 2 == 0:
        raise ValueError(f"tone bin {bin} is even, and only an odd bin puts every sample at its own phase")
    if not FIRST_NOISE_BIN <= bin <= edge - 2:
        raise ValueError(f"tone bin {bin} is outside {FIRST_NOISE_BIN} to {edge - 2}, "
                         f"the bins whose neighbours stay inside the band")
    return int(bin)


def samples(record, settle=SETTLE, points=POINTS, bits=False):
    """The record's last `points` values after `settle` settling values, checked."""
    settle = whole("settle", settle, 0)
    points = whole("points", points, 1)
    values = np.asarray(record, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"record has {values.ndim} dimensions, expected a flat list of values")
    if values.size == 0:
        raise ValueError("record is empty")
    if values.size != settle + points:
        raise ValueError(f"record has {values.size} values, expected {settle + points} "
                         f"({settle} settling and {points} kept)")

    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise ValueError(f"record value {bad[0]} is {values[bad[0]]}, not a finite number")
    if bits:
        bad = np.flatnonzero(np.abs(values) != 1)
        if bad.size:
            raise ValueError(f"record value {bad[0]} is {values[bad[0]]:g}, not +1 or -1")
    return values[settle:]


def power_spectrum(record, *, settle=SETTLE, points=POINTS, bits=False):
    """Power of bins 0 to points / 2, where a full-scale sine's three bins sum to 1."""
    kept = samples(record, settle, points, bits)

    # We use the periodic Hann window, np.hanning(points + 1)[:-1], and not the
    # symmetric np.hanning(points), because only the periodic one has exactly
    # three nonzero DFT bins and so keeps a coherent tone wholly in its three.
    window = np.hanning(points + 1)[:-1]

    # a sine of amplitude A puts A^2 * 3 points^2 / 32 into its three bins
    return np.abs(np.fft.rfft(kept * window)) ** 2 / (3 * points**2 / 32)


def decibels(power):
    return 10 * math.log10(power) if power > 0 else -math.inf


def tone_power(power, bin):
    tone = float(power[bin - 1:bin + 2].sum())
    if tone == 0:
        raise ValueError(f"record holds no power at tone bin {bin}")
    return tone


def estimate(record, bin, *, settle=SETTLE, points=POINTS, osr=OSR, bits=False):
    """SNDR, in-band noise and tone level of a record whose tone is on `bin`.

    Returns a dict with sndr_db, inband_noise (in units of the full-scale sine's
    power), inband_noise_dbfs and tone_dbfs.
    """
    edge = band_edge(points, osr)
    bin = checked_bin(bin, points, osr)
    power = power_spectrum(record, settle=settle, points=points, bits=bits)
    tone = tone_power(power, bin)

    # Note that bin 3 has its lower neighbour on bin 2, below the noise bins,
    # so its noise is summed over 28 bins where the other tone bins have 27.
    noise_bins = [k for k in range(FIRST_NOISE_BIN, edge + 1) if abs(k - bin) > 1]
    noise = float(power[noise_bins].sum())

    return {
        "sndr_db": decibels(tone) - decibels(noise),
        "inband_noise": noise,
        "inband_noise_dbfs": decibels(noise),
        "tone_dbfs": decibels(tone),
    }


def strongest_bin(record, *, settle=SETTLE, points=POINTS, osr=OSR, bits=False):
    """The bin from 3 to the band edge that holds the most power (the lowest one on a tie)."""
    edge = band_edge(points, osr)
    power = power_spectrum(record, settle=settle, points=points, bits=bits)
    return FIRST_NOISE_BIN + int(np.argmax(power[FIRST_NOISE_BIN:edge + 1]))


def coherent(record, bin, *, settle=SETTLE, points=POINTS, osr=OSR, bits=False, limit=LEAK_LIMIT):
    """Fraction of the tone's power in bins bin - 2 and bin + 2, or a ValueError above `limit`."""
    bin = checked_bin(bin, points, osr)
    power = power_spectrum(record, settle=settle, points=points, bits=bits)
    tone = tone_power(power, bin)

    # skip bin - 2 when it is below bin 3, where a DC offset lands
    skirt = [k for k in (bin - 2, bin + 2) if k >= FIRST_NOISE_BIN]
    leak = float(power[skirt].sum()) / tone
    if leak > limit:
        where = " and ".join(str(k) for k in skirt)
        raise ValueError(f"tone at bin {bin} is not coherent: {leak:.2e} of its power lies in bin {where} "
                         f"(limit {limit:g})")
    return leak


def read_record(path):
    """One value per line of a text file, blank lines skipped."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not UTF-8 text") from None
    except OSError as problem:
        # a folder can fail as IsADirectoryError or PermissionError, so ask the path itself
        if path.is_dir():
            raise ValueError(f"{path}: is a folder, not a file") from None
        raise ValueError(f"{path}: can't be read ({problem.strerror or problem})") from None

    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        field = line.strip()
        if not field:
            continue
        try:
            value = float(field)
        except ValueError:
            raise ValueError(f"{path}:{number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {field!r} is not a finite number")
        values.append(value)
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopsizer-spectrum", description=__doc__.splitlines()[0])
    parser.add_argument("record", help="text file with one bit or sample per line")
    parser.add_argument("--bin", type=int, required=True, help="FFT bin of the input tone")
    parser.add_argument("--settle", type=int, default=SETTLE, help="leading values to drop")
    parser.add_argument("--points", type=int, default=POINTS, help="values kept after settling")
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--bits", action="store_true", help="require every value to be +1 or -1")
    args = parser.parse_args(argv)
    options = {"settle": args.settle, "points": args.points, "osr": args.osr, "bits": args.bits}

    try:
        record = read_record(args.record)
    except ValueError as error:
        print(f"loopsizer: {error}", file=sys.stderr)
        return 1
    try:
        figures = estimate(record, args.bin, **options)
        coherent(record, args.bin, **options)
    except ValueError as error:
        print(f"loopsizer: {args.record}: {error}", file=sys.stderr)
        return 1

    for name in ("sndr_db", "inband_noise_dbfs", "tone_dbfs"):
        print(f"{name} = {figures[name]:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
