"""Model bench: characterise pump_core and mean_loop at the run's corner, then run the transistor
burst and the real-number model on the same codes and compare them.

Run from the project root by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_VDD. Any simulation that fails or leaves no readable waveform ends the bench non-zero.
"""

import argparse
import functools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from nampulse import PERIOD, SLOPES
from nampulse.encoder import Burst, reconstruct
from nampulse.measure import Refused, read_table, window_samples
from nampulse.spectrum import floor_db
from nampulse.stimulus import RESET_PERIODS, Stimulus, burst_stimulus, idle, source_lines

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ("clock_buffer", "retime_latch", "switch_driver", "tx_stage")
MODEL_SOURCES = ("model/nampulse_model.sv", "model/model_bench.sv")
BAND_LAST_BIN = 512
CAPACITANCE_LEVELS = (0.45, 0.55, 0.65, 0.75, 0.85, 0.9, 0.95, 1.05, 1.15, 1.25, 1.35)
CAPACITANCE_FREQUENCY = 20e6
LEVEL_BOUND = 7
PAIR_SEEDS = (9, 12, 17)


class SimulationFailed(Exception):
    """A simulation stopped or wrote nothing that can be read."""


# characterising code stream

@functools.lru_cache(maxsize=None)
def pair_circuit(seed=PAIR_SEEDS[0], bound=LEVEL_BOUND, start=3, limit=200_000):
    """Codes that hold every ordered pair of codes once, with the running sum inside +-bound units.

    A depth-first search for an Euler circuit of the complete graph of the 8 codes (loops too),
    which prefers codes with many unused successors and breaks ties by a seeded draw.
    """
    rng = np.random.default_rng(seed)
    used = np.zeros((8, 8), dtype=bool)
    path = [start]

    def search(code, level, left, budget):
        if left == 0:
            return True
        if budget[0] == 0:
            raise RuntimeError("pair search ran out of steps")
        budget[0] -= 1
        options = [n for n in range(8) if not used[code, n] and abs(level + SLOPES[n]) <= bound]
        rank = {n: -(8 - used[n].sum() - (n == code)) + 2 * rng.random() for n in options}
        for n in sorted(options, key=rank.get):
            used[code, n] = True
            path.append(n)
            if search(n, level + SLOPES[n], left - 1, budget):
                return True
            path.pop()
            used[code, n] = False
        return False

    if not search(start, SLOPES[start], 64, [limit]):
        raise RuntimeError("no pair circuit within the bound")
    return tuple(path)


def pairs_stimulus(settle=RESET_PERIODS + 4, seeds=PAIR_SEEDS):
    """Several pair circuits in a row, each back on the bias through one code 4.

    One circuit meets each pair at one level and after one history, and a single reading of a
    pair differed by up to 0.35 unit from one circuit to the next at tt, so the steps are
    averaged over circuits of different seeds.
    """
    codes = idle(settle)
    for seed in seeds:
        codes += list(pair_circuit(seed)) + [4]
    window = (settle, len(codes))
    return Stimulus("pairs", PERIOD, codes + idle(4), RESET_PERIODS, window)


# ngspice

