
import numpy as np
import pytest

from nampulse.encoder import slope_of
from nampulse.stimulus import (IDLE, RESET_FROM_SUPPLY, RESET_PERIODS, edges_stimulus, mean_stimulus,
                               pwl_lines, recovery_stimulus, reset_stimulus, slopes_stimulus,
                               source_lines, startup_stimulus)


def test_mean_stream_is_zero_mean_and_stays_centred():
    stimulus = mean_stimulus()
    codes = np.array(stimulus.codes[RESET_PERIODS:])
    running = np.cumsum(slope_of(codes))
    assert running[1::2].max() == 0 and running[1::2].min() == 0
    assert np.abs(running).max() <= 5
    assert set(codes.tolist()) == {1, 2, 3, 4, 5, 6}


def test_slope_stream_holds_every_code_between_its_negations():
    codes = np.array(slopes_stimulus().codes)
    first, last = slopes_stimulus().window
    window = codes[first:last]
    for code in range(8):
        after = [k for k in range(1, window.size) if window[k] == code and window[k - 1] == 7 - code]
        assert len(after) == 3


def test_slope_window_is_one_round_between_the_settle_and_idle():
    stimulus = slopes_stimulus()
    codes = stimulus.codes
    first, last = stimulus.window
    assert last - first == 32
    assert first == 64 and first - 4 >= RESET_PERIODS
    assert codes[:first] == codes[last:] * 16
    assert sorted(codes[first:last]) == sorted(list(range(8)) * 4)


def test_edge_stream_runs_two_by_two_around_the_bias():
    stimulus = edges_stimulus()
    first, last = stimulus.window
    slopes = slope_of(stimulus.codes[first - 1:last])
    running = np.cumsum(slopes)
    assert running.max() == 7 and running.min() == -7
    assert list(slopes[1:9]) == [7, 7, -7, -7, 7, 7, -7, -7]


def test_idle_toggles_every_bit():
    assert IDLE[0] ^ IDLE[1] == 7


def test_pwl_levels_and_edges():
    lines = pwl_lines("vx", "x", [0.0, 5e-9, 10e-9, 15e-9], [0, 1, 1, 0])
    assert lines[0] == "vx x 0 PWL("
    assert lines[1:-1] == ["+ 0.0000n 0", "+ 5.0000n 0", "+ 5.1000n {vdd}", "+ 15.0000n {vdd}", "+ 15.1000n 0"]


def test_clock_and_codes_line_up():
    stimulus = slopes_stimulus()
    text = "\n".join(source_lines(stimulus))
    assert text.count("vclk clk_drv 0 PWL(") == 1
    edges = stimulus.clock_edges()
    assert edges[0] == 0.5 * stimulus.period and len(edges) == len(stimulus.codes) + 1


def test_startup_drives_the_clock_the_supplies_and_the_sequencer_reset_alone():
    stimulus = startup_stimulus()
    lines = source_lines(stimulus)
    assert not any(line.startswith(("vcode", "vrst")) for line in lines)
    assert "vdd VDD 0 PWL(0.0000n 0 10.0000n {vdd})" in lines
    assert "vtx VTX 0 PWL(0.0000n 0 10.0000n {vtx})" in lines
    reset = lines[lines.index("vreset reset_drv 0 PWL("):]
    assert reset[1:5] == ["+ 0.0000n 0", "+ 10.0000n {vdd}", "+ 11.2500n {vdd}", "+ 11.3500n 0"]
    assert stimulus.clock_edges()[0] == 10e-9 + 0.5 * stimulus.period


def test_startup_codes_and_reset_follow_the_sequencer():
    stimulus = startup_stimulus()
    codes = stimulus.codes
    assert set(codes[:3]) == {IDLE[0]}
    assert codes[3:] == [IDLE[(k + 3) % 2] for k in range(len(codes) - 3)]
    assert stimulus.reset_periods == 2 + 128
    assert stimulus.window == (350, 400)
    assert stimulus.after_reset() == (430, 530) and len(codes) == 530
    assert abs(stimulus.sequencer_release - (10e-9 + 0.25 * 5e-9)) < 1e-15


def test_supply_cut_returns_before_the_clock_and_the_release():
    stimulus = startup_stimulus("startup_cut", cut=300e-9)
    times, levels = zip(*stimulus.supply())
    assert np.allclose(times, [0.0, 20e-9, 30e-9, 330e-9, 340e-9], rtol=0, atol=1e-15)
    assert levels == (1, 1, 0, 0, 1)
    lines = source_lines(stimulus)
    assert "vdd VDD 0 PWL(0.0000n {vdd} 20.0000n {vdd} 30.0000n 0 330.0000n 0 340.0000n {vdd})" in lines
    reset = lines[lines.index("vreset reset_drv 0 PWL("):]
    assert reset[1:8] == ["+ 0.0000n {vdd}", "+ 20.0000n {vdd}", "+ 30.0000n 0", "+ 330.0000n 0",
                          "+ 340.0000n {vdd}", "+ 341.2500n {vdd}", "+ 341.3500n 0"]
    assert abs(stimulus.clock_edges()[0] - (340e-9 + 0.5 * stimulus.period)) < 1e-15
    assert abs(stimulus.stop_time() - (340e-9 + 531 * 5e-9)) < 1e-15


def test_supply_cut_that_does_not_fit_is_refused():
    stimulus = startup_stimulus("startup_cut", cut=300e-9)
    stimulus.supply_ramp = 300e-9
    with pytest.raises(ValueError):
        stimulus.supply()


def test_reset_from_the_supply_runs_idle_pairs_and_a_pwl_reset():
    stimulus = reset_stimulus()
    assert stimulus.reset_periods == RESET_FROM_SUPPLY
    assert stimulus.codes == [IDLE[k % 2] for k in range(RESET_FROM_SUPPLY + 400)]
    assert stimulus.after_reset() == stimulus.window == (RESET_FROM_SUPPLY + 300, RESET_FROM_SUPPLY + 400)
    lines = source_lines(stimulus)
    assert "vdd VDD 0 PWL(0.0000n 0 100.0000n {vdd})" in lines
    reset = lines[lines.index("vrst rst_drv 0 PWL("):]
    release = 100 + (RESET_FROM_SUPPLY + 0.25) * 5
    assert reset[1:5] == ["+ 0.0000n 0", "+ 100.0000n {vdd}", f"+ {release:.4f}n {{vdd}}", f"+ {release + 0.1:.4f}n 0"]
    code0 = lines[lines.index("vcode0 code0_drv 0 PWL("):]
    assert code0[1:3] == ["+ 0.0000n 0", "+ 100.0000n 0"]


def test_recovery_starts_past_the_trim_range():
    stimulus = recovery_stimulus()
    held = slope_of(stimulus.codes[:stimulus.reset_start])
    assert stimulus.reset_start > 0 and set(held.tolist()) == {7}
    assert stimulus.reset_periods == stimulus.reset_start + RESET_PERIODS
    lines = source_lines(stimulus)
    reset = lines[lines.index("vrst rst_drv 0 PWL("):]
    assert reset[1] == "+ 0.0000n 0"
