#!/usr/bin/env python3
"""Code steps across zero."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402
from inaccuracy import SPICEINIT, with_root  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PROBE_V = -0.1
PER_LSB = 4
LSB_FIGURES = ("lsb_failures", "timeout_seen", "lsb_mv", "tau_ns", "slope_v_us", "n_offset", "x_probe",
               "conversion_us", "end_us")
SWEEP_FIGURES = ("sweep_failures", "sweep_timeouts", "end_us")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|has already run", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A simulation that did not give its figures."""


def step_lsb(index, count=readout.STEP_COUNT):
    """Input of step index (0 first) in LSB, the steps centred on zero."""
    return (index + 0.5 - count / 2) / PER_LSB


def sweep_end_s(lsb_figures, count=readout.STEP_COUNT):
    """Transient length that allows each reading twice its expected time."""
    reading_us = 3 * lsb_figures["conversion_us"] + 1.0
    return (lsb_figures["end_us"] + 2 * count * reading_us) * 1e-6


def deck_text(header, netlist, control, parameters):
    """A run of the steps circuit with one control section and its parameters."""
    values = [f".param {name}={value:.6g}" for name, value in parameters.items()]
    values += [f".csparam {name}={{{name}}}" for name in parameters]
    parts = [
        "begonia-therm VTC input stepped across zero",
        header,
        netlist,
        with_root(ROOT / "benches/steps.inc"),
        *values,
        with_root(ROOT / control),
        ".end",
    ]
    return "\n".join(parts) + "\n"


def run_deck(folder, deck, names):
    """Run one deck in its own ngspice process and return the figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    # the included netlists find the project through ROOT
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}, exit {result.returncode}")
    # stderr first, where the solver reports what stopped a run
    errors = [line for line in (result.stderr + result.stdout).splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"ngspice in {folder} printed: {errors[0].strip()}")
    return readout.parse_figures(log, names)


def cost(folder):
    """Timepoints and analysis seconds from the rusage of a run's log."""
    text = (folder / "run.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.]+)", text)
    return (int(points.group(1)) if points else -1, float(seconds.group(1)) if seconds else -1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--readings", type=int, default=readout.STEP_COUNT,
                        help="readings of the sweep, fewer only while designing")
    count = parser.parse_args().readings
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])

        # LSB from one reading far from zero
        print(f"steps: reading at {PROBE_V * 1e3:g} mV for the LSB", flush=True)
        deck = deck_text(header, netlist, "benches/steps_lsb.inc", {"diff_start": PROBE_V, "diff_step": 0})
        probe = run_deck(work / "lsb", deck, LSB_FIGURES)
        if probe["lsb_failures"] != 0 or probe["timeout_seen"] != 0:
            raise BenchError("the reading for the LSB did not complete")
        if not 0.1 < probe["lsb_mv"] < 10:
            raise BenchError(f"the LSB of {probe['lsb_mv']} mV is implausible")
        timepoints, seconds = cost(work / "lsb")
        print(f"steps: LSB {probe['lsb_mv']:.4f} mV from {probe['slope_v_us']:.4f} V/us and {probe['tau_ns']:.4f} ns,"
              f" X {probe['x_probe']:g}, N {probe['n_offset']:.3f}, {timepoints} timepoints, {seconds:.1f} s", flush=True)

        # sweep in quarter-LSB steps, in a second process
        lsb_v = probe["lsb_mv"] * 1e-3
        parameters = {
            "diff_start": step_lsb(0, count) * lsb_v,
            "diff_step": lsb_v / PER_LSB,
            "sweep_readings": count,
            "sweep_end": sweep_end_s(probe, count),
        }
        print(f"steps: sweep of {count} readings", flush=True)
        deck = deck_text(header, netlist, "benches/steps_sweep.inc", parameters)
        names = SWEEP_FIGURES + tuple(f"x_step_{index}" for index in range(1, count + 1))
        sweep = run_deck(work / "sweep", deck, names)
        if sweep["sweep_failures"] != 0:
            raise BenchError(f"{sweep['sweep_failures']:g} of {count} readings of the sweep did not finish")
        if sweep["sweep_timeouts"] != 0:
            raise BenchError(f"{sweep['sweep_timeouts']:g} readings of the sweep timed out")
        codes = readout.step_codes(sweep, count)
        for index, code in enumerate(codes):
            print(f"steps: step {index + 1} at {step_lsb(index, count):+.3f} LSB reads X = {code}")
        result = readout.step_analysis(codes, PER_LSB)
        timepoints, seconds = cost(work / "sweep")
        print(f"steps: sweep {timepoints} timepoints, {seconds:.1f} s", flush=True)
    except (KeyError, OSError, ValueError, BenchError, readout.ReadoutError) as error_text:
        print(f"steps: {error_text}", file=sys.stderr)
        return 1
    print(f"lsb_mv = {probe['lsb_mv']:.4f}")
    print(f"tau_ns = {probe['tau_ns']:.4f}")
    print(f"n_offset = {probe['n_offset']:.4f}")
    for index, code in enumerate(codes):
        print(f"x_step_{index + 1} = {code}")
    print(f"reversals = {result['reversals']}")
    print(f"missing_codes = {result['missing_codes']}")
    print(f"code0_width_lsb = {result['code0_width_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
