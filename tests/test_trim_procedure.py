"""Tester trim procedure against a behavioural part."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_procedure  # noqa: E402

A_C, B_C = 700.0, -300.0


class Part:
    """A part whose reading rises by step_c a code, with its own search."""

    def __init__(self, offset_c, step_c=0.3, search_cycles=120, report=None):
        self.offset_c, self.step_c, self.search_cycles = offset_c, step_c, search_cycles
        self.report = report
        self.word = None
        self.cycles = 0
        self.code = 64
        self.searching = False

    def temp_at(self, code, temp_c=27.0):
        return temp_c + self.offset_c + self.step_c * (code - 64)

    def write_expected(self, word):
        self.word = word

    def pulse_cal(self):
        self.searching, self.cycles = True, 0

    def clock(self, cycles):
        self.cycles += cycles
        if self.searching and self.cycles >= self.search_cycles:
            target = (self.word / 65536) * A_C + B_C
            self.code = 0
            for bit in range(6, -1, -1):
                trial = self.code | (1 << bit)
                if self.temp_at(trial) <= target:
                    self.code = trial
            self.searching = False

    def cal_done(self):
        return not self.searching

    def trim(self):
        return self.code if self.report is None else self.report

    def reading(self, code):
        mu = (self.temp_at(code) - B_C) / A_C
        s = 1000
        return round((2 * mu - 1) * s), s


def test_expected_word_known_answer():
    assert trim_procedure.expected_word(27.0, A_C, B_C) == round((327.0 / 700.0) * 65536)


def test_word_outside_range_fails():
    with pytest.raises(trim_procedure.TrimError):
        trim_procedure.expected_word(500.0, A_C, B_C)


@pytest.mark.parametrize("offset_c, code", [(2.4, 56), (-2.4, 72)])
def test_search_in_both_directions(offset_c, code):
    result = trim_procedure.trim(Part(offset_c), 27.0, A_C, B_C, limit_c=0.5)
    assert result.code == code
    assert abs(result.error_c) <= 0.5


def test_search_that_never_ends_fails():
    part = Part(0.0, search_cycles=10 ** 9)
    with pytest.raises(trim_procedure.TrimError):
        trim_procedure.trim(part, 27.0, A_C, B_C, limit_c=0.5, cycles=100)


def test_trim_outside_dac_fails():
    with pytest.raises(trim_procedure.TrimError):
        trim_procedure.trim(Part(0.0, report=130), 27.0, A_C, B_C, limit_c=0.5)


def test_check_reading_off_fails():
    # the part reports code 0 whatever the search found
    with pytest.raises(trim_procedure.TrimError):
        trim_procedure.trim(Part(0.0, report=0), 27.0, A_C, B_C, limit_c=0.5)
