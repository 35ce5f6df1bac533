#!/usr/bin/env python3
"""Standby current and energy a reading."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import readout  # noqa: E402
from inaccuracy import ROOT, SPICEINIT, with_root  # noqa: E402

CHAIN_DECK = ROOT / "benches/power_chain.sp"
LOGIC_DECK = ROOT / "benches/power_logic.sp"
MAPPED_LOGIC = ROOT / "build/logic/begonia_logic.spice"
RESULTS = ("done_seen", "timeout_seen", "done_us", "z_count", "x_count", "s_count", "standby_na", "energy_nj")
COUNTS = ("z_count", "x_count", "s_count")
TIMES = ("t_enable", "t_standby")

# source of the logic deck, its node, and the chain vector it replays
SOURCES = [
    ("vsup", "vdd", "v(vdd)"),
    ("vclk", "clk_src", "v(clk)"),
    ("ven", "en_src", "v(en)"),
    ("vlo", "lo_src", "v(lo)"),
    *[(f"vti{bit}", f"trim_in{bit}_src", f"v(trim_in{bit})") for bit in range(6, -1, -1)],
    *[(f"vp{bit}", f"p{bit}_src", f"v(xmacro.p{bit})") for bit in range(4, -1, -1)],
    ("vtinp", "tinp_src", "v(xmacro.tinp)"),
    ("vtinn", "tinn_src", "v(xmacro.tinn)"),
    ("vsign", "sign_src", "v(xmacro.sign)"),
]

# logic outputs whose edges must agree, as the chain and the logic deck name them
OUTPUTS = [(f"v(xmacro.{name})", f"v({name})") for name in ("track", "ramp_rst", "zero", "mode_x", "mode_s", "ring_rst")]
OUTPUTS.append(("v(done)", "v(done)"))

# An edge of the kit cells may trail the same edge of d_cosim by the cells'
# own delay, but never by a clk cycle.
EDGE_SLACK = 20e-9
PWL_TOLERANCE = 2e-3


class BenchError(Exception):
    """A run that gives no figure."""


def simplify(times, values, tolerance):
    """Return the corners of a PWL within tolerance of every sample.

    Each segment runs from one sample to a later one, and is cut at the last
    sample whose chord keeps every sample between within the tolerance.
    """
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    if not times:
        return []
    corners = [(times[0], values[0])]
    anchor = 0
    low, high = float("-inf"), float("inf")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise ValueError(f"time does not increase at sample {index}")
        span = times[index] - times[anchor]
        slope = (values[index] - values[anchor]) / span
        if not low <= slope <= high:
            anchor = index - 1
            corners.append((times[anchor], values[anchor]))
            low, high = float("-inf"), float("inf")
            span = times[index] - times[anchor]
        low = max(low, (values[index] - tolerance - values[anchor]) / span)
        high = min(high, (values[index] + tolerance - values[anchor]) / span)
    if anchor != len(times) - 1:
        corners.append((times[-1], values[-1]))
    return corners


def pwl_source(name, node, corners):
    """One voltage source from node to ground, in continuation lines."""
    pairs = [f"{time:.10e} {value:.6e}" for time, value in corners]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[start:start + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def read_waves(path):
    """Return {vector: [values]} from wrdata's single-scale text."""
    rows = Path(path).read_text().splitlines()
    if not rows:
        raise BenchError(f"{path} is empty")
    names = rows[0].split()
    columns = {name: [] for name in names}
    for row in rows[1:]:
        fields = row.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}: a row has {len(fields)} fields, not {len(names)}")
        # ngspice can repeat a timepoint where a run stops and resumes
        if columns[names[0]] and float(fields[0]) <= columns[names[0]][-1]:
            continue
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def sources_text(waves, times, tolerance=PWL_TOLERANCE):
    """The include file of the logic deck: its recorded sources and times."""
    lines = ["* begonia-therm power: the chain run's logic inputs"]
    for name, value in times.items():
        lines.append(f".csparam {name}={value:.10e}")
    for name, node, vector in SOURCES:
        if vector not in waves:
            raise BenchError(f"the chain run recorded no {vector}")
        lines.append(pwl_source(name, node, simplify(waves["time"], waves[vector], tolerance)))
    return "\n".join(lines) + "\n"


