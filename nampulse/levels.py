"""Transient +-7 slopes against the gate level, for the slope-level block bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from nampulse.encoder import code_of
from nampulse.measure import Refused, read_table, switching_latency
from nampulse.stimulus import RESET_PERIODS, Stimulus, idle, source_lines

LEVELS = (0.6, 0.9, 1.2)
HALF_WIDTH = 0.25e-9

# The gate bends up to 0.35 ns ahead of the next switching instant, so a crossing must lie that
# far plus the fit's half width before it, as far as after the last one.
SETTLED = 0.6e-9
BEFORE_NEXT = 0.6e-9


def levels_stimulus(settle=150, rounds=5):
    """Rounds of +-7 periods that cross 0.6, 0.9 and 1.2 V away from the switching instants.

    A round runs four patterns from 0.9 V: down and up by 7 units (the reversals of the edges
    bench), a swing from 0.75 to 1.1 V so that 0.9 V falls inside a period, and swings one unit
    below and one unit above the first, because at ss the 7-unit swing turns just short of
    0.6 and 1.2 V.
    """
    plus, minus = code_of(7), code_of(-7)
    codes = idle(settle)
    for _ in range(rounds):
        codes += [minus, plus, plus, minus]
        codes += [code_of(-3), plus, minus, code_of(3)]
        codes += [code_of(-1), minus, plus, code_of(1)]
        codes += [code_of(1), plus, minus, code_of(-1)]
    codes += idle(4)
    return Stimulus("levels", 5e-9, codes, RESET_PERIODS, (settle, len(codes) - 4))


def local_slopes(time, gate, edges, delay, codes, level):
    """dV/dt where the gate crosses level inside a +7 or a -7 period, by code."""
    found = {code_of(7): [], code_of(-7): []}
    for k, code in enumerate(codes):
        if code not in found:
            continue
        start, stop = edges[k] + delay, edges[k + 1] + delay
        inside = (time >= start) & (time <= stop)
        t, v = time[inside], gate[inside]
        if t.size < 5:
            raise Refused(f"period {k} holds too few points")
        if not min(v[0], v[-1]) < level < max(v[0], v[-1]):
            continue
        crossing = np.interp(level, v, t) if v[-1] > v[0] else np.interp(level, v[::-1], t[::-1])
        if crossing - start < SETTLED or stop - crossing < BEFORE_NEXT:
            continue
        near = (t >= crossing - HALF_WIDTH) & (t <= crossing + HALF_WIDTH)
        if near.sum() < 3:
            raise Refused(f"period {k} has too few points near {level} V")
        found[code].append(np.polyfit(t[near], v[near], 1)[0])
    return found


def level_slopes(time, gate, stimulus):
    """Mean +7 and -7 slopes at each level, in units of the mean slope at 0.9 V."""
    first, last = stimulus.window
    edges = stimulus.clock_edges()[first:last + 1]
    codes = np.asarray(stimulus.codes[first:last])
    delay = switching_latency(time, gate, edges)
    table = {}
    for level in LEVELS:
        found = local_slopes(time, gate, edges, delay, codes, level)
        for code, values in found.items():
            if not values:
                raise Refused(f"code {code} never crossed {level} V inside a period")
            table[code, level] = float(np.mean(values))
    plus, minus = code_of(7), code_of(-7)
    unit = (table[plus, 0.9] - table[minus, 0.9]) / 14
    if unit <= 0:
        raise Refused("the +7 slope at 0.9 V is not above the -7 slope")
    return {key: value / unit for key, value in table.items()}, unit, delay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--write", help="write the stimulus into this folder and stop")
    args = parser.parse_args(argv)
    stimulus = levels_stimulus()
    if args.write:
        folder = Path(args.write)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "levels.sp").write_text("\n".join(source_lines(stimulus)) + "\n")
        return 0
    if not args.folder:
        print("levels: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        table = read_table(Path(args.folder) / "levels.txt", ["time", "v(gate)"])
        slopes, unit, delay = level_slopes(table["time"], table["v(gate)"], stimulus)
    except (Refused, OSError, ValueError) as error:
        print(f"levels: no figure: {error}", file=sys.stderr)
        return 1
    print(f"latency_ns = {delay * 1e9:.6g}")
    print(f"unit_v_per_us = {unit * 1e-6:.6g}")
    spreads = []
    for sign, code in (("plus", code_of(7)), ("minus", code_of(-7))):
        values = [slopes[code, level] for level in LEVELS]
        for level, value in zip(LEVELS, values):
            print(f"{sign}_{int(round(level * 1000))}mv_unit = {value:.6g}")
        spreads.append(max(values) - min(values))
        print(f"{sign}_spread_unit = {spreads[-1]:.6g}")
    print(f"spread_unit = {max(spreads):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
