import numpy as np
import pytest

from nampulse import measure
from nampulse.encoder import slope_of
from nampulse.measure import Refused
from nampulse.stimulus import Stimulus, idle
from synthetic import gate_waveform, write_table

PERIOD = 5e-9


def edges_of(codes):
    return (np.arange(len(codes) + 1) + 0.5) * PERIOD


def random_pairs(count, seed=4):
    rng = np.random.default_rng(seed)
    codes = []
    while len(codes) < count:
        code = int(rng.integers(0, 8))
        codes += [code, 7 - code]
    return np.array(codes[:count])


@pytest.mark.parametrize("delay", [0.3e-9, 0.85e-9, 1.6e-9])
def test_latency_found_from_the_gate(delay):
    codes = random_pairs(60)
    time, gate = gate_waveform(codes, delay=delay)
    found = measure.switching_latency(time, gate, edges_of(codes)[:-1])
    assert found == pytest.approx(delay, abs=10e-12)


def test_waveform_error_known_answer_and_delay():
    codes = random_pairs(80)
    bump = np.zeros(codes.size)
    bump[30] = 0.012
    bump[31] = -0.012
    time, gate = gate_waveform(codes, delay=0.85e-9, extra_steps=bump)
    edges = edges_of(codes)
    delay = measure.switching_latency(time, gate, edges)
    samples = measure.sample_gate(time, gate, edges, delay)
    peak, unit = measure.waveform_error(samples, codes)
    assert unit == pytest.approx(0.05, rel=0.02)
    assert peak == pytest.approx(0.012, abs=1.5e-3)


def test_sampling_at_the_clock_edge_would_be_wrong():
    codes = random_pairs(80)
    time, gate = gate_waveform(codes, delay=0.85e-9)
    edges = edges_of(codes)
    samples = measure.sample_gate(time, gate, edges, 0.0)
    peak, _ = measure.waveform_error(samples, codes)
    assert peak > 0.05


@pytest.mark.parametrize("unit", [0.0, 0.025, 0.1])
def test_flat_half_and_double_gain_gates_give_no_figure(unit):
    codes = random_pairs(60)
    time, gate = gate_waveform(codes, unit=unit)
    edges = edges_of(codes)
    samples = measure.sample_gate(time, gate, edges, 0.6e-9)
    with pytest.raises(Refused):
        measure.waveform_error(samples, codes)


def slope_codes(rounds=4):
    codes = []
    for _ in range(rounds):
        for code in range(8):
            codes += [code, 7 - code] * 2
    return np.array(codes)


def test_slope_errors_known_answer_with_sign():
    codes = slope_codes()
    extra = np.where(codes == 3, 0.1 * 0.05, 0.0) + np.where(codes == 5, -0.05 * 0.05, 0.0)
    time, gate = gate_waveform(codes, extra_steps=extra)
    edges = edges_of(codes)
    samples = measure.sample_gate(time, gate, edges, 0.6e-9)
    errors, unit = measure.slope_errors(measure.code_steps(samples, codes))
    assert unit == pytest.approx(0.05)
    assert errors[3] == pytest.approx(0.1, abs=1e-6)
    assert errors[5] == pytest.approx(-0.05, abs=1e-6)
    assert errors[0] == pytest.approx(0.0) and errors[7] == pytest.approx(0.0)
    assert abs(errors[1]) < 1e-6


def test_steps_after_other_codes_are_left_out():
    codes = slope_codes()
    extra = np.zeros(codes.size)
    for k in range(1, codes.size):
        if codes[k] != 7 - codes[k - 1]:
            extra[k] = 0.02
    time, gate = gate_waveform(codes, extra_steps=extra)
    samples = measure.sample_gate(time, gate, edges_of(codes), 0.6e-9)
    errors, _ = measure.slope_errors(measure.code_steps(samples, codes))
    assert max(abs(e) for e in errors.values()) < 1e-6


