"""Code streams and PWL sources for the transistor benches.

CLK rises at (k + 1/2)*T and the code of period k is launched at k*T, on the falling edge,
so setup and hold at the latches are both T/2.
"""

import argparse
import json
from dataclasses import dataclass, field, asdict, replace
from pathlib import Path

import numpy as np

from nampulse.encoder import Burst, code_of

IDLE = (code_of(1), code_of(-1))
EDGE_TIME = 100e-12
RESET_PERIODS = 60
RESET_FROM_SUPPLY = 120
AFTER_RESET = (300, 400)
CUT_LEAD = 20e-9


@dataclass
class Stimulus:
    name: str
    period: float
    codes: list
    reset_periods: int
    window: tuple
    supply_ramp: float = 0.0
    supply_rise: float = 0.0
    supply_cut: float = 0.0
    reset_start: int = 0
    sequencer_release: float = 0.0
    notes: dict = field(default_factory=dict)

    def clock_edges(self):
        """Rising CLK edges, one per period and one after the last."""
        return (np.arange(len(self.codes) + 1) + 0.5) * self.period + self.supply_ramp

    def stop_time(self):
        return (len(self.codes) + 1) * self.period + self.supply_ramp

    def after_reset(self, window=AFTER_RESET):
        """Periods first..last counted from the one in which RST falls."""
        return self.reset_periods + window[0], self.reset_periods + window[1]

    def supply(self):
        """Supply breakpoints as (time, share of the rail).

        A power-up rises from 0 V at the start. A cut starts on the rail, falls and rises again in
        supply_rise, and stays at 0 V for supply_cut between. Either way the rail is back at
        supply_ramp, where CLK starts.
        """
        if not self.supply_cut:
            return [(0.0, 0), (self.supply_ramp, 1)]
        rise = self.supply_rise
        fall = self.supply_ramp - 2 * rise - self.supply_cut
        if fall <= 0:
            raise ValueError("the supply cut does not fit before the ramp")
        return [(0.0, 1), (fall, 1), (fall + rise, 0), (self.supply_ramp - rise, 0), (self.supply_ramp, 1)]

    def to_json(self):
        data = asdict(self)
        data["codes"] = [int(c) for c in self.codes]
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        data["window"] = tuple(data["window"])
        return cls(**data)


def idle(count, first=0):
    return [IDLE[(first + k) % 2] for k in range(count)]


def burst_stimulus(case, periods=700, window=(400, 700)):
    burst = Burst.load(case)
    codes = idle(RESET_PERIODS) + list(burst.codes()[:periods - RESET_PERIODS])
    return Stimulus("burst", 5e-9, codes, RESET_PERIODS, window, notes={"case": str(case)})


def slopes_stimulus(name="slopes", period=5e-9, settle=64):
    """Each code between its negations, every code in one round after the settle, so a slow drift
    of the trim spreads over all codes instead of bending the slope set."""
    codes = idle(settle)
    for code in range(8):
        codes += [code, 7 - code] * 2
    codes += idle(4)
    return Stimulus(name, period, codes, RESET_PERIODS, (settle, len(codes) - 4))


def edges_stimulus(settle=100, runs=20):
    plus, minus = code_of(7), code_of(-7)
    codes = idle(settle) + [minus] + [plus, plus, minus, minus] * runs + idle(4)
    return Stimulus("edges", 5e-9, codes, RESET_PERIODS, (settle + 1, len(codes) - 4))


def mean_stimulus(periods=400, window=(300, 400), seed=11, largest=5):
    """Random codes up to +-largest units, each followed by its negation.

    A +-7 pair alone spans the whole 0.55 to 1.25 V range, so the stream stops at +-5. The
    order of each pair is chosen to pull the running sum of first steps back to zero, which
    keeps the base of the pairs on VBIAS.
    """
    rng = np.random.default_rng(seed)
    codes = idle(RESET_PERIODS)
    allowed = [code_of(s) for s in range(-largest, largest + 1, 2)]
    drift = 0
    while len(codes) < periods:
        code = int(rng.choice(allowed))
        slope = 7 - 2 * code
        if (drift > 0 and slope > 0) or (drift < 0 and slope < 0):
            code, slope = 7 - code, -slope
        drift += slope
        codes += [code, 7 - code]
    return Stimulus("mean", 5e-9, codes[:periods], RESET_PERIODS, window, notes={"seed": seed})


def startup_stimulus(name="startup", ramp=10e-9, release_periods=0, stages=2, held_periods=128,
                     cut=0.0, settle=(350, 400)):
    """Idle codes and RST as the sequencer gives them after the supply settles.

    The sequencer's own reset is released a quarter period after falling edge release_periods.
    Its synchroniser passes the release on after stages more falling edges, and until then the
    sequencer holds code 3 and RST. Idle pairs start on the next edge, and RST falls on the
    last of held_periods edges. The record runs to the end of the settle window and of the
    window after RST.
    """
    period = 5e-9
    held = release_periods + stages + 1
    reset_periods = release_periods + stages + held_periods
    periods = max(settle[1], reset_periods + AFTER_RESET[1])
    codes = [IDLE[0]] * held + idle(periods - held, first=held)
    start = ramp + (CUT_LEAD + ramp + cut if cut else 0.0)
    release = start + (release_periods + 0.25) * period
    return Stimulus(name, period, codes, reset_periods, settle, supply_ramp=start, supply_rise=ramp,
                    supply_cut=cut, sequencer_release=release)


