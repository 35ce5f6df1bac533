"""Power bench."""
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402


def interpolate(corners, time):
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    raise AssertionError(f"{time} lies outside the PWL")


def test_flat_waveform_keeps_its_ends():
    times = [index * 1e-9 for index in range(100)]
    corners = power.simplify(times, [1.8] * 100, 1e-3)
    assert corners == [(0.0, 1.8), (times[-1], 1.8)]


def test_ramp_keeps_its_corners():
    times = [index * 1e-9 for index in range(40)]
    values = [0.0] * 10 + [0.18 * step for step in range(1, 11)] + [1.8] * 20
    corners = power.simplify(times, values, 1e-3)
    assert [time for time, _ in corners] == [0.0, times[9], times[19], times[-1]]


def test_every_sample_lies_within_the_tolerance():
    times = [index * 0.1e-9 for index in range(2000)]
    values = [0.9 + 0.9 * math.tanh((time - 100e-9) / 2e-9) + 0.01 * math.sin(time * 1e9) for time in times]
    corners = power.simplify(times, values, 2e-3)
    assert len(corners) < len(times) / 10
    for time, value in zip(times, values):
        assert abs(interpolate(corners, time) - value) <= 2e-3 + 1e-12


def test_time_must_increase():
    with pytest.raises(ValueError):
        power.simplify([0.0, 1e-9, 1e-9], [0.0, 1.0, 1.0], 1e-3)


def test_pwl_source_reads_as_one_element():
    corners = [(index * 1e-9, index * 0.1) for index in range(10)]
    text = power.pwl_source("vp0", "p0_src", corners)
    lines = text.splitlines()
    assert lines[0] == "vp0 p0_src 0 pwl("
    assert all(line.startswith("+ ") for line in lines[1:])
    numbers = [float(word) for word in " ".join(lines[1:]).split() if word not in "+)"]
    assert numbers[0::2] == pytest.approx([time for time, _ in corners], rel=1e-9)
    assert numbers[1::2] == pytest.approx([value for _, value in corners], abs=1e-6)


def test_waves_drop_a_repeated_timepoint(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0.0 0.0 1.8\n 1e-9 0.5 1.8\n 1e-9 0.5 1.8\n 2e-9 1.0 1.7\n")
    waves = power.read_waves(path)
    assert waves["time"] == [0.0, 1e-9, 2e-9]
    assert waves["v(b)"] == [1.8, 1.8, 1.7]


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a)\n 0.0\n")
    with pytest.raises(power.BenchError):
        power.read_waves(path)


def chain_waves():
    times = [index * 1e-9 for index in range(200)]
    waves = {"time": times}
    for _, _, vector in power.SOURCES:
        waves[vector] = [1.8 * (time > 50e-9) for time in times]
    return waves


def test_sources_cover_every_logic_input():
    text = power.sources_text(chain_waves(), {"t_enable": 10e-6, "t_end": 60e-6})
    assert ".csparam t_enable=1.0000000000e-05" in text
    deck = (ROOT / "benches/power_logic.sp").read_text()
    for name, node, _ in power.SOURCES:
        assert re.search(rf"(?m)^{name} {node} 0 pwl\($", text)
        assert re.search(rf"\b{node}\b", deck), f"the logic deck never uses {node}"


def test_missing_vector_fails():
    waves = chain_waves()
    del waves["v(xmacro.p0)"]
    with pytest.raises(power.BenchError):
        power.sources_text(waves, {})


def test_rises_are_interpolated():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert power.rises(times, [0.0, 1.8, 1.8, 0.0, 0.9], 0.9) == [0.5, 4.0]


def edges(times, rise_times):
    return [1.8 * any(start <= time < start + 100e-9 for start in rise_times) for time in times]


def output_waves(rise_times, delay=0.0):
    times = [index * 1e-9 for index in range(1000)]
    shifted = [time + delay for time in rise_times]
    waves = {"time": times}
    for chain_vector, logic_vector in power.OUTPUTS:
        waves[chain_vector] = waves[logic_vector] = edges(times, shifted)
    return waves


def test_matching_edges_pass():
    assert power.edge_mismatches(output_waves([200e-9, 500e-9]), output_waves([200e-9, 500e-9], 2e-9), 0.9, 0.0) == []


def test_late_or_missing_edges_fail():
    late = power.edge_mismatches(output_waves([200e-9, 500e-9]), output_waves([200e-9, 500e-9], 250e-9), 0.9, 0.0)
    assert len(late) == len(power.OUTPUTS) and "ns away" in late[0]
    missing = power.edge_mismatches(output_waves([200e-9, 500e-9]), output_waves([200e-9]), 0.9, 0.0)
    assert "rose 1 times, against 2" in missing[0]


def test_edges_before_the_start_are_left_out():
    chain = output_waves([20e-9, 500e-9])
    logic = output_waves([250e-9, 500e-9])
    assert power.edge_mismatches(chain, logic, 0.9, 0.0)
    assert power.edge_mismatches(chain, logic, 0.9, 300e-9) == []


def test_deck_takes_the_corner_after_its_title():
    header = "* corner\n.temp 27\n.param vdd=1.8\n"
    text = power.deck_text(ROOT / "benches/power_chain.sp", header, "* cells\n")
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches/power_chain.sp").read_text().splitlines()[0]
    assert lines[1:4] == header.splitlines()
    assert "$ROOT" not in text
    assert text.index("* cells") < text.index("xmacro ")


def test_both_decks_are_plain_ngspice():
    for name in ("power_chain.sp", "power_logic.sp"):
        text = (ROOT / "benches" / name).read_text()
        assert not text.startswith(("*", ".")), f"{name} has no title line"
        assert text.rstrip().endswith(".end")
        assert "rusage all" in text


def test_logic_deck_reads_every_result(tmp_path):
    deck = (ROOT / "benches/power_logic.sp").read_text()
    chain = (ROOT / "benches/power_chain.sp").read_text()
    for name in power.RESULTS:
        assert f'echo "{name} = $&{name}"' in deck
        assert f'echo "{name} = $&{name}"' in chain
    for name in power.TIMES:
        assert f'echo "{name} = $&{name}"' in chain


def test_cells_missing_from_the_netlist(tmp_path, monkeypatch):
    mapped = tmp_path / "logic.spice"
    mapped.write_text("x1 a b vss vss vdd vdd y sky130_fd_sc_hd__nand2_1\nx2 y vss vss vdd vdd z sky130_fd_sc_hd__inv_1\n")
    monkeypatch.setattr(power, "MAPPED_LOGIC", mapped)
    netlist = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n"
    assert power.missing_cells(netlist) == ["sky130_fd_sc_hd__inv_1"]


def test_cost_from_rusage():
    log = "Transient timepoints = 57605\nAccepted timepoints = 57000\nTransient analysis time = 860.4\n"
    assert power.cost(log) == "57605 timepoints, 860 s of analysis"
    assert power.cost("no rusage") == "no rusage in the log"