def test_endpoint_fit_removes_gain_and_offset():
    codes = slope_codes()
    extra = np.full(codes.size, 0.002)
    time, gate = gate_waveform(codes, unit=0.055, extra_steps=extra)
    samples = measure.sample_gate(time, gate, edges_of(codes), 0.6e-9)
    errors, unit = measure.slope_errors(measure.code_steps(samples, codes))
    assert unit == pytest.approx(0.055)
    assert max(abs(e) for e in errors.values()) < 1e-6


def test_missing_code_and_half_gain_fail():
    codes = np.array([c for c in slope_codes() if c not in (3, 4)])
    time, gate = gate_waveform(codes)
    samples = measure.sample_gate(time, gate, edges_of(codes), 0.6e-9)
    with pytest.raises(Refused):
        measure.code_steps(samples, codes)
    full = slope_codes()
    time, gate = gate_waveform(full, unit=0.025)
    samples = measure.sample_gate(time, gate, edges_of(full), 0.6e-9)
    with pytest.raises(Refused):
        measure.slope_errors(measure.code_steps(samples, full))


@pytest.mark.parametrize("first,second", [(0.2, -0.1), (-0.1, 0.2)])
def test_reversal_errors_in_both_orders(first, second):
    codes = np.array([7] + [0, 0, 7, 7] * 6)
    extra = np.zeros(codes.size)
    for k in range(1, codes.size):
        if codes[k] == 7 and codes[k - 1] == 0:
            extra[k] = first * 0.05
        if codes[k] == 0 and codes[k - 1] == 7:
            extra[k] = second * 0.05
    time, gate = gate_waveform(codes, start=1.25, extra_steps=extra)
    samples = measure.sample_gate(time, gate, edges_of(codes), 0.6e-9)
    errors, unit = measure.reversal_errors(samples, codes)
    assert unit == pytest.approx(0.05)
    assert errors["minus_after_plus"] == pytest.approx(first, abs=1e-6)
    assert errors["plus_after_minus"] == pytest.approx(second, abs=1e-6)


def test_reversal_needs_both_signs():
    codes = np.array([0, 0, 0, 3, 4])
    time, gate = gate_waveform(codes)
    samples = measure.sample_gate(time, gate, edges_of(codes), 0.6e-9)
    with pytest.raises(Refused):
        measure.reversal_errors(samples, codes)


def test_mean_offset_known_answer_and_range():
    time = np.linspace(0, 1e-6, 5001)
    gate = 0.912 + 0.05 * np.sin(2 * np.pi * 10e6 * time)
    bias = np.full_like(time, 0.9)
    assert measure.mean_offset(time, gate, bias, 0, 1e-6) == pytest.approx(0.012, abs=1e-5)
    assert measure.mean_offset(time, 1.8 - gate, bias, 0, 1e-6) == pytest.approx(-0.012, abs=1e-5)
    with pytest.raises(Refused):
        measure.mean_offset(time, gate + 0.4, bias, 0, 1e-6)
    with pytest.raises(Refused):
        measure.mean_offset(time, gate, bias, 0, 2e-6)


def analytic_loop(frequency, sign=1.0):
    """T(s) of the mean loop, with the OTA and gate output resistances that bound its DC gain."""
    s = 2j * np.pi * frequency
    gm, gt, rz, cz, cg, wp = 3.16e-6, 50e-6, 79.6e3, 10e-12, 2e-12, 2 * np.pi * 6e6
    r_ota, r_gate = 1e9, 10e6
    return sign * gm * gt * r_ota * r_gate * (1 + s * rz * cz) / (
        (1 + s * r_ota * cz) * (1 + s * r_gate * cg) * (1 + s / wp))


def test_loop_margin_matches_the_analytic_loop():
    frequency = np.logspace(-1, 8, 181)
    margin, crossover = measure.loop_margin(frequency, analytic_loop(frequency))
    expected = 180 + np.degrees(np.angle(analytic_loop(np.array([crossover]))[0]))
    assert abs(analytic_loop(np.array([crossover]))[0]) == pytest.approx(1.0, rel=0.02)
    assert crossover == pytest.approx(1.04e6, rel=0.05)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 60 < margin < 80


