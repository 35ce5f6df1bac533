"""Test of the d_cosim view of the logic, on ideal sources."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# trim_in 1000001, and in every conversion three rises of p0 ending in state 3
# (taps 01101), which decodes to 10 x 3 + 3 - 10 = 23. Counting falls would give
# 13 and counting each rise twice 53.
DECK = """d_cosim view of begonia_logic on ideal sources
.param vdd=1.8
.include {logic}
vdd vdd 0 1.8
vhost host 0 pwl(0 0 0.5u 1.8)
vclk clk 0 pulse(0 1.8 0.5u 1n 1n 124n 250n)
ven en 0 pwl(0 0 1u 0 1.001u 1.8)
vlo lo 0 0

* both comparators fire 300 ns after the ramp is released
rdelay ramp_rst ramp_late 300k
cdelay ramp_late 0 1p
btinp tinp 0 V = v(ramp_late) < 0.9 ? 1.8 : 0
btinn tinn 0 V = v(ramp_late) < 0.9 ? 1.8 : 0

* p0 rises as ramp_late falls through 1.6, 1.4 and 1.2 V and stays high to the
* capture; its rises on the way back up come while ring_rst is high
bp0 p0_src 0 V = (v(ramp_late) < 1.6 && v(ramp_late) > 1.5) || (v(ramp_late) < 1.4 && v(ramp_late) > 1.3)
+ || v(ramp_late) < 1.2 ? 1.8 : 0

* give p0 real edges, so that a bridge with a band sees it pass through the band
rp0 p0_src p0 1k
cp0 p0 0 1p

xlogic clk en lo host lo lo lo lo lo host lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo host host lo p0 tinp tinn lo
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst vdd 0 begonia_logic

.control
tran 2n 24u
meas tran done_at when v(done)=0.9 rise=1
{values}
.endc
.end
"""
BUSES = {"z": 12, "x": 13, "s": 12, "tr": 7}


def value_lines():
    lines = []
    for name, width in BUSES.items():
        terms = " + ".join(f"(v({name}{bit}) gt 0.9) * {2 ** bit}" for bit in range(width))
        lines.append(f"let {name}_all = {terms}")
        lines.append(f"let {name}_code = {name}_all[length({name}_all)-1]")
        lines.append(f"print {name}_code")
    lines.append("let timed_out_v = v(timed_out)[length(z_all)-1]")
    lines.append("print timed_out_v")
    return "\n".join(lines)


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


@pytest.fixture(scope="module")
def compiled_logic():
    vvp = ROOT / "build" / "rtl" / "begonia_logic.vvp"
    print("building the logic with make logic")
    built = subprocess.run(["make", "-s", "-C", str(ROOT), "logic"], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    assert vvp.is_file()
    return vvp


def run_deck(workdir, logic_text):
    """Run the deck on one text of the logic's d_cosim view and return its figures."""
    logic = workdir / "logic_cosim.sp"
    logic.write_text(logic_text.replace("$ROOT", str(ROOT)))
    deck = workdir / "deck.sp"
    deck.write_text(DECK.format(logic=logic, values=value_lines()))
    print("running ngspice on", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600, cwd=workdir)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = figures(result.stdout)
    print({name: found.get(name) for name in ("done_at", "z_code", "x_code", "s_code", "tr_code")})
    return found


@pytest.fixture(scope="module")
def cosim(compiled_logic, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("cosim"), (ROOT / "spice" / "logic_cosim.sp").read_text())


def test_cosim_reading_completes(cosim):
    for name in ("done_at", "z_code", "x_code", "s_code", "tr_code", "timed_out_v"):
        assert name in cosim, f"{name} missing from the ngspice output"
    assert 10e-6 < cosim["done_at"] < 24e-6
    assert cosim["timed_out_v"] == 0


def test_cosim_counts_p0_rises(cosim):
    # a reversed phase bus would decode to another count or time out, and a
    # counter left uncleared would carry the rises between conversions into X
    assert cosim["z_code"] == 23
    assert cosim["x_code"] == 0
    assert cosim["s_code"] == 0
    assert cosim["tr_code"] == 65


def test_banded_bridge_counts_twice(compiled_logic, tmp_path):
    # p0 passing 0 to x to 1 clocks the counter twice on every rise
    text = (ROOT / "spice" / "logic_cosim.sp").read_text()
    single = "adc_bridge(in_low={vdd/2} in_high={vdd/2}"
    assert text.count(single) == 1
    banded = run_deck(tmp_path, text.replace(single, "adc_bridge(in_low={vdd/3} in_high={2*vdd/3}"))
    assert banded["z_code"] == 53


def subckt_pins(text, name):
    """Pins of one .subckt, with its continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", joined, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {name}"
    return match.group(1).split()


def test_cosim_pins_follow_rtl_ports():
    # the mapped netlist of the power bench takes its pins from the same order
    rtl = (ROOT / "rtl" / "begonia_logic.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(?:signed\s+)?(?:\[(\d+):0\]\s*)?(\w+)", rtl, re.MULTILINE)
    expected = [name if not top else f"{name}{bit}" for _, top, name in ports
                for bit in (reversed(range(int(top) + 1)) if top else [0])]
    pins = subckt_pins((ROOT / "spice" / "logic_cosim.sp").read_text(), "begonia_logic")
    assert pins == expected + ["vdd", "vss"]
