"""Steps bench: decks, sweep and failures."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import readout  # noqa: E402
import steps  # noqa: E402

HEADER = "* corner\n.temp 27\n.param vdd=1.8\n"
PROBE = {"lsb_failures": 0, "timeout_seen": 0, "lsb_mv": 1.25, "tau_ns": 3.5, "slope_v_us": 0.35,
         "n_offset": 2.5, "x_probe": -80, "conversion_us": 3.0, "end_us": 20.0}


def ideal_codes(count, width0=1.0):
    """Codes of a converter whose code 0 is width0 LSB wide, at the bench's steps."""
    codes = []
    for index in range(count):
        position = steps.step_lsb(index, count)
        half = width0 / 2
        if abs(position) < half:
            codes.append(0)
        elif position > 0:
            codes.append(int((position - half) // 1) + 1)
        else:
            codes.append(-int((-position - half) // 1) - 1)
    return codes


def test_steps_span_the_range_in_quarter_lsb():
    positions = [steps.step_lsb(index) for index in range(readout.STEP_COUNT)]
    assert len(positions) == 44
    assert positions[0] == pytest.approx(-5.375)
    assert positions[-1] == pytest.approx(5.375)
    assert all(after - before == pytest.approx(0.25) for before, after in zip(positions, positions[1:]))
    assert sum(positions) == pytest.approx(0.0)


def test_short_sweep_keeps_quarter_lsb_about_zero():
    assert [steps.step_lsb(index, 4) for index in range(4)] == [-0.375, -0.125, 0.125, 0.375]


def test_ideal_sweep_of_the_bench_passes():
    result = readout.step_analysis(ideal_codes(readout.STEP_COUNT))
    assert result == {"reversals": 0, "missing_codes": 0, "code0_width_lsb": 1.0}


def test_narrow_code0_shows_in_its_width():
    result = readout.step_analysis(ideal_codes(readout.STEP_COUNT, width0=0.6))
    assert result["code0_width_lsb"] == 0.5
    assert result["missing_codes"] == 0


def test_sweep_deck_sets_its_parameters_after_the_circuit():
    parameters = {"diff_start": -0.0067, "diff_step": 0.0003, "sweep_readings": 44, "sweep_end": 9e-4}
    deck = steps.deck_text(HEADER, "* cells\n", "benches/steps_sweep.inc", parameters)
    lines = deck.splitlines()
    assert lines[0] == "begonia-therm VTC input stepped across zero"
    assert lines[-1] == ".end"
    assert "$ROOT" not in deck
    assert f'sim_args=["{ROOT}/build/rtl/begonia_logic.vvp"]' in deck
    assert ".param diff_start=-0.0067" in lines and ".csparam sweep_readings={sweep_readings}" in lines
    assert lines.index(".param diff_step=0.0003") > lines.index("xlogic clk en start lo lo lo lo lo lo lo lo")
    assert lines.index(".param sweep_end=0.0009") < lines.index(".control")
    assert deck.count(".control") == 1 and "tran 50n $&sweep_end uic" in deck


def test_lsb_deck_holds_its_input_for_one_reading():
    deck = steps.deck_text(HEADER, "* cells\n", "benches/steps_lsb.inc", {"diff_start": -0.1, "diff_step": 0})
    assert ".param diff_start=-0.1" in deck and ".param diff_step=0" in deck
    assert "steps: reading for the LSB" in deck
    assert "x_step_" not in deck


def test_sweep_length_allows_twice_the_expected_readings():
    end = steps.sweep_end_s(PROBE, 44)
    assert end == pytest.approx((20.0 + 2 * 44 * 10.0) * 1e-6)


def fake_ngspice(monkeypatch, stdout, returncode=0, stderr=""):
    def run(command, cwd, **options):
        assert command == ["ngspice", "-b", "run.sp"]
        assert options["env"]["ROOT"] == str(steps.ROOT)
        return subprocess.CompletedProcess(command, returncode, stdout, stderr)
    monkeypatch.setattr(steps.subprocess, "run", run)


def test_run_deck_returns_the_figures(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "lsb_mv = 1.25\ntau_ns = 3.5\n")
    assert steps.run_deck(tmp_path / "lsb", "deck\n", ("lsb_mv", "tau_ns")) == {"lsb_mv": 1.25, "tau_ns": 3.5}
    assert (tmp_path / "lsb/run.sp").read_text() == "deck\n"
    assert (tmp_path / "lsb/run.log").exists()


@pytest.mark.parametrize("stdout, returncode", [
    ("lsb_mv = 1.25\n", 1),
    ("Error: This VVP simulation has already run and can not be reused\nlsb_mv = 1.25\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-05\nlsb_mv = 1.25\n", 0),
])
def test_run_deck_fails_on_a_failed_simulation(tmp_path, monkeypatch, stdout, returncode):
    fake_ngspice(monkeypatch, stdout, returncode)
    with pytest.raises(steps.BenchError):
        steps.run_deck(tmp_path, "deck\n", ("lsb_mv",))


def test_run_deck_names_the_solver_error_before_its_follow_on(tmp_path, monkeypatch):
    stdout = "Error: measure  t_done  when(WHEN) : out of interval\nx_step_1 = 0.5\n"
    stderr = "doAnalyses: TRAN:  Timestep too small; time = 7.6755e-05, timestep = 6.25e-20: cause unrecorded.\n"
    fake_ngspice(monkeypatch, stdout, stderr=stderr)
    with pytest.raises(steps.BenchError, match="Timestep too small"):
        steps.run_deck(tmp_path, "deck\n", ("x_step_1",))


def test_run_deck_fails_on_a_missing_figure(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "lsb_mv = 1.25\n")
    with pytest.raises(readout.ReadoutError, match="tau_ns"):
        steps.run_deck(tmp_path, "deck\n", ("lsb_mv", "tau_ns"))


def sweep_figures(codes, **changes):
    figures = {"sweep_failures": 0, "sweep_timeouts": 0, "end_us": 460.0}
    figures.update({f"x_step_{index + 1}": float(code) for index, code in enumerate(codes)})
    figures.update(changes)
    return figures


def run_main(tmp_path, monkeypatch, probe, sweep):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["steps.py"])
    decks = []

    def run_deck(folder, deck, names):
        decks.append(deck)
        figures = probe if folder.name == "lsb" else sweep
        return {name: figures[name] for name in names}

    monkeypatch.setattr(steps, "run_deck", run_deck)
    monkeypatch.setattr(steps, "cost", lambda folder: (1000, 10.0))
    return steps.main(), decks


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    status, decks = run_main(tmp_path, monkeypatch, PROBE, sweep_figures(ideal_codes(44)))
    assert status == 0
    figures = readout.parse_figures(capsys.readouterr().out, ("lsb_mv", "reversals", "missing_codes",
                                                              "code0_width_lsb", "x_step_44"))
    assert figures == {"lsb_mv": 1.25, "reversals": 0, "missing_codes": 0, "code0_width_lsb": 1.0, "x_step_44": 5}
    # the sweep steps by a quarter of the measured LSB
    assert ".param diff_step=0.0003125" in decks[1]
    assert ".param diff_start=-0.00671875" in decks[1]


@pytest.mark.parametrize("probe, sweep", [
    ({**PROBE, "lsb_failures": 1}, sweep_figures(ideal_codes(44))),
    ({**PROBE, "timeout_seen": 1}, sweep_figures(ideal_codes(44))),
    ({**PROBE, "lsb_mv": 0.0}, sweep_figures(ideal_codes(44))),
    (PROBE, sweep_figures(ideal_codes(44), sweep_failures=3)),
    (PROBE, sweep_figures(ideal_codes(44), sweep_timeouts=1)),
    (PROBE, sweep_figures(ideal_codes(44), x_step_9=0.5)),
])
def test_main_fails_without_figures(tmp_path, monkeypatch, capsys, probe, sweep):
    status, _ = run_main(tmp_path, monkeypatch, probe, sweep)
    output = capsys.readouterr()
    assert status == 1
    assert "reversals" not in output.out and "missing_codes" not in output.out
    assert output.err.startswith("steps: ")
