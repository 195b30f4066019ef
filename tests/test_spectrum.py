import numpy as np
import pytest

from nampulse.spectrum import floor_db

N = 4096
k = np.arange(N)


def tone(bin_, amplitude):
    return amplitude * np.cos(2 * np.pi * bin_ * k / N + 0.3)


def test_known_spur_below_each_carrier():
    record = tone(211, 1.0) + tone(307, 1.0) + tone(100, 10 ** (-30 / 20))
    assert floor_db(record, [211, 307], 512) == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("weak", [211, 307])
def test_weakest_carrier_sets_the_floor_in_either_order(weak):
    strong = 307 if weak == 211 else 211
    record = tone(weak, 0.5) + tone(strong, 1.0) + tone(100, 0.01)
    assert floor_db(record, [211, 307], 512) == pytest.approx(20 * np.log10(50), abs=0.01)


def test_out_of_band_spur_is_ignored():
    record = tone(211, 1.0) + tone(900, 0.5) + tone(50, 0.001)
    assert floor_db(record, [211], 512) == pytest.approx(60.0, abs=0.01)


def test_bad_records_fail():
    with pytest.raises(ValueError):
        floor_db(np.ones(100), [10], 512)
    with pytest.raises(ValueError):
        floor_db(np.full(N, np.nan), [211], 512)
    with pytest.raises(ValueError):
        floor_db(tone(211, 1.0), [600], 512)
