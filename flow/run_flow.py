#!/usr/bin/env python3
"""Logic through the sky130hd flow, timed at the slow and fast corners."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "begonia_logic"
LIBRARY_IN_KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# The supply runs from 1.62 to 1.98 V and the die from -40 to 125 C.
CORNERS = {
    "slow_cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "slow_hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast_cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "fast_hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}


class FlowError(Exception):
    """A flow step that did not give its result."""


def run_flow(work):
    """Run the stock flow from synthesis to the final layout."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    log = work / "flow.log"
    print(f"flow: synthesis to routing, log in {log}", flush=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"PROJECT_ROOT={ROOT}", f"WORK_HOME={work / 'orfs'}"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with code {result.returncode}, see {log}")
    results = work / "orfs/results/sky130hd" / DESIGN / "base"
    for name in ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    return results, work / "orfs/reports/sky130hd" / DESIGN / "base"


def route_markers(reports):
    """Count the detailed router's DRC markers."""
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError("the router wrote no DRC report")
    return sum(1 for line in drc.read_text().splitlines() if line.startswith("violation type"))


def antenna_violations(text):
    """Net and pin antenna violations from check_antennas."""
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("the antenna check gave no single count")
    return int(nets[0]) + int(pins[0])


def library_folder():
    """The kit's Liberty folder under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / LIBRARY_IN_KIT


def sta_script(results, library):
    """OpenROAD commands that extract the routed layout and time it with one library.

    Extraction runs in the same session, because names with brackets (the CTS
    buffers of phase[0]) do not survive a SPEF written and read back.
    """
    rules = Path(os.environ.get("FLOW_HOME", "")) / "platforms/sky130hd/rcx_patterns.rules"
    lines = [
        f"read_liberty {library_folder() / library}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {results / '6_final.sdc'}",
        "set_propagated_clock [all_clocks]",
        "define_process_corner -ext_model_index 0 X",
        f"extract_parasitics -ext_model_file {rules}",
        'puts "corner setup"',
        "report_worst_slack -max -digits 4",
        'puts "corner hold"',
        "report_worst_slack -min -digits 4",
        "check_antennas",
    ]
    return "\n".join(lines) + "\n"


def time_corners(work, results):
    """Setup and hold slack in ns at every corner, and the antenna violations."""
    slacks = {}
    antennas = []
    for corner, library in CORNERS.items():
        script = work / f"sta_{corner}.tcl"
        script.write_text(sta_script(results, library))
        print(f"flow: timing the routed layout at {corner}", flush=True)
        result = subprocess.run(["openroad", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True)
        (work / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowError(f"openroad stopped with code {result.returncode} at {corner}")
        for tag, value in parse_slacks(result.stdout).items():
            slacks[(tag, corner)] = value
        antennas.append(antenna_violations(result.stdout))
    return slacks, max(antennas)


def parse_slacks(text):
    """Setup and hold slack from one timing run's output."""
    slacks = {}
    pattern = r"^corner (setup|hold)\s*\nworst slack (max|min) (\S+)\s*$"
    for tag, kind, value in re.findall(pattern, text, flags=re.MULTILINE):
        if kind != {"setup": "max", "hold": "min"}[tag]:
            raise FlowError(f"{tag} reported as {kind}")
        try:
            slacks[tag] = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack {value}") from None
    missing = [tag for tag in ("setup", "hold") if tag not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    if "STA-1650" in text or "STA-1648" in text:
        raise FlowError("parasitics did not match the netlist")
    return slacks


def worst(slacks, tag):
    """Smallest slack of one kind over the corners."""
    values = [value for (kind, _), value in slacks.items() if kind == tag]
    if not values:
        raise FlowError(f"no {tag} slack")
    return min(values)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        results, reports = run_flow(work)
        markers = route_markers(reports)
        slacks, antennas = time_corners(work, results)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (tag, corner), value in sorted(slacks.items()):
        print(f"{tag}_slack_{corner}_ns = {value:.4f}")
    print(f"route_drc_markers = {markers}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"violations = {markers + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
