import numpy as np
import pytest

from nampulse import SLOPES
from nampulse import model
from nampulse.encoder import Burst
from nampulse.measure import Refused
from nampulse.stimulus import RESET_PERIODS, Stimulus, idle
from synthetic import gate_waveform

PERIOD = 5e-9
CASE = "tests/cases/burst.toml"


@pytest.mark.parametrize("seed", model.PAIR_SEEDS)
def test_pair_circuit_holds_every_pair_inside_the_bound(seed):
    codes = model.pair_circuit(seed)
    assert len(codes) == 65 and codes[0] == codes[-1] == 3
    assert len(set(zip(codes[:-1], codes[1:]))) == 64
    levels = np.cumsum([SLOPES[c] for c in codes])
    assert np.abs(levels).max() <= model.LEVEL_BOUND


def test_pairs_stimulus_starts_and_ends_its_window_on_the_bias():
    stimulus = model.pairs_stimulus()
    levels = np.concatenate(([0], np.cumsum([SLOPES[c] for c in stimulus.codes])))
    first, last = stimulus.window
    assert first == RESET_PERIODS + 4
    assert levels[first] == 0 and levels[last] == 0


def frequency_table(frequency, source, admittance):
    current = -admittance
    return {"frequency": frequency, f"real(i({source}))": current.real, f"imag(i({source}))": current.imag}


def block_tables(ota_conductance=20e-9, zero_resistance=95e3, zero_capacitance=7.7e-12, gate_capacitance=2.0e-12,
                 gate_conductance=0.5e-6, lowpass_conductance=3.0e-6, lowpass_tau=20e-9, hold_conductance=120e-6,
                 mirror_tau=35e-9):
    frequency = np.logspace(-1, 8, 91)
    s = 2j * np.pi * frequency
    sweep = np.linspace(0.0, 1.8, 73)
    trim = {"v-sweep": sweep, "i(vgate)": 40e-6 - np.clip(60e-6 * (sweep - 0.5), 0, 60e-6)}
    gate_sweep = np.linspace(0.6, 1.2, 49)
    ota = {"v-sweep": gate_sweep, "i(vctl_loop)": 2e-6 * (gate_sweep - 0.9)}
    output_sweep = np.linspace(0.75, 0.85, 11)
    output = {"v-sweep": output_sweep, "i(vctl_loop)": -ota_conductance * (output_sweep - 0.8)}
    gate_ac = frequency_table(frequency, "vgate", gate_conductance + s * gate_capacitance)
    filt = 1 / (1 + s * lowpass_tau)
    loop_admittance = lowpass_conductance * (1 - filt)
    loop_ac = frequency_table(frequency, "vgate_loop", loop_admittance)
    loop_ac["real(v(xloop.filt))"] = filt.real
    loop_ac["imag(v(xloop.filt))"] = filt.imag
    ota_current = 2e-6 * (1 + 1 / (1 + s * mirror_tau)) / 2 * filt
    loop_ac.update(frequency_table(frequency, "vctl_loop", -ota_current))
    vctl_ac = frequency_table(frequency, "vctl_loop",
                              ota_conductance + 1 / (zero_resistance + 1 / (s * zero_capacitance)))
    hold_ac = frequency_table(frequency, "vgate_loop", loop_admittance + hold_conductance)
    return trim, ota, output, gate_ac, loop_ac, vctl_ac, hold_ac


def test_loop_parameters_known_answers():
    p = model.loop_parameters(*block_tables(), vctl_reference=0.8)
    assert p["ota_conductance"] == pytest.approx(20e-9, rel=1e-6)
    assert p["zero_resistance"] == pytest.approx(95e3, rel=0.01)
    assert p["zero_capacitance"] == pytest.approx(7.7e-12, rel=0.01)
    assert p["gate_capacitance"] == pytest.approx(2.0e-12, rel=0.01)
    assert p["gate_conductance"] == pytest.approx(0.5e-6, rel=0.01)
    assert p["lowpass_conductance"] == pytest.approx(3.0e-6, rel=0.01)
    assert p["lowpass_tau"] == pytest.approx(20e-9, rel=0.01)
    assert p["mirror_tau"] == pytest.approx(35e-9, rel=0.02)
    assert p["hold_conductance"] == pytest.approx(120e-6, rel=0.01)
    # the trim sinks more as VCTL rises, and the table holds the current it sinks
    assert p["trim_table"][-1, 1] - p["trim_table"][0, 1] == pytest.approx(60e-6)


def test_loop_parameters_refuse_an_output_that_gains():
    tables = list(block_tables())
    tables[2] = {"v-sweep": tables[2]["v-sweep"], "i(vctl_loop)": 1e-8 * tables[2]["v-sweep"]}
    with pytest.raises(model.SimulationFailed):
        model.loop_parameters(*tables, vctl_reference=0.8)


def flat_parameters(vctl_reference=0.8):
    trim = np.array([[0.0, 0.0], [1.8, 1.8 * 60e-6]])
    return {"vctl_reference": vctl_reference, "vbias": 0.9, "trim_table": trim, "gate_conductance": 0.0,
            "lowpass_conductance": 0.0, "gate_capacitance": 2e-12,
            "capacitance_table": np.array([[0.4, 2e-12], [1.4, 2e-12]])}


