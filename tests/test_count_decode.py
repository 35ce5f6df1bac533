"""Tests of the count capture and phase decode, through the RTL and the mapped cells."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "count_decode_tb.sv"
RTL = [ROOT / "rtl" / name for name in ("period_counter.sv", "count_decode.sv", "sequencer.sv", "begonia_logic.sv")]
MAPPED_SPICE = ROOT / "build" / "logic" / "begonia_logic.spice"

# 2001 swept counts, 22 invalid patterns, 4 missed period counts, a good reading and a time-out
READINGS = 2029
SUMMARY = re.compile(r"^count_decode_tb: (\S+) readings, (\S+) checks, (\S+) failures$", re.MULTILINE)
POWER_PINS = {"VGND", "VNB", "VPB", "VPWR"}


class BenchError(Exception):
    """The bench could not be built or run, or printed no clear result."""


def build(sources, output):
    """Compile the bench with iverilog."""
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources]
    print("building:", " ".join(command))
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise BenchError(f"iverilog is missing: {error}") from error
    if result.returncode != 0 or not Path(output).is_file():
        raise BenchError(f"iverilog failed:\n{result.stderr}")


def run(compiled):
    """Run a compiled bench and return what it printed."""
    print("running:", compiled)
    try:
        result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise BenchError(f"vvp is missing: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"vvp failed:\n{result.stderr}")
    return result.stdout


def bench_result(text):
    """Return readings, checks and failures from the bench's last summary."""
    found = SUMMARY.findall(text)
    if not found:
        raise BenchError("no summary line in the bench output")
    try:
        readings, checks, failures = (int(value) for value in found[-1])
    except ValueError as error:
        raise BenchError(f"garbled summary: {found[-1]}") from error
    verdicts = re.findall(r"^count_decode_tb: (PASS|FAIL)$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise BenchError(f"expected one verdict, found {verdicts}")
    if (verdicts[0] == "PASS") != (failures == 0):
        raise BenchError(f"verdict {verdicts[0]} disagrees with {failures} failures")
    return readings, checks, failures


def simulate(sources, workdir):
    compiled = Path(workdir) / "bench.vvp"
    build(list(sources) + [BENCH], compiled)
    text = run(compiled)
    print(text[-600:])
    return bench_result(text)


def mutated(source, old, new, workdir):
    """Copy a source file with one fault planted in it."""
    text = source.read_text()
    if text.count(old) != 1:
        raise BenchError(f"the fault's target is not found once in {source.name}: {old!r}")
    copy = Path(workdir) / source.name
    copy.write_text(text.replace(old, new))
    return copy


def port_widths(rtl_path):
    """Return (direction, name, width) for each port of the RTL top, in declared order."""
    pattern = re.compile(r"^\s*(input|output)\s+logic\s+(?:signed\s+)?(?:\[(\d+):0\]\s*)?(\w+)", re.MULTILINE)
    return [(direction, name, int(top) + 1 if top else 1) for direction, top, name in pattern.findall(rtl_path.read_text())]


def spice_to_verilog(spice_text, kit_spice_text, ports):
    """Write the mapped SPICE netlist back as Verilog of kit cells, to simulate it."""
    orders = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", kit_spice_text, re.MULTILINE | re.IGNORECASE):
        orders[match.group(1)] = match.group(2).split()

    lines = [line for line in spice_text.splitlines() if line and not line.startswith("*")]
    header = lines[0].split()
    assert header[:2] == [".subckt", "begonia_logic"] and header[-2:] == ["vdd", "vss"]
    expected = [name if width == 1 else f"{name}{bit}" for _, name, width in ports for bit in reversed(range(width))]
    if header[2:-2] != expected:
        raise BenchError("the mapped netlist's pins differ from the RTL ports")

    def net(node):
        return {"vss": "1'b0", "vdd": "1'b1"}.get(node, f"\\{node} ")

    declarations = ", ".join(f"{direction} [{width - 1}:0] {name}" for direction, name, width in ports)
    body = [f"module begonia_logic({declarations});"]
    for direction, name, width in ports:
        # a one-bit port and its escaped pin name are the same identifier
        if width == 1:
            continue
        for bit in range(width):
            pin = f"{name}{bit}"
            if direction == "input":
                body.append(f"  wire \\{pin} = {name}[{bit}];")
            else:
                body.append(f"  wire \\{pin} ;")
                body.append(f"  assign {name}[{bit}] = \\{pin} ;")
    for line in lines[1:]:
        fields = line.split()
        if fields[0] == ".ends":
            break
        if fields[0].startswith("rtie_"):
            body.append(f"  assign {net(fields[2])} = {net(fields[1])};")
            continue
        cell, nodes = fields[-1], fields[1:-1]
        pins = orders[cell]
        assert len(pins) == len(nodes), line
        connections = ", ".join(f".{pin}({net(node)})" for pin, node in zip(pins, nodes) if pin not in POWER_PINS)
        body.append(f"  {cell} instance_{fields[0]} ({connections});")
    body.append("endmodule")

    internal = set()
    for line in body:
        internal.update(re.findall(r"\\(\S+) ", line))
    pins = {name if width == 1 else f"{name}{bit}" for _, name, width in ports for bit in range(width)}
    wires = [f"  wire \\{name} ;" for name in sorted(internal - pins)]
    return "\n".join(body[:1] + wires + body[1:]) + "\n"


def test_rtl_bench_passes(tmp_path):
    readings, checks, failures = simulate(RTL, tmp_path)
    assert failures == 0
    assert readings == READINGS
    assert checks > 4 * READINGS


@pytest.mark.parametrize(
    "source, old, new",
    [
        # states 4 and 5 swapped in the decode table
        ("count_decode.sv", "5'b00101: ring_state = 4'd4;", "5'b10101: ring_state = 4'd4;"),
        # ring reset one cycle before the capture
        ("sequencer.sv", "assign ring_rst = ramp_rst;", "assign ring_rst = ramp_rst | both_risen;"),
        # period counter cleared only while the logic is in reset
        ("begonia_logic.sv", ".clear   (ring_rst),", ".clear   (~rst_n),"),
        # sign taken after the time comparator is reset
        ("sequencer.sv", "            sign_held <= sign;", "            sign_held <= 1'b0;"),
    ],
    ids=["decode-table", "early-reset", "uncleared-counter", "lost-sign"],
)
def test_bench_sees_planted_fault(tmp_path, source, old, new):
    sources = [mutated(path, old, new, tmp_path) if path.name == source else path for path in RTL]
    readings, checks, failures = simulate(sources, tmp_path)
    assert failures > 0


def test_mapped_netlist_passes_bench(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    print("building the mapped netlist with make gates")
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "gates"], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    kit_spice = (library / "spice" / "sky130_fd_sc_hd.spice").read_text()
    netlist = tmp_path / "mapped.v"
    netlist.write_text(spice_to_verilog(MAPPED_SPICE.read_text(), kit_spice, port_widths(RTL[-1])))
    models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    compiled = tmp_path / "bench.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(compiled)]
    print("building the mapped bench")
    built = subprocess.run(command + [str(path) for path in models + [netlist, BENCH]], capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stderr[-2000:]
    text = run(compiled)
    print(text[-600:])
    readings, checks, failures = bench_result(text)
    assert failures == 0
    assert readings == READINGS


def test_broken_build_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module count_decode (input logic [7:0] period;\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        build([broken], tmp_path / "broken.vvp")


def test_missing_summary_fails():
    with pytest.raises(BenchError, match="no summary"):
        bench_result("")
    with pytest.raises(BenchError, match="no summary"):
        bench_result("count_decode_tb: sweeping counts 0 to 2000\ncount_decode_tb: PASS\n")


def test_garbled_summary_fails():
    with pytest.raises(BenchError, match="garbled"):
        bench_result("count_decode_tb: 2034 readings, 14x401 checks, 0 failures\ncount_decode_tb: PASS\n")


def test_verdict_must_match_failures():
    summary = "count_decode_tb: 2034 readings, 149401 checks, {} failures\n"
    assert bench_result(summary.format(0) + "count_decode_tb: PASS\n") == (2034, 149401, 0)
    with pytest.raises(BenchError, match="disagrees"):
        bench_result(summary.format(3) + "count_decode_tb: PASS\n")
    with pytest.raises(BenchError, match="disagrees"):
        bench_result(summary.format(0) + "count_decode_tb: FAIL\n")
    with pytest.raises(BenchError, match="one verdict"):
        bench_result(summary.format(0))
