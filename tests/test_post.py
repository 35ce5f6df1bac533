"""Tests of the post scripts' reading pairs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402
import readout  # noqa: E402

CONSTANTS = {"a_c": 600.0, "b_c": -273.0, "trim_gain_per_code": 0.001}


def test_supply_shift_sign():
    # low reads 600 x 0.6 - 273 = 87 C, high reads 600 x 0.61 - 273 = 93 C
    figures = {"done_high": 1, "timeout_seen": 0, "x_low": 200, "s_low": 1000, "x_high": 220, "s_high": 1000}
    values = dict(post.supply(figures, CONSTANTS))
    assert values["shift_c"] == pytest.approx(6.0, abs=1e-9)
    swapped = {**figures, "x_low": 220, "x_high": 200}
    assert dict(post.supply(swapped, CONSTANTS))["shift_c"] == pytest.approx(-6.0, abs=1e-9)


def test_first_error_is_first_less_settled():
    figures = {"done_late": 1, "timeout_seen": 0, "x_first": 220, "s_first": 1000, "x_late": 200, "s_late": 1000}
    assert dict(post.first(figures, CONSTANTS))["error_c"] == pytest.approx(6.0, abs=1e-9)


def test_incomplete_reading_fails():
    figures = {"done_late": 0, "timeout_seen": 0, "x_first": 1, "s_first": 10, "x_late": 1, "s_late": 10}
    with pytest.raises(readout.ReadoutError):
        dict(post.first(figures, CONSTANTS))
