"""Ideal encoder floor over seeded three-tone sets, for each dither setting."""

import argparse

import numpy as np

from nampulse import UNIT_STEP
from nampulse.encoder import band_dither, greedy_encode, reconstruct
from nampulse.spectrum import floor_db

RECORD = 4096
BAND_LAST_BIN = 512
BANDS = ((560, 800), (520, 800), (560, 1000), (700, 1000), (520, 1200), (800, 1200))
PEAKS = (0.0, 1.0, 1.5, 2.0, 2.5, 3.0)


def tone_sets(count, seed, low=100, high=500, spacing=8):
    """Three bins at least spacing apart, and three phases, for each set."""
    rng = np.random.default_rng(seed)
    sets = []
    while len(sets) < count:
        bins = np.sort(rng.choice(np.arange(low, high), 3, replace=False))
        if np.diff(bins).min() >= spacing:
            sets.append((tuple(int(b) for b in bins), tuple(rng.random(3) * 2 * np.pi)))
    return sets


def floors(sets, band, peak, amplitude=0.08, dither_seed=7):
    k = np.arange(1, RECORD + 1)
    dither = 0.0
    if peak > 0:
        dither = np.roll(band_dither(RECORD, band[0], band[1], peak * UNIT_STEP, dither_seed), -1)
    out = []
    for bins, phases in sets:
        tones = sum(amplitude * np.cos(2 * np.pi * b * k / RECORD + p) for b, p in zip(bins, phases))
        out.append(floor_db(reconstruct(greedy_encode(tones + dither))[:RECORD], bins, BAND_LAST_BIN))
    return np.array(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sets", type=int, default=40)
    parser.add_argument("--seed", type=int, default=2024)
    args = parser.parse_args(argv)
    sets = tone_sets(args.sets, args.seed)
    print(f"{args.sets} three-tone sets from seed {args.seed}, floor in dB")
    print("band      peak  worst  tenth  median")
    for band in BANDS:
        for peak in PEAKS:
            if peak == 0 and band != BANDS[0]:
                continue
            result = floors(sets, band, peak)
            print(f"{band[0]:4d}-{band[1]:<4d} {peak:4.1f}  {result.min():5.1f}  "
                  f"{np.percentile(result, 10):5.1f}  {np.median(result):6.1f}")


if __name__ == "__main__":
    main()
