from pathlib import Path

import numpy as np
import pytest

from nampulse.encoder import Burst, band_dither, code_of, greedy_encode, reconstruct, slope_of
from nampulse.spectrum import floor_db

CASE = Path(__file__).parent / "cases" / "burst.toml"


def test_code_and_slope_map():
    assert list(slope_of(range(8))) == [7, 5, 3, 1, -1, -3, -5, -7]
    assert code_of(7) == 0 and code_of(-7) == 7 and code_of(1) == 3 and code_of(-1) == 4
    with pytest.raises(ValueError):
        code_of(2)
    with pytest.raises(ValueError):
        slope_of([8])


def test_greedy_follows_a_ramp_and_its_mirror():
    up = greedy_encode(0.15 * np.arange(1, 11))
    assert np.all(slope_of(up) == 3)
    down = greedy_encode(-0.25 * np.arange(1, 11))
    assert np.all(slope_of(down) == -5)


def test_greedy_picks_nearest_each_sample():
    target = np.array([0.12, -0.3, 0.02, 0.4])
    codes = greedy_encode(target)
    levels = reconstruct(codes)
    for k, wanted in enumerate(target):
        options = levels[k] + 0.05 * np.array([7, 5, 3, 1, -1, -3, -5, -7])
        assert abs(levels[k + 1] - wanted) == pytest.approx(np.abs(options - wanted).min())


def test_greedy_rejects_bad_target():
    with pytest.raises(ValueError):
        greedy_encode([0.1, np.nan])


def test_dither_stays_in_its_band_with_its_peak_slope():
    dither = band_dither(4096, 560, 800, 0.1, seed=3)
    spectrum = np.abs(np.fft.rfft(dither))
    assert spectrum[:560].max() < 1e-9 * spectrum.max()
    assert spectrum[801:].max() < 1e-9 * spectrum.max()
    assert np.abs(np.diff(dither)).max() == pytest.approx(0.1)
    with pytest.raises(ValueError):
        band_dither(4096, 0, 800, 0.1, seed=3)


def test_ideal_floor_of_the_burst_with_and_without_dither():
    burst = Burst.load(CASE)
    dithered = reconstruct(burst.codes())[1:]
    plain = reconstruct(burst.codes(dither=False))[1:]
    assert floor_db(dithered, burst.bins, 512) >= 29.0
    assert floor_db(plain, burst.bins, 512) < 26.0
    assert np.abs(dithered).max() <= 0.35


def test_burst_case_must_be_whole(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(CASE.read_text().replace("phases_rad = [", "phases_rad = [0.0, "))
    with pytest.raises(ValueError):
        Burst.load(broken)
    with pytest.raises(FileNotFoundError):
        Burst.load(tmp_path / "absent.toml")


def test_sweep_tone_sets_are_seeded_and_spaced():
    from nampulse.sweep import floors, tone_sets
    sets = tone_sets(5, seed=3)
    assert sets == tone_sets(5, seed=3) and sets != tone_sets(5, seed=4)
    assert all(min(b[1] - b[0], b[2] - b[1]) >= 8 and 100 <= b[0] and b[2] < 500 for b, _ in sets)
    result = floors(sets[:2], (560, 800), 2.0)
    assert result.shape == (2,) and np.all(result > 20)