def rises(times, values, threshold):
    """Times at which values cross the threshold going up, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def edge_mismatches(chain, logic, threshold, start):
    """Outputs whose rising edges after start differ in number or by more than the slack."""
    problems = []
    for chain_vector, logic_vector in OUTPUTS:
        expected = [time for time in rises(chain["time"], chain[chain_vector], threshold) if time > start]
        seen = [time for time in rises(logic["time"], logic[logic_vector], threshold) if time > start]
        if len(expected) != len(seen):
            problems.append(f"{logic_vector} rose {len(seen)} times, against {len(expected)} in d_cosim")
            continue
        worst = max((abs(late - early) for early, late in zip(expected, seen)), default=0.0)
        if worst > EDGE_SLACK:
            problems.append(f"{logic_vector} rose up to {worst * 1e9:.1f} ns away from d_cosim")
    return problems


def deck_text(path, header, netlist):
    """A deck of benches/ with the corner and cells after its title line."""
    title, _, body = with_root(path).partition("\n")
    return "\n".join([title, header, netlist, body]) + "\n"


def cost(log):
    """Timepoints and analysis seconds from rusage."""
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", log, re.MULTILINE)
    seconds = re.search(r"^Transient analysis time\s*=\s*(\S+)", log, re.MULTILINE)
    if not points or not seconds:
        return "no rusage in the log"
    return f"{int(points.group(1))} timepoints, {float(seconds.group(1)):.0f} s of analysis"


def run_deck(folder, name, deck):
    """Run one deck in the folder and return its results."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(f"power: running the {name} deck in {folder}", flush=True)
    # the included netlists find the project through ROOT
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on the {name} deck, exit {result.returncode}")
    if "Transient timepoints" not in log:
        raise BenchError(f"the {name} deck did not finish")
    try:
        results = readout.parse_figures(log, RESULTS)
    except readout.ReadoutError as error:
        raise BenchError(f"{name} deck: {error}") from None
    print(f"power: {name} deck took {cost(log)}", flush=True)
    if results["done_seen"] != 1 or results["timeout_seen"] != 0:
        raise BenchError(f"the reading of the {name} deck did not complete")
    print(f"power: {name} deck read Z {results['z_count']:.0f}, X {results['x_count']:.0f}, "
          f"S {results['s_count']:.0f}, done at {results['done_us']:.3f} us", flush=True)
    return results, log


def missing_cells(netlist):
    """Kit cells of the mapped logic that the cells netlist does not define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist))
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", MAPPED_LOGIC.read_text()))
    return sorted(used - defined)


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        # check the cell list before the long runs
        if absent := missing_cells(netlist):
            raise BenchError("the bench's cell list lacks " + ", ".join(absent))

        # run the chain with the logic in d_cosim and record the logic's inputs
        chain, chain_log = run_deck(work, "power_chain", deck_text(CHAIN_DECK, header, netlist))
        times = readout.parse_figures(chain_log, TIMES)
        chain_waves = read_waves(work / "chain_waves.txt")
        times["t_end"] = chain_waves["time"][-1]
        (work / "power_sources.inc").write_text(sources_text(chain_waves, times))

        # replay them into the kit-cell logic
        logic, _ = run_deck(work, "power_logic", deck_text(LOGIC_DECK, header, netlist))

        # check that both decks ran the same reading
        differ = [name for name in COUNTS if logic[name] != chain[name]]
        if differ:
            raise BenchError("the kit-cell logic and d_cosim differ in " + ", ".join(differ))
        logic_waves = read_waves(work / "logic_waves.txt")
        if problems := edge_mismatches(chain_waves, logic_waves, vdd / 2, times["t_enable"]):
            raise BenchError("; ".join(problems))
    except (KeyError, OSError, BenchError, readout.ReadoutError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1

    print(f"standby_analog_na = {chain['standby_na']:.4f}")
    print(f"standby_logic_na = {logic['standby_na']:.4f}")
    print(f"standby_na = {chain['standby_na'] + logic['standby_na']:.4f}")
    print(f"energy_analog_nj = {chain['energy_nj']:.5f}")
    print(f"energy_logic_nj = {logic['energy_nj']:.5f}")
    print(f"energy_nj = {chain['energy_nj'] + logic['energy_nj']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
