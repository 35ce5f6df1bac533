#!/usr/bin/env python3
"""Logic benches in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("period_counter.sv", "count_decode.sv", "sequencer.sv", "begonia_logic.sv")]
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"
RESET_SUMMARY = re.compile(r"^logic_reset_tb: (\d+) samples, (\d+) unknown output bits, "
                           r"(\d+) samples with pd low while en was low$", re.MULTILINE)


class BenchError(Exception):
    """A bench that did not run to its summary."""


def simulate(bench, work):
    """Compile the logic with one bench and return what it printed."""
    compiled = work / (bench.stem + ".vvp")
    print(f"logic: compiling {bench.name}", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, RTL), str(bench)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"{bench.name} did not compile: {built.stderr.strip()}")
    print(f"logic: running {bench.name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=600)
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


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        unknown, pd_low = reset_figures(simulate(RESET_BENCH, work))
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"pd_low_while_off = {pd_low}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
