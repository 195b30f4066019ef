
import numpy as np

from nampulse.encoder import slope_of
from nampulse.stimulus import (IDLE, RESET_PERIODS, edges_stimulus, mean_stimulus, pwl_lines,
                               recovery_stimulus, slopes_stimulus, source_lines, startup_stimulus)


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


def test_startup_drives_the_clock_and_the_sequencer_reset_alone():
    stimulus = startup_stimulus()
    lines = source_lines(stimulus)
    assert not any(line.startswith(("vcode", "vrst")) for line in lines)
    reset = lines[lines.index("vreset reset_drv 0 PWL("):]
    assert reset[1:5] == ["+ 0n 0", "+ 100.0000n {vdd}", "+ 201.2500n {vdd}", "+ 201.3500n 0"]
    assert stimulus.clock_edges()[0] == 100e-9 + 0.5 * stimulus.period


def test_startup_codes_and_reset_follow_the_sequencer():
    stimulus = startup_stimulus()
    codes = stimulus.codes
    assert set(codes[:23]) == {IDLE[0]}
    assert codes[23:] == [IDLE[(k + 23) % 2] for k in range(len(codes) - 23)]
    assert stimulus.reset_periods == 20 + 2 + 64
    first, last = stimulus.window
    assert last == len(codes) == 400 and first - stimulus.reset_periods >= 200
    assert abs(stimulus.sequencer_release - (100e-9 + 20.25 * 5e-9)) < 1e-15


def test_recovery_starts_past_the_trim_range():
    stimulus = recovery_stimulus()
    held = slope_of(stimulus.codes[:stimulus.reset_start])
    assert stimulus.reset_start > 0 and set(held.tolist()) == {7}
    assert stimulus.reset_periods == stimulus.reset_start + RESET_PERIODS
    lines = source_lines(stimulus)
    reset = lines[lines.index("vrst rst_drv 0 PWL("):]
    assert reset[1] == "+ 0.0000n 0"
