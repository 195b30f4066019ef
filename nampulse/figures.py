"""Datasheet plots from the run folders of one sign-off run (build/signoff/nampulse/spec)."""

import argparse
import os
import re
from pathlib import Path

import numpy as np

from nampulse.encoder import Burst, reconstruct
from nampulse.measure import read_table
from nampulse.spectrum import floor_db

CORNERS = ("tt", "ss", "ff")
EXTRACTED = "drawn blocks extracted"
BAND_LAST_BIN = 512


def pyplot():
    os.environ.setdefault("MPLCONFIGDIR", "/tmp/nampulse-matplotlib")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def printed(folder, name):
    """Values a bench printed under one name, in order, from the logs of its run folder."""
    values = []
    for log in sorted(Path(folder).glob("*.log")):
        values += [float(x) for x in re.findall(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)]
    if not values:
        raise ValueError(f"no {name} in {folder}")
    return values


def slope_set(spec, out, label):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, marker in zip(CORNERS, "os^"):
        errors = printed(Path(spec) / "slopes" / corner, "slope_error_unit")
        if len(errors) != 8:
            raise ValueError(f"slopes at {corner} printed {len(errors)} errors, not 8")
        axis.plot(range(8), errors, marker=marker, label=corner)
    axis.axhspan(-0.15, 0.15, color="0.92", zorder=0)
    axis.set_xlabel("code (slope 7 - 2 code)")
    axis.set_ylabel("error after endpoint fit, unit")
    axis.set_title(f"Slope set, {label}")
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def spectrum(spec, out, label, case):
    plt = pyplot()
    burst = Burst.load(case)
    record = np.loadtxt(Path(spec) / "model" / "ss" / "record_gate.txt")
    if record.size != burst.record:
        raise ValueError(f"record holds {record.size} samples, not {burst.record}")
    ideal = reconstruct(burst.codes())[:burst.record]
    floor = floor_db(record, burst.bins, BAND_LAST_BIN)
    ideal_floor = floor_db(ideal, burst.bins, BAND_LAST_BIN)
    magnitude = np.abs(np.fft.rfft(record - record.mean()))
    level = 20 * np.log10(magnitude / magnitude[list(burst.bins)].min() + 1e-12)
    frequency = np.arange(level.size) * burst.sample_rate / burst.record / 1e6
    figure, axis = plt.subplots(figsize=(7, 3.4))
    axis.plot(frequency, level, lw=0.5)
    axis.axhline(-floor, color="C3", lw=0.8, label=f"model floor {floor:.1f} dB")
    axis.axhline(-ideal_floor, color="C2", lw=0.8, ls="--", label=f"ideal encoder {ideal_floor:.1f} dB")
    axis.axhline(-26, color="0.4", lw=0.8, ls=":", label="limit 26 dB")
    axis.axvline(BAND_LAST_BIN * burst.sample_rate / burst.record / 1e6, color="0.6", lw=0.6)
    axis.set_xlim(0, 100)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("MHz")
    axis.set_ylabel("dB below the weakest carrier")
    axis.set_title(f"Model spectrum of the whole record, ss, {label}")
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def loop_gain(spec, out, label):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        table = read_table(Path(spec) / "loop" / corner / "loop.txt", ["frequency", "loop_re", "loop_im"])
        loop = table["loop_re"] + 1j * table["loop_im"]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        phase -= 360.0 * np.round(phase[0] / 360.0)
        top.semilogx(table["frequency"], 20 * np.log10(np.abs(loop)), label=corner)
        bottom.semilogx(table["frequency"], phase, label=corner)
    top.axhline(0, color="0.5", lw=0.6)
    bottom.axhline(-180 + 55, color="0.5", lw=0.6, ls=":")
    top.set_ylabel("gain, dB")
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("Hz")
    top.set_xlim(1e3, 1e8)
    top.set_ylim(-60, 100)
    top.set_title(f"Loop gain, {label}")
    top.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def level_slopes(spec, out, label, before=None):
    """The +7 and -7 slopes at each gate level and corner, and those of a former circuit."""
    levels = (600, 900, 1200)
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharex=True)
    runs = [(spec, "-", label)] + ([(before, ":", "former circuit, pump_core extracted")] if before else [])
    for folder, style, name in runs:
        for index, corner in enumerate(CORNERS):
            run = Path(folder) / "levels" / corner
            for axis, sign in zip(axes, ("plus", "minus")):
                values = [printed(run, f"{sign}_{level}mv_unit")[0] for level in levels]
                axis.plot([v / 1000 for v in levels], np.abs(values), style, marker="o", ms=3, color=f"C{index}",
                          label=f"{corner}, {name}")
    for axis, title in zip(axes, ("+7 slope", "-7 slope, magnitude")):
        axis.set_title(title)
        axis.set_xlabel("gate, V")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("local slope, unit")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a run of signoff/nampulse.toml")
    parser.add_argument("--label", required=True, help="the run, for the titles")
    parser.add_argument("--case", default="tests/cases/burst.toml")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--levels-before", help="spec folder of a levels run of the former circuit")
    args = parser.parse_args(argv)
    out = Path(args.out)
    slope_set(args.spec, out / "slope_set.png", f"{EXTRACTED}, {args.label}")
    spectrum(args.spec, out / "model_spectrum_ss.png", args.label, args.case)
    loop_gain(args.spec, out / "loop_gain.png", f"{EXTRACTED}, {args.label}")
    level_slopes(args.spec, out / "level_slopes.png", EXTRACTED, args.levels_before)
    print(f"wrote plots in {out}")


if __name__ == "__main__":
    main()
