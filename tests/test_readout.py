"""Tests of the counts-to-temperature code."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readout  # noqa: E402

CONSTANTS = {"a_c": 600.0, "b_c": -273.0, "trim_gain_per_code": 0.001}


def test_mu_known_answer():
    # S = 1000, X = 200 gives mu = 0.6 exactly
    assert readout.ratio_mu(200, 1000) == pytest.approx(0.6, abs=1e-12)


def test_mu_sign_of_x_matters():
    assert readout.ratio_mu(-200, 1000) == pytest.approx(0.4, abs=1e-12)
    assert readout.ratio_mu(200, 1000) > readout.ratio_mu(-200, 1000)


def test_temperature_known_answer():
    # 600 x 0.6 - 273 = 87 C; a factor of 2 in S would give 237 C
    assert readout.temperature_c(200, 1000, CONSTANTS) == pytest.approx(87.0, abs=1e-9)


def test_resolution_known_answer():
    # A / (2 S) = 600 / 2400
    assert readout.resolution_c(1200, CONSTANTS) == pytest.approx(0.25, abs=1e-12)


def test_zero_s_fails():
    with pytest.raises(readout.ReadoutError):
        readout.ratio_mu(10, 0)
    with pytest.raises(readout.ReadoutError):
        readout.resolution_c(-5, CONSTANTS)


def test_trim_code_direction_and_size():
    # mu = 0.6: step = 600 x 0.24 x 0.001 = 0.144 C a code
    assert readout.trim_code(1.44, 200, 1000, CONSTANTS) == 54
    assert readout.trim_code(-1.44, 200, 1000, CONSTANTS) == 74
    assert readout.trim_code(0.0, 200, 1000, CONSTANTS) == 64


def test_trim_code_clamps():
    assert readout.trim_code(100.0, 200, 1000, CONSTANTS) == 0
    assert readout.trim_code(-100.0, 200, 1000, CONSTANTS) == 127


def test_parse_figures_reads_values():
    text = "noise line\nz_count = 4\nx_count = -12\ns_count = 1.2e3\n"
    found = readout.parse_figures(text, ("z_count", "x_count", "s_count"))
    assert found == {"z_count": 4.0, "x_count": -12.0, "s_count": 1200.0}


def test_parse_figures_missing_fails():
    with pytest.raises(readout.ReadoutError, match="s_count"):
        readout.parse_figures("z_count = 4\nx_count = 3\n", ("z_count", "x_count", "s_count"))


def test_parse_figures_garbled_fails():
    with pytest.raises(readout.ReadoutError, match="not a number"):
        readout.parse_figures("s_count = 12o0\n", ("s_count",))
    with pytest.raises(readout.ReadoutError, match="not finite"):
        readout.parse_figures("s_count = nan\n", ("s_count",))


def test_constants_missing_or_garbled_fail(tmp_path):
    with pytest.raises(readout.ReadoutError, match="no constants"):
        readout.load_constants(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{a_c: 1")
    with pytest.raises(readout.ReadoutError, match="garbled"):
        readout.load_constants(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"a_c": 1.0}))
    with pytest.raises(readout.ReadoutError, match="b_c"):
        readout.load_constants(partial)


def ramp_codes(width0=1.0, per_lsb=4, start=-25, count=50):
    """Codes of an ideal converter whose code 0 is width0 LSB wide."""
    codes = []
    for index in range(count):
        lsb = (start + index + 0.5) / per_lsb
        half = width0 / 2
        if abs(lsb) < half:
            codes.append(0)
        elif lsb > 0:
            codes.append(int((lsb - half) // 1) + 1)
        else:
            codes.append(-int((-lsb - half) // 1) - 1)
    return codes


def test_steps_ideal_sweep():
    result = readout.step_analysis(ramp_codes(1.0))
    assert result == {"reversals": 0, "missing_codes": 0, "code0_width_lsb": 1.0}


def test_steps_wide_code0_still_complete():
    result = readout.step_analysis(ramp_codes(1.5))
    assert result["reversals"] == 0
    assert result["missing_codes"] == 0
    assert result["code0_width_lsb"] == 1.5


def test_steps_vanished_code0_is_missing():
    # code 0 narrower than the quarter-LSB grid
    codes = [code if code != 0 else (1 if index >= 25 else -1) for index, code in enumerate(ramp_codes(1.0))]
    result = readout.step_analysis(codes)
    assert result["missing_codes"] == 1
    assert result["code0_width_lsb"] == 0.0


def test_steps_reversal_counted_in_both_orders():
    codes = ramp_codes(1.0)
    swapped = list(codes)
    swapped[30], swapped[34] = codes[34], codes[30]
    assert codes[34] > codes[30]
    assert readout.step_analysis(swapped)["reversals"] == 1
    assert readout.step_analysis(list(reversed(swapped)))["reversals"] > 0


def test_steps_sign_swap_is_all_reversals():
    codes = [-code for code in ramp_codes(1.0)]
    assert readout.step_analysis(codes)["reversals"] > 30


def test_step_codes_rejects_fractions_and_gaps():
    figures = {f"x_step_{index}": float(index) for index in range(1, 51)}
    assert readout.step_codes(figures)[:3] == [1, 2, 3]
    figures["x_step_7"] = 6.5
    with pytest.raises(readout.ReadoutError, match="whole code"):
        readout.step_codes(figures)
    del figures["x_step_7"]
    with pytest.raises(readout.ReadoutError, match="x_step_7"):
        readout.step_codes(figures)
