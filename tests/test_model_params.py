"""Tests of the model parameter generator."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_params  # noqa: E402

FRONTEND = {
    "x_vbe_mv_code64": 697.606, "x_dvbe_mv_code64": 54.4468, "x_a_code64": 10.4915,
    "s_a_code64": 10.3515, "s_vbe_mv_code64": 725.957, "s_vbe_mv_code127": 727.088,
    "s_a_code127": 11.0359, "x_a_code127": 11.1844, "dac_step_pct": 0.104727,
    **{f"dac_steps_bit{bit}": float(2 ** bit) for bit in range(7)},
}
RAMP = {"slope_v_per_us": 0.360265, "vs_mv": 70.808}
RING = {"tau_ns": 3.55091, "n_offset": 4.24855, "start_ns": 3.3816}


def write_log(root, bench, folder, figures, extra=""):
    run = root / "spec" / bench / folder
    run.mkdir(parents=True)
    lines = [f"{bench}: running"] + [f"{name} = {value}" for name, value in figures.items()]
    (run / "run.log").write_text("\n".join(lines) + "\n" + extra)


def make_logs(root, temps=("tt_temp_27", "tt_temp_-40.0")):
    for folder in temps:
        write_log(root, "frontend_tb", folder, FRONTEND)
        write_log(root, "vtc_tb", folder.replace("_temp_27", ""), RAMP)
        write_log(root, "time_tb", folder.replace("_temp_27", ""), RING)


def test_known_answer(tmp_path):
    make_logs(tmp_path)
    output = tmp_path / "params.json"
    assert model_params.main(["--corner", "tt", "--commit", "abc1234", "--output", str(output), str(tmp_path)]) == 0
    params = json.loads(output.read_text())
    assert "Generated" in params["about"] and "abc1234" in params["run"]
    assert [entry["temp_c"] for entry in params["temperatures"]] == [-40.0, 27.0]
    entry = params["temperatures"][1]
    assert entry["vbe_x_mv"] == 697.606
    assert entry["trip_overdrive_mv"] == 70.808
    assert entry["dac_steps_bit6"] == 64.0
    assert entry["tcom_ns"] == pytest.approx(3.24855 * 3.55091 + 3.3816)


def test_other_corners_are_left_out(tmp_path):
    make_logs(tmp_path)
    write_log(tmp_path, "frontend_tb", "ss_cold", {"x_vbe_mv_code64": "garbage"})
    by_temp = model_params.collect([tmp_path], "tt", {"tt": 27.0, "ss_cold": -40.0})
    assert sorted(by_temp) == [-40.0, 27.0]


def test_missing_figure_fails(tmp_path):
    make_logs(tmp_path)
    figures = dict(RING)
    del figures["n_offset"]
    write_log(tmp_path, "time_tb", "tt_temp_125.0", figures)
    write_log(tmp_path, "frontend_tb", "tt_temp_125.0", FRONTEND)
    write_log(tmp_path, "vtc_tb", "tt_temp_125.0", RAMP)
    with pytest.raises(model_params.ParamsError, match="n_offset"):
        model_params.collect([tmp_path], "tt", {"tt": 27.0})


def test_missing_bench_fails(tmp_path):
    write_log(tmp_path, "frontend_tb", "tt_temp_27", FRONTEND)
    by_temp = model_params.collect([tmp_path], "tt", {"tt": 27.0})
    with pytest.raises(model_params.ParamsError, match="lack"):
        model_params.build(by_temp, "tt", "test")


def test_garbled_figure_fails(tmp_path):
    make_logs(tmp_path, temps=("tt_temp_27",))
    write_log(tmp_path, "vtc_tb", "tt_temp_125.0", {"slope_v_per_us": "failed", "vs_mv": 70.8})
    with pytest.raises(model_params.ParamsError, match="slope_v_per_us"):
        model_params.collect([tmp_path], "tt", {"tt": 27.0})


def test_no_logs_fail(tmp_path):
    assert model_params.main(["--output", str(tmp_path / "params.json"), str(tmp_path)]) == 1
    assert not (tmp_path / "params.json").exists()


def test_committed_params_are_whole():
    params = json.loads((model_params.ROOT / "model" / "params_tt.json").read_text())
    wanted = [name for names in model_params.BENCHES.values() for name in names.values()] + ["tcom_ns"]
    assert [entry["temp_c"] for entry in params["temperatures"]] == [-40.0, 27.0, 125.0]
    for entry in params["temperatures"]:
        assert all(isinstance(entry[name], float) for name in wanted)