def copy_settings(folder):
    """Copy the run's ngspice settings into the folder where the bench's decks run.

    ngspice runs in the run folder, where it leaves its own files. A .spiceinit there would
    shadow the run's own settings (the kit's compatibility mode, numdgt and the project's
    sourcepath), so the run's file is copied in once, before any deck starts. Without it the nf
    devices were read wrongly and the time column lost digits.
    """
    settings = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    if not settings.is_file():
        raise SimulationFailed("no .spiceinit in SPICE_USERINIT_DIR, so the kit's ngspice settings are unknown")
    (folder / ".spiceinit").write_text(settings.read_text() + f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


def run_ngspice(folder, name, body, outputs):
    """Write a deck from the run's header, netlist and body, run it and return its log."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationFailed("SIGNOFF_HEADER or SIGNOFF_NETLIST is unset")
    if not (folder / ".spiceinit").is_file():
        raise SimulationFailed(f"no .spiceinit in {folder}")
    lines = [f"nampulse model bench: {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/circuits/{cell}.sp" for cell in SCHEMATICS]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + body + [".end", ""]))
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationFailed(f"ngspice {name} exited {result.returncode}")
    for word in ("Timestep too small", "singular matrix", "simulation(s) aborted", "Error:"):
        if word in text:
            raise SimulationFailed(f"ngspice {name}: {word}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationFailed(f"ngspice {name} wrote no {', '.join(missing)}")
    return text


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc"]


def transient(folder, stimulus, step, nodes):
    """Whole circuit on the stimulus; returns the waveform table."""
    sources = folder / f"{stimulus.name}_sources.sp"
    sources.write_text("\n".join(source_lines(stimulus)) + "\n")
    output = f"{stimulus.name}.txt"
    stop = stimulus.stop_time() + 5e-12
    body = [".include benches/fixture.sp", f".include {sources}", "vdd VDD 0 {vdd}", "vtx VTX 0 {vtx}",
            ".options klu"]
    body += control([f"save {' '.join(nodes)}", f"tran {step * 1e12:.0f}p {stop * 1e6:.4f}u 0 {step * 1e12:.0f}p",
                     f"wrdata {folder / output} {' '.join(nodes)}"])
    run_ngspice(folder, stimulus.name, body, [output])
    try:
        return read_table(folder / output, ["time"] + list(nodes))
    except Refused as error:
        raise SimulationFailed(str(error)) from None


# loop and trim, each block held by sources

def loop_blocks(folder, vdd, vctl_reference):
    """Trim and OTA tables, gate node admittance, low-pass, OTA output and zero at the corner."""
    ref = f"{vctl_reference:.6f}"
    files = ["trim.txt", "ota.txt", "output.txt", "gate_ac.txt", "loop_ac.txt", "vctl_ac.txt", "hold_ac.txt"]
    files += [f"capacitance_{k}.txt" for k in range(len(CAPACITANCE_LEVELS))]
    path = {name: folder / name for name in files}
    body = [".include benches/model_blocks.sp", "vdd VDD 0 {vdd}"]
    body += control([
        f"alter vctl_pump dc = {ref}",
        f"alter vctl_loop dc = {ref}",
        f"dc vctl_pump 0 {vdd:.4f} 0.025",
        f"wrdata {path['trim.txt']} i(vgate)",
        "dc vgate_loop 0.6 1.2 0.0125",
        f"wrdata {path['ota.txt']} i(vctl_loop)",
        f"dc vctl_loop {vctl_reference - 0.05:.6f} {vctl_reference + 0.05:.6f} 0.01",
        f"wrdata {path['output.txt']} i(vctl_loop)",
        "alter vgate ac = 1",
        "ac dec 10 1 100meg",
        f"wrdata {path['gate_ac.txt']} real(i(vgate)) imag(i(vgate))",
        "alter vgate ac = 0",
        "alter vgate_loop ac = 1",
        "ac dec 10 1 100meg",
        f"wrdata {path['loop_ac.txt']} real(i(vgate_loop)) imag(i(vgate_loop)) real(v(xloop.filt)) imag(v(xloop.filt))"
        " real(i(vctl_loop)) imag(i(vctl_loop))",
        "alter vgate_loop ac = 0",
        "alter vctl_loop ac = 1",
        "ac dec 10 0.1 100meg",
        f"wrdata {path['vctl_ac.txt']} real(i(vctl_loop)) imag(i(vctl_loop))",
        "alter vctl_loop ac = 0",
        "alter vgate_loop ac = 1",
        f"alter vrst dc = {vdd:.4f}",
        "ac dec 10 1 100meg",
        f"wrdata {path['hold_ac.txt']} real(i(vgate_loop)) imag(i(vgate_loop))",
        "alter vrst dc = 0",
        "alter vgate ac = 1",
    ] + [line for k, level in enumerate(CAPACITANCE_LEVELS) for line in (
        f"alter vgate dc = {level}",
        f"alter vgate_loop dc = {level}",
        f"ac lin 1 {CAPACITANCE_FREQUENCY:.0f} {CAPACITANCE_FREQUENCY:.0f}",
        f"wrdata {path[f'capacitance_{k}.txt']} imag(i(vgate)) imag(i(vgate_loop))")])
    run_ngspice(folder, "loop_blocks", body, files)
    try:
        trim = read_table(path["trim.txt"], ["v-sweep", "i(vgate)"])
        ota = read_table(path["ota.txt"], ["v-sweep", "i(vctl_loop)"])
        output = read_table(path["output.txt"], ["v-sweep", "i(vctl_loop)"])
        gate_ac = read_table(path["gate_ac.txt"], ["frequency", "real(i(vgate))", "imag(i(vgate))"])
        loop_ac = read_table(path["loop_ac.txt"], ["frequency", "real(i(vgate_loop))", "imag(i(vgate_loop))",
                                                   "real(v(xloop.filt))", "imag(v(xloop.filt))",
                                                   "real(i(vctl_loop))", "imag(i(vctl_loop))"])
        vctl_ac = read_table(path["vctl_ac.txt"], ["frequency", "real(i(vctl_loop))", "imag(i(vctl_loop))"])
        hold_ac = read_table(path["hold_ac.txt"], ["frequency", "real(i(vgate_loop))", "imag(i(vgate_loop))"])
        capacitance = []
        for k, level in enumerate(CAPACITANCE_LEVELS):
            both = read_table(path[f"capacitance_{k}.txt"], ["imag(i(vgate))", "imag(i(vgate_loop))"])
            current = both["imag(i(vgate))"][0] + both["imag(i(vgate_loop))"][0]
            capacitance.append((level, -current / (2 * np.pi * CAPACITANCE_FREQUENCY)))
    except Refused as error:
        raise SimulationFailed(str(error)) from None
    p = loop_parameters(trim, ota, output, gate_ac, loop_ac, vctl_ac, hold_ac, vctl_reference)
    p["capacitance_table"] = np.array(capacitance)
    if np.any(p["capacitance_table"][:, 1] <= 0):
        raise SimulationFailed("gate capacitance is not positive at every level")
    return p


def at_frequency(table, vector, frequency):
    """A complex AC vector, interpolated on a log frequency axis."""
    axis = np.log(table["frequency"])
    return (np.interp(np.log(frequency), axis, table[f"real({vector})"])
            + 1j * np.interp(np.log(frequency), axis, table[f"imag({vector})"]))


def admittance(table, source, frequency):
    """Admittance that a unit AC source sees, at one frequency; the source's current enters it."""
    return -at_frequency(table, f"i({source})", frequency)


def loop_parameters(trim, ota, output, gate_ac, loop_ac, vctl_ac, hold_ac, vctl_reference, vbias=0.9):
    """Model parameters from the block tables. Currents follow SPICE: i(v) flows into the source."""
    p = {"vctl_reference": vctl_reference, "vbias": vbias}

    # trim: the gate current falls as the trim sinks more
    p["trim_table"] = np.column_stack([trim["v-sweep"], -trim["i(vgate)"]])

    # OTA: current into VCTL against the gate's distance from the bias pin
    p["ota_table"] = np.column_stack([ota["v-sweep"] - vbias, ota["i(vctl_loop)"]])
    slope = np.polyfit(output["v-sweep"], output["i(vctl_loop)"], 1)[0]
    p["ota_conductance"] = -slope
    if p["ota_conductance"] <= 0:
        raise SimulationFailed("OTA output conductance is not positive")

    # gate node: capacitance at 20 MHz, conductance at 1 Hz; the low-pass resistors at 100 MHz
    high, low, top = 20e6, 1.0, 100e6
    gate = admittance(gate_ac, "vgate", high) + admittance(loop_ac, "vgate_loop", high)
    p["gate_capacitance"] = gate.imag / (2 * np.pi * high)
    p["gate_conductance"] = admittance(gate_ac, "vgate", low).real
    p["lowpass_conductance"] = admittance(loop_ac, "vgate_loop", top).real

    # reset hold: what RST adds at the loop's side of the gate, read below the hold pole
    hold = 1e6
    p["hold_conductance"] = (admittance(hold_ac, "vgate_loop", hold) - admittance(loop_ac, "vgate_loop", hold)).real

    # low-pass: one pole, read where it dominates
    near = 1e6
    p["lowpass_tau"] = (1 / at_frequency(loop_ac, "v(xloop.filt)", near)).imag / (2 * np.pi * near)

    # OTA: half its output comes straight from the pair and half through the mirror's pole, so
    # its transconductance over the low-pass output is (1 + 1 / (1 + s tau)) / 2 of its DC value
    def transconductance(frequency):
        return at_frequency(loop_ac, "i(vctl_loop)", frequency) / at_frequency(loop_ac, "v(xloop.filt)", frequency)

    mirror = 2.5e6
    share = transconductance(mirror) / transconductance(1e3)
    p["mirror_tau"] = (1 / (2 * share - 1)).imag / (2 * np.pi * mirror)

    # zero: output admittance less the OTA's own, as Rz in series with Cz
    mid = 100e3
    branch = 1 / (admittance(vctl_ac, "vctl_loop", mid) - p["ota_conductance"])
    p["zero_resistance"] = branch.real
    p["zero_capacitance"] = -1 / (2 * np.pi * mid * branch.imag)
    for name in ("gate_capacitance", "lowpass_conductance", "hold_conductance", "lowpass_tau", "mirror_tau",
                 "zero_resistance", "zero_capacitance"):
        if not np.isfinite(p[name]) or p[name] <= 0:
            raise SimulationFailed(f"{name} reads {p[name]:.3g}")
    return p


def table_at(table, x):
    return np.interp(x, table[:, 0], table[:, 1])


# slope currents and pair steps

PAIR_NODES = ("v(gate)", "v(xdut.vctl)", "v(xdut.xloop.filt)")


def pair_steps(stimulus, waveform, p, period=PERIOD):
    """Charge of each code after each code over the gate capacitance at vbias, in volts.

    The charge of a period is the step over the capacitance between its end levels. The trim
    current's change from vctl_reference and the leakage at GATE that the model adds back are
    taken out period by period, so the table holds the pump and its switching alone.
    """
    time, gate = waveform["time"], waveform["v(gate)"]
    samples, codes, delay = window_samples(time, gate, stimulus)
    first, last = stimulus.window
    starts = stimulus.clock_edges()[first:last] + delay
    grid = starts[:, None] + np.linspace(0, period, 51)[None, :]
    vctl = np.interp(grid, time, waveform["v(xdut.vctl)"])
    level = np.interp(grid, time, gate)
    filt = np.interp(grid, time, waveform["v(xdut.xloop.filt)"])
    trim = table_at(p["trim_table"], vctl) - table_at(p["trim_table"], p["vctl_reference"])
    leak = p["gate_conductance"] * (level - p["vbias"]) + p["lowpass_conductance"] * (level - filt)
    charge = np.diff(samples) * table_at(p["capacitance_table"], (samples[1:] + samples[:-1]) / 2)
    corrected = (charge + (trim + leak).mean(axis=1) * period) / p["gate_capacitance"]
    before = np.asarray(stimulus.codes[first - 1:last - 1])
    table = np.full((8, 8), np.nan)
    for a in range(8):
        for b in range(8):
            chosen = corrected[(before == a) & (codes == b)]
            if chosen.size:
                table[a, b] = chosen.mean()
    if np.isnan(table).any():
        raise SimulationFailed("a code pair never ran in the characterising stream")
    return table, delay


def reset_parameters(stimulus, waveform, settled=10, after=(1, 4)):
    """Gate and VCTL that the reset amplifier holds, and the VCTL step as RST falls.

    Means over the last periods of RST and over periods 1 to 3 after it, so the step holds the
    switches' charge on Cz before the OTA has moved VCTL by a tenth of a millivolt.
    """
    edges = stimulus.clock_edges()
    release = stimulus.reset_periods

    def mean(name, first, last):
        grid = np.linspace(edges[first], edges[last], 50 * (last - first) + 1)
        return float(np.interp(grid, waveform["time"], waveform[name]).mean())

    held = mean("v(xdut.vctl)", release - settled, release - 1)
    return {"hold_level": mean("v(gate)", release - settled, release - 1), "vctl_reset": held,
            "release_step": mean("v(xdut.vctl)", release + after[0], release + after[1]) - held}


# real-number model

def write_parameters(path, p, step, period=PERIOD, vdd=1.8):
    lines = [f"period {period:.6e}", f"vdd {vdd:.6f}"]
    for name in ("gate_capacitance", "vbias", "gate_conductance", "lowpass_conductance", "hold_conductance",
                 "hold_level", "vctl_reset", "release_step", "lowpass_tau", "mirror_tau", "ota_conductance",
                 "zero_resistance", "zero_capacitance", "vctl_reference"):
        lines.append(f"{name} {p[name]:.9e}")
    lines += [f"step {a} {b} {step[a, b]:.9e}" for a in range(8) for b in range(8)]
    lines += [f"trim {v:.6f} {i:.9e}" for v, i in p["trim_table"]]
    lines += [f"ota {v:.6f} {i:.9e}" for v, i in p["ota_table"]]
    lines += [f"capacitance {v:.6f} {c:.9e}" for v, c in p["capacitance_table"]]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, name, codes, resets, parameters=None):
    """Gate and VCTL at each sample instant, one more sample than codes."""
    folder = Path(folder)
    codes_file = folder / f"{name}_codes.txt"
    samples_file = folder / f"{name}_samples.txt"
    codes_file.write_text("".join(f"{int(c)} {int(r)}\n" for c, r in zip(codes, resets)))
    samples_file.unlink(missing_ok=True)
    binary = folder / "model.vvp"
    if not binary.is_file():
        compile_model(binary)
    arguments = ["vvp", "-n", str(binary), f"+codes={codes_file}", f"+samples={samples_file}"]
    if parameters:
        arguments.append(f"+nampulse_parameters={parameters}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0 or not samples_file.is_file():
        raise SimulationFailed(f"model {name}: {result.stdout[-300:]} {result.stderr[-300:]}")
    data = np.loadtxt(samples_file, ndmin=2)
    if data.shape != (len(codes) + 1, 2) or not np.all(np.isfinite(data)):
        raise SimulationFailed(f"model {name} wrote {data.shape[0]} samples for {len(codes)} codes")
    return data[:, 0], data[:, 1]


def compile_model(binary):
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "model_bench"] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationFailed(f"iverilog: {result.stderr.strip()}")


