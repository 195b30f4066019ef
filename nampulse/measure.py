"""Figures from the waveforms that the benches write.

Every function raises Refused where its input is missing, garbled or out of range, and the
command line then prints no figure for that bench.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from nampulse import UNIT_STEP
from nampulse.encoder import slope_of
from nampulse.stimulus import AFTER_RESET, Stimulus

GATE_RANGE = (0.55, 1.25)
EARLY_WINDOW = (100, 400)
SAG_WINDOW = (100, 200)
FIRST_AFTER_RESET = (0, 100)
UNIT_TOLERANCE = 0.25
LATENCY_STEP = 5e-12
LOOP_BENCHES = ("loop", "reset_loop", "vswh_loop")
STARTUP_BENCHES = ("startup", "startup_reset", "startup_cut")


class Refused(Exception):
    """No figure can be given for this waveform."""


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise Refused(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise Refused(f"{path} holds no data")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise Refused(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise Refused(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path}: non-finite value")
    columns = {}
    for name in names:
        if name not in header:
            raise Refused(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def check_time(time):
    if time.size < 10 or np.any(np.diff(time) <= 0):
        raise Refused("time does not rise")


def switching_latency(time, gate, edges, step=LATENCY_STEP):
    """Delay from each clock edge to the kink in the gate waveform.

    Each candidate delay cuts the record into periods that start at edge + delay. A straight
    line is fitted to each period, and the delay with the least residual is taken. Delays are
    searched up to half a period, so the code must reach the switches before the next launch.
    """
    check_time(time)
    period = float(np.median(np.diff(edges)))
    points = 100
    offsets = np.linspace(0.0, period, points + 1)
    best = None
    for delay in np.arange(0.0, period / 2, step):
        starts = edges[:-1] + delay
        if starts[0] < time[0] or starts[-1] + period > time[-1]:
            raise Refused("record does not cover the clock edges")
        grid = starts[:, None] + offsets[None, :]
        values = np.interp(grid, time, gate)
        centred = offsets - offsets.mean()
        slope = (values @ centred) / (centred @ centred)
        fitted = values.mean(axis=1)[:, None] + slope[:, None] * centred[None, :]
        residual = float(((values - fitted) ** 2).sum())
        if best is None or residual < best[0]:
            best = (residual, delay)
    return best[1]


def sample_gate(time, gate, edges, delay):
    return np.interp(edges + delay, time, gate)


def check_unit(unit, nominal=UNIT_STEP):
    if not abs(unit / nominal - 1) <= UNIT_TOLERANCE:
        raise Refused(f"unit step {unit * 1e3:.2f} mV lies outside {nominal * 1e3:.0f} mV "
                      f"+-{UNIT_TOLERANCE:.0%}")


def window_samples(time, gate, stimulus):
    """Gate at the switching instants of periods first..last, and the codes between them."""
    first, last = stimulus.window
    edges = stimulus.clock_edges()
    if not 0 <= first < last <= len(stimulus.codes):
        raise Refused("window outside the code stream")
    delay = switching_latency(time, gate, edges[first:last + 1])
    samples = sample_gate(time, gate, edges[first:last + 1], delay)
    return samples, np.asarray(stimulus.codes[first:last]), delay


def waveform_error(samples, codes, nominal=UNIT_STEP):
    """Peak gate error against the reconstruction scaled by the fitted unit step."""
    if samples.size != codes.size + 1:
        raise Refused("one more sample than codes is needed")
    steps = np.concatenate(([0.0], np.cumsum(slope_of(codes))))
    design = np.column_stack([np.ones_like(steps), steps])
    (offset, unit), *_ = np.linalg.lstsq(design, samples, rcond=None)
    check_unit(unit, nominal)
    error = samples - (offset + unit * steps)
    return float(np.abs(error).max()), float(unit)


def code_steps(samples, codes):
    """Mean step in volts of each code, taken only where the period before held its negation."""
    steps = np.diff(samples)
    if steps.size != codes.size:
        raise Refused("one more sample than codes is needed")
    after_negation = np.concatenate(([False], codes[1:] == 7 - codes[:-1]))
    means = {}
    for code in range(8):
        chosen = steps[(codes == code) & after_negation]
        if chosen.size == 0:
            raise Refused(f"code {code} never ran")
        means[code] = float(chosen.mean())
    return means


def slope_errors(means, nominal=UNIT_STEP):
    """Each code's step against the line through codes 0 (+7) and 7 (-7), in units."""
    unit = (means[0] - means[7]) / 14
    offset = (means[0] + means[7]) / 2
    check_unit(unit, nominal)
    return {code: (means[code] - offset) / unit - slope_of([code])[0] for code in range(8)}, unit


