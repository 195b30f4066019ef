"""PNG of the gate against the reconstruction, from a burst run."""

import argparse
import os
from pathlib import Path

import numpy as np

from nampulse.encoder import slope_of
from nampulse.measure import read_table, waveform_error, window_samples
from nampulse.stimulus import Stimulus


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder holding burst.txt")
    parser.add_argument("--stimulus", default="build/stimulus")
    parser.add_argument("--out", default="doc/burst_tt.png")
    parser.add_argument("--label", required=True, help="netlist kind and corner of the run, for the title")
    args = parser.parse_args(argv)

    os.environ.setdefault("MPLCONFIGDIR", "/tmp/nampulse-matplotlib")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    stimulus = Stimulus.from_json((Path(args.stimulus) / "burst.json").read_text())
    table = read_table(Path(args.run) / "burst.txt", ["time", "v(gate)"])
    time, gate = table["time"], table["v(gate)"]
    samples, codes, delay = window_samples(time, gate, stimulus)
    peak, unit = waveform_error(samples, codes)
    steps = np.concatenate(([0.0], np.cumsum(slope_of(codes))))
    design = np.column_stack([np.ones_like(steps), steps])
    offset = np.linalg.lstsq(design, samples, rcond=None)[0][0]
    reconstruction = offset + unit * steps

    first, last = stimulus.window
    instants = stimulus.clock_edges()[first:last + 1] + delay
    shown = (time >= instants[0]) & (time <= instants[-1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time[shown] * 1e6, gate[shown], lw=0.6, label="gate")
    top.plot(instants * 1e6, reconstruction, ".", ms=2.5, label="reconstruction")
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.set_title(f"Burst, {args.label}: peak error {peak * 1e3:.1f} mV, unit {unit * 1e3:.1f} mV")
    bottom.plot(instants * 1e6, (samples - reconstruction) * 1e3, lw=0.8)
    bottom.set_ylabel("error, mV")
    bottom.set_xlabel("time, us")
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
