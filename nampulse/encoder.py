"""Greedy Riemann encoder: one 3-bit slope code a sample."""

from dataclasses import dataclass
from pathlib import Path
import tomllib

import numpy as np

from nampulse import SLOPES, UNIT_STEP

SLOPE_ARRAY = np.array(SLOPES, dtype=float)


def slope_of(codes):
    """Net slope in units for each code (code 0 is +7, code 7 is -7)."""
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() > 7):
        raise ValueError("codes must lie in 0..7")
    return 7 - 2 * codes


def code_of(slope):
    if slope not in SLOPES:
        raise ValueError(f"no code has slope {slope}")
    return (7 - slope) // 2


def greedy_encode(target, unit=UNIT_STEP, start=0.0):
    """Pick each code so the next reconstruction sample is nearest the target.

    target[k] is the wanted value at sample k + 1, relative to the bias.
    Ties go to the smaller slope magnitude, then to the positive slope.
    """
    target = np.asarray(target, dtype=float)
    if not np.all(np.isfinite(target)):
        raise ValueError("target holds a non-finite value")
    order = np.argsort(np.abs(SLOPE_ARRAY) - 1e-3 * np.sign(SLOPE_ARRAY), kind="stable")
    codes = np.empty(target.size, dtype=int)
    level = start
    for k, wanted in enumerate(target):
        candidates = level + unit * SLOPE_ARRAY[order]
        best = order[int(np.argmin(np.abs(candidates - wanted)))]
        codes[k] = best
        level += unit * SLOPE_ARRAY[best]
    return codes


def reconstruct(codes, unit=UNIT_STEP, start=0.0):
    """Reconstruction at samples 0..n: start, then one step a code."""
    steps = unit * slope_of(codes)
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def band_dither(record, first_bin, last_bin, peak_slope, seed):
    """Seeded dither with every spectral line in first_bin..last_bin.

    The amplitude is scaled so that the largest sample-to-sample change is peak_slope.
    """
    if not 0 < first_bin <= last_bin <= record // 2:
        raise ValueError("dither band must lie inside the record's positive bins")
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(record // 2 + 1, dtype=complex)
    count = last_bin - first_bin + 1
    spectrum[first_bin:last_bin + 1] = np.exp(2j * np.pi * rng.random(count))
    dither = np.fft.irfft(spectrum, record)
    return dither * peak_slope / np.abs(np.diff(dither)).max()


@dataclass
class Burst:
    record: int
    sample_rate: float
    bins: tuple
    amplitude: float
    phases: tuple
    dither_seed: int
    dither_first_bin: int
    dither_last_bin: int
    dither_peak_units: float

    @classmethod
    def load(cls, path):
        data = tomllib.loads(Path(path).read_text())
        dither = data["dither"]
        if len(data["bins"]) != len(data["phases_rad"]):
            raise ValueError("each tone needs one phase")
        return cls(int(data["record"]), float(data["sample_rate_hz"]), tuple(data["bins"]),
                   float(data["amplitude_v"]), tuple(data["phases_rad"]), int(dither["seed"]),
                   int(dither["first_bin"]), int(dither["last_bin"]), float(dither["peak_slope_units"]))

    def tones(self):
        """Wanted waveform at samples 1..record, relative to the bias."""
        k = np.arange(1, self.record + 1)
        return sum(self.amplitude * np.cos(2 * np.pi * b * k / self.record + p)
                   for b, p in zip(self.bins, self.phases))

    def dither(self, unit=UNIT_STEP):
        d = band_dither(self.record, self.dither_first_bin, self.dither_last_bin,
                        self.dither_peak_units * unit, self.dither_seed)
        return np.roll(d, -1)

    def codes(self, unit=UNIT_STEP, dither=True):
        target = self.tones() + (self.dither(unit) if dither else 0.0)
        return greedy_encode(target, unit)