def pair_waveform(codes, extra, vctl):
    time, gate = gate_waveform(codes, delay=0.6e-9, extra_steps=extra, points=100)
    return {"time": time, "v(gate)": gate, "v(xdut.vctl)": np.full_like(time, vctl), "v(xdut.xloop.filt)": gate}


def test_pair_steps_known_answer():
    stimulus = model.pairs_stimulus()
    codes = np.asarray(stimulus.codes)
    extra = np.zeros(codes.size)
    pair = (codes[:-1] == 3) & (codes[1:] == 7)
    extra[1:][pair] = 0.01
    table, delay = model.pair_steps(stimulus, pair_waveform(codes, extra, 0.8), flat_parameters())
    ideal = np.array([[0.05 * SLOPES[b] for b in range(8)] for a in range(8)])
    assert delay == pytest.approx(0.6e-9, abs=10e-12)
    assert table[3, 7] - ideal[3, 7] == pytest.approx(0.01, abs=2e-4)
    others = np.ones((8, 8), dtype=bool)
    others[3, 7] = False
    assert np.abs(table - ideal)[others].max() < 2e-4


def test_pair_steps_take_out_the_trim():
    # VCTL 50 mV above the reference sinks 3 uA more, 7.5 mV a period on 2 pF, which the table gives back
    stimulus = model.pairs_stimulus()
    codes = np.asarray(stimulus.codes)
    extra = np.full(codes.size, -7.5e-3)
    table, _ = model.pair_steps(stimulus, pair_waveform(codes, extra, 0.85), flat_parameters())
    ideal = np.array([[0.05 * SLOPES[b] for b in range(8)] for a in range(8)])
    assert np.abs(table - ideal).max() < 2e-4


def test_pair_steps_refuse_a_stream_without_every_pair():
    codes = idle(RESET_PERIODS + 4) + [0, 7] * 20 + idle(4)
    stimulus = Stimulus("pairs", PERIOD, codes, RESET_PERIODS, (RESET_PERIODS + 4, len(codes) - 4))
    with pytest.raises(model.SimulationFailed):
        model.pair_steps(stimulus, pair_waveform(np.asarray(codes), None, 0.8), flat_parameters())


def test_reset_parameters_known_answer():
    stimulus = model.pairs_stimulus()
    time = np.linspace(0, stimulus.stop_time(), 20001)
    release = (RESET_PERIODS + 0.25) * PERIOD
    vctl = np.where(time < release, 0.70, 0.703)
    waveform = {"time": time, "v(gate)": np.full_like(time, 0.897), "v(xdut.vctl)": vctl}
    found = model.reset_parameters(stimulus, waveform)
    assert found["hold_level"] == pytest.approx(0.897)
    assert found["vctl_reset"] == pytest.approx(0.70, abs=1e-6)
    assert found["release_step"] == pytest.approx(3e-3, abs=1e-6)


def test_agreement_known_answer_and_refusal():
    transistor = np.zeros(301)
    offset = np.full(301, 3e-3)
    offset[::2] = -3e-3
    assert model.agreement(transistor, offset) == pytest.approx(3e-3)
    with pytest.raises(Refused):
        model.agreement(transistor, offset[:-1])


def test_record_codes_run_the_record_twice_after_reset():
    burst = Burst.load(CASE)
    codes, resets, start = model.record_codes(burst, RESET_PERIODS + 4)
    record = list(burst.codes())
    assert codes[start:] == record and codes[start - len(record):start] == record
    assert sum(resets) == RESET_PERIODS and resets[RESET_PERIODS - 1] == 1 and resets[RESET_PERIODS] == 0


def test_nominal_model_holds_idle_and_slopes(tmp_path):
    codes = idle(RESET_PERIODS + 10) + [0, 0, 7, 7] + idle(6)
    resets = [1] * RESET_PERIODS + [0] * (len(codes) - RESET_PERIODS)
    gate, vctl = model.run_model(tmp_path, "nominal", codes, resets)
    assert gate.size == len(codes) + 1
    start = RESET_PERIODS + 10
    steps = np.diff(gate[start:start + 5])
    # two +7 and two -7 periods of 50 mV a unit, less the loop's small share
    assert steps[:2] == pytest.approx([0.35, 0.35], abs=0.01)
    assert steps[2:4] == pytest.approx([-0.35, -0.35], abs=0.01)
    # idle after reset returns the gate to its level after every pair, and its mean is the bias pin
    settled = gate[RESET_PERIODS:start + 1]
    assert np.abs(settled[2:] - settled[:-2]).max() < 1e-3
    assert settled[:-1].mean() == pytest.approx(0.9, abs=1e-3)


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    parameters = tmp_path / "bad.txt"
    parameters.write_text("step 3 9 0.05\n")
    with pytest.raises(model.SimulationFailed):
        model.run_model(tmp_path, "bad", idle(10), [0] * 10, parameters)
