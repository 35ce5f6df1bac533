"""Macro wiring bench."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wiring  # noqa: E402

RTL = """
module top (
    input  logic       clk,
    input  logic [1:0] word,
    input  logic       tap,
    output logic       done
);
endmodule
"""

MACRO = """
* two blocks
.subckt macro clk word1 word0 done vdd vss
xlogic clk {word1} {word0}
+ tap done vdd vss top
xana tap vdd vss analog
.ends macro
"""


def unreached(word1="word1", word0="word0"):
    pins = wiring.logic_pins(RTL)
    ports, instances = wiring.macro_wiring(MACRO.format(word1=word1, word0=word0), "macro")
    return wiring.unreached_inputs(pins, ports, instances, "top")


def test_pins_follow_the_rtl_most_significant_first():
    names = [name for name, _ in wiring.logic_pins(RTL)]
    assert names == ["clk", "word1", "word0", "tap", "done", "vdd", "vss"]


def test_ports_and_block_outputs_reach():
    assert unreached() == []


def test_supply_ties_are_counted():
    found = unreached(word1="vss", word0="vdd")
    assert [pin for pin, _ in found] == ["word1", "word0"]


def test_a_net_of_the_logic_alone_is_counted():
    assert [pin for pin, _ in unreached(word0="stray")] == ["word0"]


def test_a_short_instance_cannot_be_read():
    pins = wiring.logic_pins(RTL)
    ports, instances = wiring.macro_wiring(MACRO.format(word1="word1", word0="word0").replace(" tap done", " done"),
                                           "macro")
    with pytest.raises(wiring.BenchError):
        wiring.unreached_inputs(pins, ports, instances, "top")


def test_a_missing_definition_cannot_be_read():
    with pytest.raises(wiring.BenchError):
        wiring.macro_wiring(MACRO, "other")


def test_the_shipped_macro_reads():
    pins = wiring.logic_pins((ROOT / "rtl" / "begonia_logic.sv").read_text())
    ports, instances = wiring.macro_wiring((ROOT / "spice" / "begonia_macro.sp").read_text(), "begonia_macro")
    wiring.unreached_inputs(pins, ports, instances, "begonia_logic")
