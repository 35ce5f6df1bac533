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


def reading_figures(**changes):
    figures = {"done_seen": 1, "timeout_seen": 0, "z_count": 4, "x_count": 200, "s_count": 1000,
               "n_offset": 4.25, "x_unrounded": 199.5, "s_unrounded": 1000.0, "window_failures": 0}
    figures.update(changes)
    return figures


def test_reading_unrounded_known_answer(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "80")
    values = dict(post.reading(reading_figures(), CONSTANTS))
    # counts: 600 x 0.6 - 273 = 87 C; unrounded: 600 x 0.59975 - 273 = 86.85 C
    assert values["reading_c"] == pytest.approx(87.0, abs=1e-9)
    assert values["error_c"] == pytest.approx(7.0, abs=1e-9)
    assert values["reading_unrounded_c"] == pytest.approx(86.85, abs=1e-9)


def test_reading_fails_when_z_is_not_floor_of_n(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    # a counter clocked twice a rise reads Z = 14 where N is 4.25
    for z_count, n_offset in ((14, 4.25), (4, 5.02), (5, 4.98)):
        with pytest.raises(readout.ReadoutError, match="floor"):
            dict(post.reading(reading_figures(z_count=z_count, n_offset=n_offset), CONSTANTS))
    assert dict(post.reading(reading_figures(z_count=5, n_offset=5.02), CONSTANTS))


def test_reading_fails_on_a_lost_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(readout.ReadoutError, match="window"):
        dict(post.reading(reading_figures(window_failures=1), CONSTANTS))
    with pytest.raises(readout.ReadoutError, match="out of range"):
        dict(post.reading(reading_figures(n_offset=-1.0, z_count=-1), CONSTANTS))
