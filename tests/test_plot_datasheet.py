"""Datasheet plots: parsing of the run's tables and logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402

VALUES = """row,where,value,unit,netlist
reading_typical,tt temp=-40.0,0.3,C,schematic
reading_corners,ss_cold,-4.8,C,schematic
resolution,tt temp=27.0,0.34,C,schematic
"""


def test_reading_rows_only(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(VALUES)
    assert plot_datasheet.reading_errors(table) == {("tt", -40.0): 0.3, ("ss_cold", -40.0): -4.8}


def test_unknown_corner_without_temperature_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(VALUES.replace("ss_cold,", "nokit_cold,"))
    with pytest.raises(ValueError):
        plot_datasheet.reading_errors(table)


def test_garbled_place_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(VALUES.replace("tt temp=-40.0", "tt at -40"))
    with pytest.raises(ValueError):
        plot_datasheet.reading_errors(table)


def test_no_reading_rows_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text(VALUES.splitlines()[0] + "\n" + VALUES.splitlines()[3] + "\n")
    with pytest.raises(ValueError):
        plot_datasheet.reading_errors(table)


def test_dac_curve_adds_bit_weights():
    log = "x_a_code0 = 10\n" + "".join(f"x_a_code{bit} = {10 + bit / 100}\n" for bit in plot_datasheet.BITS)
    curve = plot_datasheet.dac_curve(plot_datasheet.dac_gains(log))
    assert curve[0] == 10 and curve[127] == pytest.approx(11.27) and curve[96] == pytest.approx(10.96)


def test_missing_bit_fails():
    with pytest.raises(ValueError):
        plot_datasheet.dac_gains("x_a_code0 = 10\nx_a_code64 = 10.6\n")
