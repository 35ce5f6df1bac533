"""Tests of the A and B fit."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import fit_constants  # noqa: E402


def test_fit_line_known_answer():
    # T = 700 mu - 280 through three points
    points = [(0.34, 700 * 0.34 - 280), (0.44, 700 * 0.44 - 280), (0.58, 700 * 0.58 - 280)]
    slope, offset = fit_constants.fit_line(points)
    assert slope == pytest.approx(700.0, abs=1e-9)
    assert offset == pytest.approx(-280.0, abs=1e-9)


def test_fit_line_order_does_not_matter():
    points = [(0.34, -42.0), (0.44, 28.0), (0.58, 126.0)]
    forward = fit_constants.fit_line(points)
    backward = fit_constants.fit_line(list(reversed(points)))
    assert forward == pytest.approx(backward)


def test_fit_line_flat_input_fails():
    with pytest.raises(fit_constants.readout.ReadoutError):
        fit_constants.fit_line([(0.4, 10.0), (0.4, 20.0)])
