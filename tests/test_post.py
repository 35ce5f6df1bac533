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


def test_reading_z_must_match_n(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures = {"done_seen": 1, "timeout_seen": 0, "z_count": 4, "x_count": 200, "s_count": 1000, "n_offset": 4.25}
    assert dict(post.reading(figures, CONSTANTS))["error_c"] == pytest.approx(60.0, abs=1e-9)
    # every p0 rise counted twice doubles the counts and leaves mu alone
    doubled = {**figures, "z_count": 8, "x_count": 400, "s_count": 2000}
    with pytest.raises(readout.ReadoutError, match="against N"):
        dict(post.reading(doubled, CONSTANTS))
    with pytest.raises(readout.ReadoutError, match="against N"):
        dict(post.reading({**figures, "z_count": 3}, CONSTANTS))
