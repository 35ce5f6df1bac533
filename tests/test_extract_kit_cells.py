"""Tests of the kit cell extraction's post-processing."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import extract_kit_cells  # noqa: E402

MAGIC_OUTPUT = """\
* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
C0 Y VPWR 0.12759f
C1 VGND A 0.04768f
.ends
"""


def test_rename_keeps_ports_and_devices():
    body, devices = extract_kit_cells.rename(MAGIC_OUTPUT, "sky130_fd_sc_hd__inv_1", "ext_")
    assert devices == 2
    assert ".subckt ext_inv_1 A VGND VNB VPB VPWR Y" in body
    assert "sky130_fd_sc_hd__inv_1 A" not in body


def test_canonical_order_does_not_depend_on_magic():
    lines = MAGIC_OUTPUT.splitlines()
    swapped = "\n".join(lines[:3] + [lines[4], lines[3], lines[6], lines[5]] + lines[7:]) + "\n"
    first, _ = extract_kit_cells.rename(MAGIC_OUTPUT, "sky130_fd_sc_hd__inv_1", "ext_")
    second, _ = extract_kit_cells.rename(swapped, "sky130_fd_sc_hd__inv_1", "ext_")
    assert first == second
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8" in first
    assert "C0 VGND A 0.04768f" in first


def test_missing_subckt_fails():
    with pytest.raises(SystemExit):
        extract_kit_cells.rename(MAGIC_OUTPUT, "sky130_fd_sc_hd__inv_2", "ext_")


def test_garbled_line_fails():
    garbled = MAGIC_OUTPUT.replace("C1 VGND A 0.04768f", "R1 VGND A 10")
    with pytest.raises(SystemExit):
        extract_kit_cells.rename(garbled, "sky130_fd_sc_hd__inv_1", "ext_")
