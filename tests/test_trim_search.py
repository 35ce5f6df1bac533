"""Known-answer tests of the SAR trim search."""
import re
from pathlib import Path

import pytest

from icarus import run_bench

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "trim_search_tb.sv"

# two targets with hold checks, four near code 64 and the ends, 15 swept, one free, one after a reset
SEARCHES = 22
SUMMARY = re.compile(r"^trim_search_tb: (\d+) searches, (\d+) checks, (\d+) failures$", re.MULTILINE)


def simulate(rtl, workdir):
    """Compile and run the bench, and return its searches, checks and failures."""
    stdout = run_bench([rtl], BENCH, workdir)
    found = SUMMARY.findall(stdout)
    assert len(found) == 1, "expected one summary line"
    verdicts = re.findall(r"^trim_search_tb: (PASS|FAIL)$", stdout, re.MULTILINE)
    searches, checks, failures = (int(value) for value in found[0])
    assert verdicts == ["PASS" if failures == 0 else "FAIL"]
    return searches, checks, failures


def test_search_finds_known_codes(tmp_path):
    searches, checks, failures = simulate(RTL, tmp_path)
    assert failures == 0
    assert searches == SEARCHES
    assert checks > 1000


@pytest.mark.parametrize(
    "old, new",
    [
        ("if (balance > 0)", "if (balance < 0)"),
        ("                        code      <= 7'd64;", "                        code      <= 7'd32;"),
        ("                        cal_done <= 1'b1;", "                        cal_done <= 1'b1;\n                        use_code <= 1'b0;"),
        ("        end else if (cal_pulse) begin\n            state    <= ARM;\n            cal_done <= 1'b0;",
         "        end else if (cal_pulse) begin\n            state    <= ARM;"),
        ("                    if (idle) begin\n                        state     <= SETTLE;",
         "                    begin\n                        state     <= SETTLE;"),
    ],
    ids=["sign", "start-code", "no-hold", "stale-cal-done", "code-moves-mid-reading"],
)
def test_bench_sees_planted_fault(tmp_path, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"the fault's target is not found once: {old!r}"
    broken = tmp_path / RTL.name
    broken.write_text(text.replace(old, new))
    searches, checks, failures = simulate(broken, tmp_path)
    assert failures > 0
