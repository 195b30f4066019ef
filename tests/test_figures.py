import pytest

from nampulse import figures


def test_printed_values_in_order_and_refusal(tmp_path):
    (tmp_path / "post.log").write_text("latency_ns = 0.4\nslope_error_unit = -0.1\nslope_error_unit = 0.02\n")
    (tmp_path / "run.log").write_text("noise\n")
    assert figures.printed(tmp_path, "slope_error_unit") == [-0.1, 0.02]
    with pytest.raises(ValueError):
        figures.printed(tmp_path, "offset_mv")