def reversal_errors(samples, codes, nominal=UNIT_STEP):
    """First step after each +7/-7 reversal against the held step of that code, in units."""
    steps = np.diff(samples)
    plus, minus = 0, 7
    held = {c: [] for c in (plus, minus)}
    first = {c: [] for c in (plus, minus)}
    for k in range(1, codes.size):
        code, before = codes[k], codes[k - 1]
        if code not in held:
            continue
        if before == code:
            held[code].append(steps[k])
        elif before == 7 - code:
            first[code].append(steps[k])
    if not all(held.values()) or not all(first.values()):
        raise Refused("no reversal or no held step of both signs")
    held_mean = {c: float(np.mean(v)) for c, v in held.items()}
    unit = (held_mean[plus] - held_mean[minus]) / 14
    check_unit(unit, nominal)
    return {"minus_after_plus": (float(np.mean(first[minus])) - held_mean[minus]) / unit,
            "plus_after_minus": (float(np.mean(first[plus])) - held_mean[plus]) / unit}, unit


def mean_offset(time, gate, bias, start, stop, gate_range=GATE_RANGE):
    """Time-averaged gate against the bias pin over start..stop, in volts."""
    check_time(time)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise Refused("window outside the record")
    inside = (time >= start) & (time <= stop)
    low, high = gate[inside].min(), gate[inside].max()
    if low < gate_range[0] or high > gate_range[1]:
        raise Refused(f"gate reached {low:.3f} to {high:.3f} V, outside its range")
    grid = np.linspace(start, stop, 20001)
    return float(np.interp(grid, time, gate).mean() - np.interp(grid, time, bias).mean())


def average_power(time, current, voltage, start, stop):
    """Mean power drawn from a supply whose source current is current (SPICE sign)."""
    check_time(time)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise Refused("window outside the record")
    grid = np.linspace(start, stop, 20001)
    return float(-(np.interp(grid, time, current) * np.interp(grid, time, voltage)).mean())


