"""Spectral floor of a sampled record."""

import numpy as np


def floor_db(samples, carriers, last_bin):
    """Lowest carrier minus the highest other bin in 1..last_bin, in dB.

    The record must be a whole number of periods of every carrier (coherent bins), so no window is used.
    """
    samples = np.asarray(samples, dtype=float)
    carriers = [int(b) for b in carriers]
    if samples.ndim != 1 or samples.size < 2 * last_bin + 2:
        raise ValueError("record too short for the band")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a non-finite value")
    if any(b < 1 or b > last_bin for b in carriers):
        raise ValueError("carrier outside the band")
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    others = np.ones(last_bin + 1, dtype=bool)
    others[0] = False
    others[carriers] = False
    spur = magnitude[:last_bin + 1][others].max()
    weakest = magnitude[carriers].min()
    if spur <= 0 or weakest <= 0:
        raise ValueError("empty spectrum")
    return 20 * np.log10(weakest / spur)
