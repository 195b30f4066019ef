import numpy as np
import pytest

from nampulse.encoder import code_of, slope_of
from nampulse.levels import level_slopes, levels_stimulus, local_slopes, main
from nampulse.measure import Refused
from tests.synthetic import write_table


def bent_gate(stimulus, bend_plus, bend_minus, delay=0.5e-9, unit=0.05, points=400):
    """Gate whose +7 slope falls by bend_plus and whose -7 slope grows by bend_minus per volt
    above 0.9 V, both relative; every other code is ideal."""
    period = stimulus.period
    codes = np.asarray(stimulus.codes)
    edges = stimulus.clock_edges() + delay
    time = np.linspace(0.0, stimulus.stop_time(), codes.size * points + 1)
    gate = np.empty_like(time)
    level = 0.9
    step = time[1] - time[0]
    for k, t in enumerate(time):
        gate[k] = level
        period_index = int(np.searchsorted(edges, t, side="right")) - 1
        if 0 <= period_index < codes.size:
            code = codes[period_index]
            rate = slope_of([code])[0] * unit / period
            if code == code_of(7):
                rate *= 1 - bend_plus * (level - 0.9)
            elif code == code_of(-7):
                rate *= 1 + bend_minus * (level - 0.9)
            level += rate * step
    return time, gate


def test_bent_slopes_are_read_at_each_level_and_sign():
    stimulus = levels_stimulus(settle=10, rounds=2)
    time, gate = bent_gate(stimulus, bend_plus=0.2, bend_minus=-0.1)
    slopes, unit, delay = level_slopes(time, gate, stimulus)
    plus, minus = code_of(7), code_of(-7)
    assert slopes[plus, 0.6] == pytest.approx(7 * 1.06, abs=0.03)
    assert slopes[plus, 1.2] == pytest.approx(7 * 0.94, abs=0.03)
    assert slopes[minus, 0.6] == pytest.approx(-7 * 1.03, abs=0.03)
    assert slopes[minus, 1.2] == pytest.approx(-7 * 0.97, abs=0.03)
    assert unit * 5e-9 == pytest.approx(0.05, rel=0.01)
    assert delay == pytest.approx(0.5e-9, abs=0.02e-9)


def test_flat_gate_or_missing_column_gives_no_figure(tmp_path, capsys):
    stimulus = levels_stimulus(settle=10, rounds=2)
    time = np.linspace(0.0, stimulus.stop_time(), 20001)
    with pytest.raises(Refused):
        level_slopes(time, np.full_like(time, 0.9), stimulus)
    write_table(tmp_path / "levels.txt", {"time": time, "v(vdd)": np.full_like(time, 1.8)})
    assert main(["--folder", str(tmp_path)]) == 1
    assert "no figure" in capsys.readouterr().err


@pytest.mark.parametrize("bend_plus, bend_minus, worst", [(0.2, -0.1, 0.84), (0.05, 0.3, 1.26)])
def test_spread_figure_is_the_larger_of_both_signs(tmp_path, capsys, bend_plus, bend_minus, worst):
    stimulus = levels_stimulus()
    time, gate = bent_gate(stimulus, bend_plus, bend_minus, points=100)
    write_table(tmp_path / "levels.txt", {"time": time, "v(gate)": gate})
    assert main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["spread_unit"]) == pytest.approx(worst, abs=0.05)


def test_a_crossing_near_the_next_switching_instant_is_not_read():
    """A +7 period whose gate crosses 1.2 V 0.45 ns before the next switching instant, where the
    gate has already begun to turn into the next code's slope. The fit would reach into the turn,
    so the crossing must be passed over."""
    period, delay = 5e-9, 0.5e-9
    edges = np.array([0.5, 1.5, 2.5]) * period
    codes = [code_of(7), code_of(-7)]
    kink = edges[1] + delay
    time = np.linspace(0.0, 3 * period, 3001)
    rate = np.where(time < kink - 0.35e-9, 70e6, -70e6)
    rate = np.where((time >= kink - 0.35e-9) & (time < kink + 0.35e-9),
                    70e6 - 140e6 * (time - kink + 0.35e-9) / 0.7e-9, rate)
    gate = np.concatenate(([0.0], np.cumsum(rate[:-1] * np.diff(time))))
    gate += 1.2 - np.interp(kink - 0.45e-9, time, gate)
    found = local_slopes(time, gate, edges, delay, codes, 1.2)
    assert found[code_of(7)] == []