def loop_margin(frequency, loop, polarity_tolerance=30.0):
    """Phase margin in degrees and crossover in Hz of the loop gain T = -returned/injected.

    Every integrator in the loop has a finite DC gain, so a negative loop reads T real and
    positive (0 degrees) at the bottom of the sweep. A loop that reads anything else there is
    not negative, and gives no figure.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise Refused("frequency does not rise")
    if not np.all(np.isfinite(loop)):
        raise Refused("loop gain holds a non-finite value")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > polarity_tolerance:
        raise Refused(f"loop gain reads {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, so the loop is not negative")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise Refused("loop gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise Refused("no crossover in the sweep")
    k = below[0]
    log_f = np.interp(0.0, [np.log(magnitude[k]), np.log(magnitude[k - 1])],
                      [np.log(frequency[k]), np.log(frequency[k - 1])])
    crossover = float(np.exp(log_f))
    phase_at = float(np.interp(log_f, np.log(frequency), phase))
    return phase_at + 180.0, crossover


def run_bench(name, folder, stimulus_folder):
    """Figures of one bench run, as (name, value) pairs."""
    folder = Path(folder)
    if name in LOOP_BENCHES:
        if name == "loop":
            gate = read_table(folder / "gate.txt", ["frequency", "gate_mohm"])["gate_mohm"]
            if gate.min() < 1.0:
                raise Refused(f"gate output resistance {gate.min():.2f} Mohm, under 1 Mohm")

        # the regulator's loop with the drivers idle and loaded, and the worse of the two
        cases = [name, f"{name}_loaded"] if name == "vswh_loop" else [name]
        margins = []
        for case in cases:
            table = read_table(folder / f"{case}.txt", ["frequency", "loop_re", "loop_im"])
            margins.append(loop_margin(table["frequency"], table["loop_re"] + 1j * table["loop_im"]))
        margin, crossover = min(margins)
        return [("phase_margin_deg", margin), ("crossover_mhz", crossover / 1e6)]
    stimulus = Stimulus.from_json((Path(stimulus_folder) / f"{name}.json").read_text())
    columns = ["time", "v(gate)", "v(vbias)", "i(vdd)", "i(vtx)", "v(vdd)", "v(vtx)"]
    table = read_table(folder / f"{name}.txt", columns + (["v(xdut.vswh)"] if name == "burst" else []))
    time, gate = table["time"], table["v(gate)"]
    edges = stimulus.clock_edges()
    first, last = stimulus.window
    figures = []
    if name in ("burst", "slopes", "slopes300", "edges"):
        samples, codes, delay = window_samples(time, gate, stimulus)
        figures.append(("latency_ns", delay * 1e9))
        nominal = UNIT_STEP * stimulus.period / 5e-9
        if name == "burst":
            peak, unit = waveform_error(samples, codes, nominal)
            start, stop = edges[first] + delay, edges[last] + delay
            figures += [("unit_mv", unit * 1e3), ("wave_error_mv", peak * 1e3),
                        ("pump_mw", 1e3 * average_power(time, table["i(vdd)"], table["v(vdd)"], start, stop)),
                        ("tx_mw", 1e3 * average_power(time, table["i(vtx)"], table["v(vtx)"], start, stop))]

            # the first periods after RST, where a burst that follows idle shows its sag
            early, late = EARLY_WINDOW
            if not stimulus.reset_periods < early < late <= first:
                raise Refused("early window does not lie between RST and the measured window")
            early_samples = sample_gate(time, gate, edges[early:late + 1], delay)
            early_peak, early_unit = waveform_error(early_samples, np.asarray(stimulus.codes[early:late]), nominal)
            sag_start, sag_stop = (edges[k] + delay for k in SAG_WINDOW)
            figures += [("early_unit_mv", early_unit * 1e3), ("early_error_mv", early_peak * 1e3),
                        ("sag_mv", 1e3 * mean_offset(time, gate, table["v(vbias)"], sag_start, sag_stop))]

            # switch-high supply over the measured periods
            supply = table["v(xdut.vswh)"]
            inside = (time >= start) & (time <= stop)
            figures += [("vswh_v", float(supply[inside].mean())),
                        ("vswh_ripple_mv", 1e3 * float(np.ptp(supply[inside])))]
        elif name == "edges":
            errors, unit = reversal_errors(samples, codes, nominal)
            figures.append(("unit_mv", unit * 1e3))
            figures += [("reversal_error_unit", value) for value in errors.values()]
        else:
            errors, unit = slope_errors(code_steps(samples, codes), nominal)
            figures.append(("unit_mv", unit * 1e3))
            figures += [("slope_error_unit", errors[code]) for code in range(8)]
    elif name in ("mean", "recovery") + STARTUP_BENCHES:
        offset = mean_offset(time, gate, table["v(vbias)"], edges[first], edges[last])
        figures.append(("offset_mv", offset * 1e3))
        if name in STARTUP_BENCHES:
            # the first periods after RST, and the window that the rows hold
            for figure, window in (("first_offset_mv", FIRST_AFTER_RESET), ("reset_offset_mv", AFTER_RESET)):
                start, stop = stimulus.after_reset(window)
                if stop > len(stimulus.codes):
                    raise Refused("the window after RST runs past the code stream")
                offset = mean_offset(time, gate, table["v(vbias)"], edges[start], edges[stop])
                figures.append((figure, offset * 1e3))
    else:
        raise Refused(f"no bench called {name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stimulus", default=str(Path(os.environ.get("ROOT", ".")) / "build/stimulus"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("measure: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    try:
        figures = run_bench(args.bench, args.folder, args.stimulus)
    except (Refused, OSError, ValueError, KeyError) as error:
        print(f"measure: {args.bench}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