def test_inverted_loop_gives_no_margin():
    frequency = np.logspace(-1, 8, 181)
    with pytest.raises(Refused):
        measure.loop_margin(frequency, analytic_loop(frequency, sign=-1.0))


def test_loop_without_crossover_or_gain_gives_no_margin():
    frequency = np.logspace(-1, 8, 181)
    with pytest.raises(Refused):
        measure.loop_margin(frequency, 1e6 * analytic_loop(frequency) / analytic_loop(frequency))
    with pytest.raises(Refused):
        measure.loop_margin(frequency, 1e-9 * analytic_loop(frequency))


def test_average_power_sign_and_value():
    time = np.linspace(0, 1e-6, 101)
    assert measure.average_power(time, np.full(101, -1e-3), np.full(101, 1.8), 0, 1e-6) == pytest.approx(1.8e-3)


def test_read_table_fails_on_missing_and_garbled(tmp_path):
    with pytest.raises(Refused):
        measure.read_table(tmp_path / "none.txt", ["time"])
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(gate)\n0 1\n1e-9 oops\n2e-9 1\n")
    with pytest.raises(Refused):
        measure.read_table(bad, ["time", "v(gate)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(gate)\n0 1\n1e-9\n2e-9 1\n")
    with pytest.raises(Refused):
        measure.read_table(short, ["time", "v(gate)"])
    good = tmp_path / "good.txt"
    good.write_text("time v(gate)\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(Refused):
        measure.read_table(good, ["time", "i(vdd)"])


def bench_folder(tmp_path, name, codes, window, **wave):
    stimulus = Stimulus(name, PERIOD, [int(c) for c in codes], 20, window)
    (tmp_path / f"{name}.json").write_text(stimulus.to_json())
    time, gate = gate_waveform(codes, **wave)
    ones = np.ones_like(time)
    write_table(tmp_path / f"{name}.txt", {"time": time, "v(gate)": gate, "v(vbias)": 0.9 * ones,
                                            "i(vdd)": -5e-4 * ones, "i(vtx)": -1e-3 * ones,
                                            "v(vdd)": 1.8 * ones, "v(vtx)": 5.0 * ones,
                                            "v(xdut.vswh)": 1.2 + 0.01 * np.sin(2e8 * np.pi * time)})
    return tmp_path


def test_command_line_prints_figures(tmp_path, capsys):
    codes = np.array(idle(20) + [2 + c % 4 for c in random_pairs(680)])
    bump = np.zeros(codes.size)
    bump[250], bump[251] = 0.015, -0.015
    sag = np.zeros(codes.size)
    sag[90], sag[210] = -0.03, 0.03
    folder = bench_folder(tmp_path, "burst", codes, (400, 700), delay=0.7e-9, extra_steps=bump + sag)
    assert measure.main(["burst", "--folder", str(folder), "--stimulus", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wave_error_mv"]) < 0.5
    assert float(printed["early_error_mv"]) == pytest.approx(15 + 30 * 90 / 300, abs=2.5)
    levels = np.concatenate(([0.0], np.cumsum(0.05 * slope_of(codes) + bump + sag)))
    expected_sag = np.mean((levels[100:200] + levels[101:201]) / 2)
    assert expected_sag < -0.025
    assert float(printed["sag_mv"]) == pytest.approx(1e3 * expected_sag, abs=0.2)
    assert float(printed["vswh_v"]) == pytest.approx(1.2, abs=1e-3)
    assert float(printed["vswh_ripple_mv"]) == pytest.approx(20, abs=0.5)
    assert float(printed["unit_mv"]) == pytest.approx(50, rel=1e-3)
    assert float(printed["pump_mw"]) == pytest.approx(0.9, rel=1e-3)
    assert float(printed["tx_mw"]) == pytest.approx(5.0, rel=1e-3)
    assert float(printed["latency_ns"]) == pytest.approx(0.7, abs=0.01)


def test_burst_without_room_for_the_early_window_gives_no_figure(tmp_path):
    codes = np.array(idle(20) + list(random_pairs(80)))
    folder = bench_folder(tmp_path, "burst", codes, (20, 100))
    assert measure.main(["burst", "--folder", str(folder), "--stimulus", str(folder)]) == 1


def test_command_line_fails_without_data(tmp_path, capsys):
    codes = np.array(idle(40))
    folder = bench_folder(tmp_path, "mean", codes, (20, 40))
    (folder / "mean.txt").write_text("time v(gate)\n")
    assert measure.main(["mean", "--folder", str(folder), "--stimulus", str(folder)]) == 1
    assert capsys.readouterr().out == ""
    assert measure.main(["nonsense", "--folder", str(folder), "--stimulus", str(folder)]) == 1


def startup_folder(tmp_path, name, codes, reset_periods, extra_steps):
    stimulus = Stimulus(name, PERIOD, [int(c) for c in codes], reset_periods, (150, 200), supply_ramp=10e-9)
    (tmp_path / f"{name}.json").write_text(stimulus.to_json())
    time, gate = gate_waveform(codes, extra_steps=extra_steps, ramp=10e-9)
    ones = np.ones_like(time)
    write_table(tmp_path / f"{name}.txt", {"time": time, "v(gate)": gate, "v(vbias)": 0.9 * ones,
                                            "i(vdd)": -5e-4 * ones, "i(vtx)": -1e-3 * ones,
                                            "v(vdd)": 1.8 * ones, "v(vtx)": 5.0 * ones})
    return time, gate, stimulus


@pytest.mark.parametrize("name", ["startup", "startup_reset", "startup_cut"])
def test_startup_offsets_after_the_settle_and_after_rst(tmp_path, capsys, name):
    codes = np.array(idle(520))
    extra = np.zeros(codes.size)
    extra[260], extra[479] = -0.04, 0.04
    time, gate, stimulus = startup_folder(tmp_path, name, codes, 100, extra)
    assert measure.main([name, "--folder", str(tmp_path), "--stimulus", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    edges = stimulus.clock_edges()

    def expected(first, last):
        grid = np.linspace(edges[first], edges[last], 20001)
        return 1e3 * (np.interp(grid, time, gate).mean() - 0.9)

    assert float(printed["offset_mv"]) == pytest.approx(expected(150, 200), abs=0.05)
    assert float(printed["reset_offset_mv"]) == pytest.approx(expected(400, 500), abs=0.05)
    assert float(printed["first_offset_mv"]) == pytest.approx(expected(100, 200), abs=0.05)
    assert float(printed["reset_offset_mv"]) - float(printed["offset_mv"]) == pytest.approx(-40 * 79 / 100, abs=1.0)


def test_startup_too_short_for_the_window_after_rst_gives_no_figure(tmp_path, capsys):
    codes = np.array(idle(450))
    startup_folder(tmp_path, "startup", codes, 100, np.zeros(codes.size))
    assert measure.main(["startup", "--folder", str(tmp_path), "--stimulus", str(tmp_path)]) == 1
    assert "reset_offset_mv" not in capsys.readouterr().out


def loop_folder(tmp_path, gate_mohm, sign=1.0):
    frequency = np.logspace(-1, 8, 181)
    loop = analytic_loop(frequency, sign)
    write_table(tmp_path / "loop.txt", {"frequency": frequency, "loop_re": loop.real, "loop_im": loop.imag})
    write_table(tmp_path / "gate.txt", {"frequency": np.array([1e4, 1e4]), "gate_mohm": np.array([gate_mohm] * 2)})
    return tmp_path


def test_loop_bench_figures_and_refusals(tmp_path, capsys):
    folder = loop_folder(tmp_path, 5.0)
    assert measure.main(["loop", "--folder", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["crossover_mhz"]) == pytest.approx(1.04, rel=0.05)
    assert measure.main(["loop", "--folder", str(loop_folder(tmp_path, 0.07))]) == 1
    assert measure.main(["loop", "--folder", str(loop_folder(tmp_path, 5.0, sign=-1.0))]) == 1


def two_pole_loop(frequency, gain=63.0, first=80e3, second=10e6):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(gain=63.0, first=80e3, second=10e6):
    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return margin, crossover


def reset_loop_folder(tmp_path, sign=1.0):
    frequency = np.logspace(-1, 9, 201)
    loop = sign * two_pole_loop(frequency)
    write_table(tmp_path / "reset_loop.txt", {"frequency": frequency, "loop_re": loop.real, "loop_im": loop.imag})
    return tmp_path


def test_reset_loop_bench_known_margin(tmp_path, capsys):
    margin, crossover = two_pole_answer()
    assert measure.main(["reset_loop", "--folder", str(reset_loop_folder(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, abs=0.5)
    assert float(printed["crossover_mhz"]) == pytest.approx(crossover / 1e6, rel=0.01)
    assert 60 < margin < 70


def test_inverted_reset_loop_gives_no_figure(tmp_path, capsys):
    assert measure.main(["reset_loop", "--folder", str(reset_loop_folder(tmp_path, sign=-1.0))]) == 1
    assert capsys.readouterr().out == ""


def test_reset_loop_fails_without_data(tmp_path, capsys):
    assert measure.main(["reset_loop", "--folder", str(tmp_path)]) == 1
    (tmp_path / "reset_loop.txt").write_text("frequency loop_re loop_im\n0.1 60 0\n1 oops 0\n")
    assert measure.main(["reset_loop", "--folder", str(tmp_path)]) == 1
    (tmp_path / "reset_loop.txt").write_text("frequency loop_re\n0.1 60\n1 60\n")
    assert measure.main(["reset_loop", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


AMPLE_POLES = (63.0, 80e3, 10e6)
TIGHT_POLES = (200.0, 40e3, 10e6)


def vswh_loop_folder(tmp_path, idle, loaded, loaded_sign=1.0):
    frequency = np.logspace(-1, 9, 201)
    for case, poles, sign in (("vswh_loop", idle, 1.0), ("vswh_loop_loaded", loaded, loaded_sign)):
        loop = sign * two_pole_loop(frequency, *poles)
        write_table(tmp_path / f"{case}.txt", {"frequency": frequency, "loop_re": loop.real, "loop_im": loop.imag})
    return tmp_path


@pytest.mark.parametrize("idle,loaded", [(TIGHT_POLES, AMPLE_POLES), (AMPLE_POLES, TIGHT_POLES)])
def test_vswh_loop_gives_the_worse_load_case(tmp_path, capsys, idle, loaded):
    worse, better = sorted([two_pole_answer(*idle), two_pole_answer(*loaded)])
    assert better[0] - worse[0] > 5
    assert measure.main(["vswh_loop", "--folder", str(vswh_loop_folder(tmp_path, idle, loaded))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(worse[0], abs=0.5)
    assert float(printed["crossover_mhz"]) == pytest.approx(worse[1] / 1e6, rel=0.01)


def test_inverted_vswh_loop_gives_no_figure(tmp_path, capsys):
    folder = vswh_loop_folder(tmp_path, AMPLE_POLES, TIGHT_POLES, loaded_sign=-1.0)
    assert measure.main(["vswh_loop", "--folder", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_vswh_loop_fails_without_the_loaded_case(tmp_path, capsys):
    folder = vswh_loop_folder(tmp_path, AMPLE_POLES, TIGHT_POLES)
    (folder / "vswh_loop_loaded.txt").unlink()
    assert measure.main(["vswh_loop", "--folder", str(folder)]) == 1
    assert capsys.readouterr().out == ""