# figures

def agreement(transistor, model):
    if transistor.shape != model.shape:
        raise Refused("model and transistor samples differ in number")
    return float(np.sqrt(np.mean((model - transistor) ** 2)))


def resets_of(codes, reset_periods=RESET_PERIODS):
    return [1] * reset_periods + [0] * (len(codes) - reset_periods)


def record_codes(burst, settle):
    """Codes and resets of a spectrum run: RST, then the record twice, the second pass measured."""
    record = list(burst.codes())
    codes = idle(settle) + record + record
    return codes, resets_of(codes), len(codes) - len(record)


def small_signal_figures(p, step):
    """Parameters worth a line in the datasheet, in readable units."""
    ota = p["ota_table"]
    gm = np.interp(0.0, ota[:, 0], np.gradient(ota[:, 1], ota[:, 0]))
    offset = np.interp(0.0, ota[:, 1], ota[:, 0]) if np.all(np.diff(ota[:, 1]) > 0) else np.nan
    trim = p["trim_table"]
    gain = np.interp(p["vctl_reference"], trim[:, 0], np.gradient(trim[:, 1], trim[:, 0]))
    unit = (step[:, 0].mean() - step[:, 7].mean()) / 14
    crossover = gm * gain * p["zero_resistance"] / (2 * np.pi * p["gate_capacitance"])
    return [("unit_mv", unit * 1e3), ("gate_pf", p["gate_capacitance"] * 1e12),
            ("gm_us", gm * 1e6), ("ota_offset_mv", offset * 1e3),
            ("ota_output_mohm", 1e-6 / p["ota_conductance"]),
            ("lowpass_mhz", 1e-6 / (2 * np.pi * p["lowpass_tau"])),
            ("mirror_mhz", 1e-6 / (2 * np.pi * p["mirror_tau"])),
            ("hold_kohm", 1e-3 / p["hold_conductance"]),
            ("hold_offset_mv", (p["hold_level"] - p["vbias"]) * 1e3), ("release_step_mv", p["release_step"] * 1e3),
            ("zero_kohm", p["zero_resistance"] * 1e-3), ("zero_pf", p["zero_capacitance"] * 1e12),
            ("trim_gain_us", gain * 1e6), ("trim_span_ua", (trim[:, 1].max() - trim[:, 1].min()) * 1e6),
            ("model_crossover_mhz", crossover * 1e-6)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", default=str(ROOT / "tests/cases/burst.toml"))
    parser.add_argument("--burst-step", type=float, default=200e-12)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 2
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not np.isfinite(vdd):
            raise SimulationFailed("SIGNOFF_VDD is unset")

        copy_settings(folder)

        # The transistor burst needs nothing from the characterisation or the model's record, so it
        # runs beside them, each in its own single-threaded ngspice. The bench then takes as long as
        # the burst alone.
        stimulus = burst_stimulus(args.case)
        with ThreadPoolExecutor(max_workers=1) as pool:
            burst_run = pool.submit(transient, folder, stimulus, args.burst_step, ("v(gate)",))

            # characterise: the code pairs with the loop closed, then the blocks held by sources
            pairs = pairs_stimulus()
            waveform = transient(folder, pairs, 50e-12, PAIR_NODES)
            first, last = pairs.window
            edges = pairs.clock_edges()
            inside = (waveform["time"] >= edges[first]) & (waveform["time"] <= edges[last])
            reference = float(waveform["v(xdut.vctl)"][inside].mean())
            p = loop_blocks(folder, vdd, reference)
            p.update(reset_parameters(pairs, waveform))
            step, _ = pair_steps(pairs, waveform, p)
            parameters = folder / "model_parameters.txt"
            write_parameters(parameters, p, step, vdd=vdd)

            # the whole record on the model, and the ideal encoder's floor on the same record
            case = Burst.load(args.case)
            codes, resets, start = record_codes(case, RESET_PERIODS + 4)
            record_gate, _ = run_model(folder, "record", codes, resets, parameters)
            measured = record_gate[start:start + case.record]
            floor = floor_db(measured, case.bins, BAND_LAST_BIN)
            ideal = floor_db(reconstruct(codes[start:])[:case.record], case.bins, BAND_LAST_BIN)
            burst = burst_run.result()

        # the model on the burst's codes
        samples, _, _ = window_samples(burst["time"], burst["v(gate)"], stimulus)
        model_gate, _ = run_model(folder, "burst", stimulus.codes, resets_of(stimulus.codes, stimulus.reset_periods),
                                  parameters)
        first, last = stimulus.window
        rms = agreement(samples, model_gate[first:last + 1])
    except (SimulationFailed, Refused, RuntimeError, ValueError, OSError) as error:
        print(f"model: no figure: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "record_gate.txt", measured)
    figures = [("rms_error_mv", rms * 1e3), ("floor_db", floor), ("ideal_floor_db", ideal)]
    figures += small_signal_figures(p, step)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
