#!/usr/bin/env python3
"""Logic benches in Icarus."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("period_counter.sv", "count_decode.sv", "sequencer.sv", "begonia_logic.sv")]
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
MODEL_BENCH = ROOT / "benches" / "logic" / "model_tb.sv"
HARNESS = ROOT / "benches" / "logic" / "model_harness.svh"
MODEL = ROOT / "model" / "begonia_model.sv"
MODEL_PARAMS = ROOT / "model" / "params_tt.json"
CONSTANTS = ROOT / "benches" / "constants.json"
MODEL_SUMMARY = re.compile(r"^logic_model_tb: (\S+) readings, (\S+) searches, (\S+) checks, (\S+) failures$",
                           re.MULTILINE)
MODEL_VERDICT = re.compile(r"^logic_model_tb: (PASS|FAIL)$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^logic_reset_tb: (\d+) samples, (\d+) unknown output bits, "
                           r"(\d+) samples with pd low while en was low$", re.MULTILINE)


class BenchError(Exception):
    """A bench that did not run to its summary."""


def simulate(bench, work, extra_sources=(), plusargs=()):
    """Compile the logic with one bench and return what it printed."""
    compiled = work / (bench.stem + ".vvp")
    print(f"logic: compiling {bench.name}", flush=True)
    sources = [*map(str, RTL), *map(str, extra_sources), str(bench)]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(HARNESS.parent), "-o", str(compiled), *sources],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"{bench.name} did not compile: {built.stderr.strip()}")
    print(f"logic: running {bench.name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True, timeout=600)
    (work / (bench.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{bench.name} stopped with code {result.returncode}")
    return result.stdout


def reset_figures(text):
    """Unknown output bits and pd faults from the reset bench's summary."""
    found = RESET_SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError("the reset bench printed no single summary")
    samples, unknown, pd_low = (int(value) for value in found[0])
    if samples < 100:
        raise BenchError(f"the reset bench took only {samples} samples")
    return unknown, pd_low


def model_lines(params):
    """The model's parameter file, one "name temperature value" line a figure."""
    temperatures = params.get("temperatures") if isinstance(params, dict) else None
    if not temperatures:
        raise BenchError("the model parameters hold no temperatures")
    lines = []
    for entry in temperatures:
        temp = entry.get("temp_c")
        if not isinstance(temp, (int, float)):
            raise BenchError("a set of model parameters has no temperature")
        for name, value in entry.items():
            if name == "temp_c":
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"model parameter {name} at {temp} C is not a number")
            lines.append(f"{name} {temp!r} {value!r}")
    return "\n".join(lines) + "\n"


def model_figures(text):
    """Readings, searches and failures from the model bench's summary."""
    found = MODEL_SUMMARY.findall(text)
    if len(found) != 1:
        raise BenchError("the model bench printed no single summary")
    try:
        readings, searches, checks, failures = (int(value) for value in found[0])
    except ValueError:
        raise BenchError(f"garbled model bench summary: {found[0]}") from None
    verdicts = MODEL_VERDICT.findall(text)
    if len(verdicts) != 1 or (verdicts[0] == "PASS") != (failures == 0):
        raise BenchError(f"the model bench's verdict {verdicts} disagrees with {failures} failures")
    if readings < 10 or searches < 1:
        raise BenchError(f"the model bench took only {readings} readings and {searches} searches")
    return readings, searches, checks, failures


def run_model_bench(work):
    """Write the model's parameters, run the bench and return its failures."""
    try:
        params = json.loads(MODEL_PARAMS.read_text())
        constants = json.loads(CONSTANTS.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the model's inputs: {error}") from None
    if not all(isinstance(constants.get(key), (int, float)) for key in ("a_c", "b_c")):
        raise BenchError(f"{CONSTANTS.name} has no A and B")
    params_file = work / "model_params.txt"
    params_file.write_text(model_lines(params))
    plusargs = [f"+model_params={params_file}", f"+a_c={constants['a_c']!r}", f"+b_c={constants['b_c']!r}"]
    text = simulate(MODEL_BENCH, work, extra_sources=[MODEL], plusargs=plusargs)
    for line in text.splitlines():
        if line.startswith("logic_model_tb: "):
            print(line, flush=True)
    readings, searches, checks, failures = model_figures(text)
    print(f"logic: {readings} readings, {searches} searches, {checks} checks around the model")
    return failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknown, pd_low = reset_figures(simulate(RESET_BENCH, work))
        failures = run_model_bench(work)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"pd_low_while_off = {pd_low}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
