"""Known-answer tests of the ring period counter."""
import re
from pathlib import Path

import pytest

from icarus import run_bench

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "period_counter.sv"
BENCH = ROOT / "tests" / "period_counter_tb.sv"

# two checks a period over 37, 5, 1 and 300 periods, and 6 single checks
CHECKS = 2 * (37 + 5 + 1 + 300) + 6
SUMMARY = re.compile(r"^period_counter_tb: (\d+) checks, (\d+) failures$", re.MULTILINE)


def simulate(rtl, workdir):
    """Compile and run the bench, and return its checks and failures."""
    stdout = run_bench([rtl], BENCH, workdir)
    found = SUMMARY.findall(stdout)
    assert len(found) == 1, "expected one summary line"
    verdicts = re.findall(r"^period_counter_tb: (PASS|FAIL)$", stdout, re.MULTILINE)
    checks, failures = (int(value) for value in found[0])
    assert verdicts == ["PASS" if failures == 0 else "FAIL"]
    return checks, failures


def test_counter_counts_rises(tmp_path):
    checks, failures = simulate(RTL, tmp_path)
    assert checks == CHECKS
    assert failures == 0


@pytest.mark.parametrize(
    "old, new",
    [
        ("posedge p0", "negedge p0"),
        ("periods + 8'd1", "periods + 8'd2"),
        (" or posedge clear", ""),
    ],
    ids=["falling-edge", "double-count", "synchronous-clear"],
)
def test_bench_sees_planted_fault(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"the fault's target is not found once: {old!r}"
    broken = tmp_path / RTL.name
    broken.write_text(text.replace(old, new))
    checks, failures = simulate(broken, tmp_path)
    assert failures > 0
