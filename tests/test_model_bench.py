"""Model agreement bench."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def test_a_corner_without_parameters_cannot_run():
    with pytest.raises(model.BenchError):
        model.corner_params("nocorner")


def test_parameters_of_another_corner_are_refused(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    params = json.loads((ROOT / "model" / "params_tt.json").read_text())
    (tmp_path / "model" / "params_ss_cold.json").write_text(json.dumps(params))
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError):
        model.corner_params("ss_cold")


def test_typical_parameters_give_lines():
    lines = model.corner_params("tt").splitlines()
    assert lines and all(len(line.split()) == 3 for line in lines)
