"""Logic bench: the reset bench's summary and the bench around the model."""
import json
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


MODEL_SUMMARY = "logic_model_tb: 14 readings, 2 searches, 724 checks, {} failures\nlogic_model_tb: {}\n"


def test_model_summary_gives_failures():
    text = "logic_model_tb: readings at code 64\n" + MODEL_SUMMARY.format(0, "PASS")
    assert logic.model_figures(text) == (14, 2, 724, 0)
    assert logic.model_figures(MODEL_SUMMARY.format(3, "FAIL"))[3] == 3


def test_missing_model_summary_fails():
    with pytest.raises(logic.BenchError, match="no single summary"):
        logic.model_figures("logic_model_tb: readings at code 64\nlogic_model_tb: PASS\n")


def test_garbled_model_summary_fails():
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.model_figures(MODEL_SUMMARY.format("O", "PASS"))


def test_model_verdict_must_match_failures():
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.model_figures(MODEL_SUMMARY.format(2, "PASS"))
    with pytest.raises(logic.BenchError, match="disagrees"):
        logic.model_figures(MODEL_SUMMARY.format(0, ""))


def test_short_model_run_fails():
    with pytest.raises(logic.BenchError, match="only"):
        logic.model_figures(MODEL_SUMMARY.format(0, "PASS").replace("2 searches", "0 searches"))


def test_model_lines_known_answer():
    params = {"temperatures": [{"temp_c": 27.0, "tau_ns": 3.55, "n_offset": 4.25}]}
    assert logic.model_lines(params) == "tau_ns 27.0 3.55\nn_offset 27.0 4.25\n"


@pytest.mark.parametrize(
    "params",
    [{}, {"temperatures": []}, {"temperatures": [{"tau_ns": 3.5}]},
     {"temperatures": [{"temp_c": 27.0, "tau_ns": "failed"}]},
     {"temperatures": [{"temp_c": 27.0, "tau_ns": float("nan")}]}],
    ids=["no-temperatures", "empty", "no-temperature", "text", "nan"],
)
def test_bad_model_params_fail(params):
    with pytest.raises(logic.BenchError):
        logic.model_lines(params)


def test_model_bench_passes_on_the_rtl(tmp_path):
    failures = logic.run_model_bench(tmp_path)
    assert failures == 0


def test_model_bench_without_parameters_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "MODEL_PARAMS", tmp_path / "missing.json")
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.run_model_bench(tmp_path)


def test_model_with_a_missing_figure_stops(tmp_path, monkeypatch):
    params = json.loads(logic.MODEL_PARAMS.read_text())
    del params["temperatures"][1]["tau_ns"]
    broken = tmp_path / "params.json"
    broken.write_text(json.dumps(params))
    monkeypatch.setattr(logic, "MODEL_PARAMS", broken)
    with pytest.raises(logic.BenchError, match="stopped with code"):
        logic.run_model_bench(tmp_path)


@pytest.mark.parametrize(
    "source, old, new",
    [
        # search keeps the bit when the reading lies above the expected mu
        ("sequencer.sv", "if (balance > 0)", "if (balance < 0)"),
        # the searched code is dropped at the end of the search
        ("sequencer.sv", "                        cal_done <= 1'b1;",
         "                        cal_done <= 1'b1;\n                        use_code <= 1'b0;"),
        # the time-out is never flagged
        ("sequencer.sv", "                timed_out <= 1'b1;", "                timed_out <= 1'b0;"),
        # sign of X inverted
        ("sequencer.sv", "x <= sign_held ? net_count : -net_count;", "x <= sign_held ? -net_count : net_count;"),
    ],
    ids=["search-sign", "search-no-hold", "no-time-out", "x-sign"],
)
def test_model_bench_sees_planted_fault(tmp_path, monkeypatch, source, old, new):
    rtl = []
    for path in logic.RTL:
        if path.name == source:
            text = path.read_text()
            assert text.count(old) == 1, f"the fault's target is not found once: {old!r}"
            path = tmp_path / path.name
            path.write_text(text.replace(old, new))
        rtl.append(path)
    monkeypatch.setattr(logic, "RTL", rtl)
    assert logic.run_model_bench(tmp_path) > 0
