"""Flow script: slack, antenna and DRC parsing."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402

TIMING = """[INFO RCX-0001] extracting
corner setup
worst slack max 15.8616
corner hold
worst slack min -0.2500
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def test_slacks_keep_sign_and_kind():
    assert run_flow.parse_slacks(TIMING) == {"setup": 15.8616, "hold": -0.25}


def test_swapped_kind_fails():
    swapped = TIMING.replace("worst slack max", "worst slack MIN").replace("worst slack min", "worst slack max")
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slacks(swapped.replace("MIN", "min"))


def test_missing_hold_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slacks(TIMING.split("corner hold")[0])


def test_garbled_slack_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slacks(TIMING.replace("15.8616", "INF?"))


def test_lost_parasitics_fail():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slacks(TIMING + "[WARNING STA-1650] net x not found.\n")


def test_antennas_add_nets_and_pins():
    assert run_flow.antenna_violations(TIMING) == 3


def test_antenna_count_missing_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_violations("corner setup\n")


@pytest.mark.parametrize("first, second", [(0.4, -1.2), (-1.2, 0.4)])
def test_worst_slack_in_both_orders(first, second):
    slacks = {("hold", "fast_cold"): first, ("hold", "slow_hot"): second, ("setup", "slow_cold"): -5.0}
    assert run_flow.worst(slacks, "hold") == -1.2


def test_no_slack_of_a_kind_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst({("setup", "slow_cold"): 1.0}, "hold")


def test_drc_markers_counted(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(
        "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n")
    assert run_flow.route_markers(tmp_path) == 2


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_markers(tmp_path)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(run_flow.FlowError):
        run_flow.library_folder()