def reset_stimulus(name="startup_reset", ramp=100e-9, reset_periods=RESET_FROM_SUPPLY):
    """Idle pairs from the first clock edge and RST from a PWL source, released reset_periods
    after the supply settles."""
    periods = reset_periods + AFTER_RESET[1]
    window = (reset_periods + AFTER_RESET[0], periods)
    return Stimulus(name, 5e-9, idle(periods), reset_periods, window,
                    supply_ramp=ramp, supply_rise=ramp)


def recovery_stimulus(periods=400, rail_periods=20, rail_code=code_of(7)):
    """RST pulsed from the operating point that a static +7 code leaves with RST low.

    Seven units of surplus are more than the trim can take at any corner (it reaches about
    2 units, 3.9 at ff), so that point has VCTL on a rail at every corner.
    """
    codes = [rail_code] * rail_periods + idle(periods - rail_periods)
    return Stimulus("recovery", 5e-9, codes, rail_periods + RESET_PERIODS, (350, 400),
                    reset_start=rail_periods)


def pwl_lines(name, node, times, levels, edge=EDGE_TIME):
    """A PWL voltage source, in units of the deck's {vdd}, stepping to levels[i] at times[i]."""
    points = [(0.0, levels[0])]
    for time, level in zip(times[1:], levels[1:]):
        if level == points[-1][1]:
            continue
        points.append((time, points[-1][1]))
        points.append((time + edge, level))
    lines = [f"{name} {node} 0 PWL("]
    for time, level in points:
        value = "{vdd}" if level else "0"
        lines.append(f"+ {time * 1e9:.4f}n {value}")
    lines.append("+ )")
    return lines


def supply_lines(stimulus):
    """VDD and VTX sources that follow the stimulus' supply breakpoints."""
    lines = []
    for name, node, rail in (("vdd", "VDD", "{vdd}"), ("vtx", "VTX", "{vtx}")):
        points = " ".join(f"{time * 1e9:.4f}n {rail if level else 0}" for time, level in stimulus.supply())
        lines.append(f"{name} {node} 0 PWL({points})")
    return lines


def supply_reset(name, node, stimulus, release, edge=EDGE_TIME):
    """A reset that follows the supply until release, so that no input is driven above an
    unpowered VDD."""
    points = stimulus.supply() + [(release, 1), (release + edge, 0)]
    lines = [f"{name} {node} 0 PWL("]
    lines += [f"+ {time * 1e9:.4f}n {'{vdd}' if level else 0}" for time, level in points]
    return lines + ["+ )"]


def source_lines(stimulus):
    """CLK, CODE[2:0] and RST sources on nodes clk_drv, code0_drv .. code2_drv and rst_drv.

    Where the sequencer drives CODE and RST, CLK and the sequencer's own reset (reset_drv) alone.
    A stimulus that starts from the supply adds VDD and VTX.
    """
    period = stimulus.period
    count = len(stimulus.codes)
    codes = np.asarray(stimulus.codes)
    start = stimulus.supply_ramp
    clock_times = [0.0]
    clock_levels = [0]
    for k in range(count + 1):
        clock_times += [start + (k + 0.5) * period, start + (k + 1.0) * period]
        clock_levels += [1, 0]
    lines = [f"* {stimulus.name}: {count} periods of {period * 1e9:.4g} ns, "
             f"written by nampulse.stimulus, do not edit"]
    lines += pwl_lines("vclk", "clk_drv", clock_times, clock_levels)
    if start > 0:
        lines += supply_lines(stimulus)
    if stimulus.sequencer_release:
        return lines + supply_reset("vreset", "reset_drv", stimulus, stimulus.sequencer_release)
    for bit in range(3):
        first = 0 if start > 0 else (int(codes[0]) >> bit) & 1
        times = [0.0] + [start + k * period for k in range(count)]
        levels = [first] + [(int(c) >> bit) & 1 for c in codes]
        lines += pwl_lines(f"vcode{bit}", f"code{bit}_drv", times, levels)
    release = start + stimulus.reset_periods * period + 0.25 * period
    if start > 0:
        lines += supply_reset("vrst", "rst_drv", stimulus, release)
    elif stimulus.reset_start:
        lines += pwl_lines("vrst", "rst_drv", [0.0, stimulus.reset_start * period, release], [0, 1, 0])
    else:
        lines += pwl_lines("vrst", "rst_drv", [0.0, release], [1, 0])
    return lines


STIMULI = {
    "burst": lambda case: burst_stimulus(case),
    "slopes": lambda case: slopes_stimulus(),
    "slopes300": lambda case: slopes_stimulus("slopes300", 5e-9 * 2 / 3),
    "edges": lambda case: edges_stimulus(),
    "mean": lambda case: mean_stimulus(),
    "startup": lambda case: startup_stimulus(),
    "startup_pwl": lambda case: replace(startup_stimulus(), name="startup_pwl", sequencer_release=0.0),
    "startup_reset": lambda case: reset_stimulus(),
    "startup_cut": lambda case: startup_stimulus("startup_cut", cut=300e-9),
    "recovery": lambda case: recovery_stimulus(),
}


def write_all(folder, case):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in STIMULI.items():
        stimulus = make(case)
        (folder / f"{name}.sp").write_text("\n".join(source_lines(stimulus)) + "\n")
        (folder / f"{name}.json").write_text(stimulus.to_json() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/stimulus")
    parser.add_argument("--case", default="tests/cases/burst.toml")
    args = parser.parse_args(argv)
    write_all(args.out, args.case)


if __name__ == "__main__":
    main()
