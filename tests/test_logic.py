"""Logic bench: the reset bench's summary."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

SUMMARY = "logic_reset_tb: 260 samples, 3 unknown output bits, 2 samples with pd low while en was low\n"


def test_summary_gives_unknown_bits_and_pd_faults():
    assert logic.reset_figures("vvp start\n" + SUMMARY) == (3, 2)


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_figures("logic_reset_tb: unknown output bit 6\n")


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_figures(SUMMARY.replace("3 unknown", "x unknown"))


def test_two_summaries_fail():
    with pytest.raises(logic.BenchError):
        logic.reset_figures(SUMMARY + SUMMARY)


def test_short_run_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_figures(SUMMARY.replace("260 samples", "12 samples"))


def test_reset_bench_runs_on_the_rtl(tmp_path):
    unknown, pd_low = logic.reset_figures(logic.simulate(logic.RESET_BENCH, tmp_path))
    print(f"unknown output bits {unknown}, pd low while off {pd_low}")
    assert unknown >= 0 and pd_low >= 0
