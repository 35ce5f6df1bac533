"""Test of the d_cosim view of the logic, on ideal sources."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# trim_in 1000001, period 3 and phase 01101 (state 3, which decodes to
# 10 x 3 + 3 - 10 = 23)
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

xlogic clk en lo host lo lo lo lo lo host lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo host host lo host host lo host tinp tinn lo
+ x12 x11 x10 x9 x8 x7 x6 x5 x4 x3 x2 x1 x0
+ s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0
+ z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0
+ done tr6 tr5 tr4 tr3 tr2 tr1 tr0 cal_done timed_out
+ pd track ramp_rst zero mode_x mode_s ring_rst read vdd 0 begonia_logic

.control
tran 10n 24u
meas tran done_at when v(done)=0.9 rise=1
meas tran read_at when v(read)=0.9 rise=1
meas tran reset_at when v(ring_rst)=0.9 rise=2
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
def cosim(tmp_path_factory):
    vvp = ROOT / "build" / "rtl" / "begonia_logic.vvp"
    print("building the logic with make logic")
    built = subprocess.run(["make", "-s", "-C", str(ROOT), "logic"], capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    assert vvp.is_file()
    workdir = tmp_path_factory.mktemp("cosim")
    logic = workdir / "logic_cosim.sp"
    logic.write_text((ROOT / "spice" / "logic_cosim.sp").read_text().replace("$ROOT", str(ROOT)))
    deck = workdir / "deck.sp"
    deck.write_text(DECK.format(logic=logic, values=value_lines()))
    print("running ngspice on", deck)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600, cwd=workdir)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = figures(result.stdout)
    print({name: found.get(name) for name in ("done_at", "read_at", "reset_at", "z_code", "x_code", "s_code", "tr_code")})
    return found


def test_cosim_reading_completes(cosim):
    for name in ("done_at", "read_at", "reset_at", "z_code", "x_code", "s_code", "tr_code", "timed_out_v"):
        assert name in cosim, f"{name} missing from the ngspice output"
    assert 10e-6 < cosim["done_at"] < 24e-6
    assert cosim["timed_out_v"] == 0


def test_cosim_bit_order(cosim):
    # a reversed period or phase bus would decode to another count
    assert cosim["z_code"] == 23
    assert cosim["x_code"] == 0
    assert cosim["s_code"] == 0
    assert cosim["tr_code"] == 65


def test_cosim_read_leads_ring_reset(cosim):
    # read opens two cycles of 250 ns before the Z capture resets the ring
    assert cosim["reset_at"] - cosim["read_at"] == pytest.approx(500e-9, abs=20e-9)
