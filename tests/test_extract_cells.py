import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_spice  # noqa: E402
import extract_cells  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

EXTRACTED = """* NGSPICE file created from sky130_fd_sc_hd__and2_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__and2_1 X A B VGND VNB VPB VPWR
X0 a_59_75# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 X a_59_75# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
C0 A B 0.0123f
.ends
"""

PINS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]


def small():
    return json.loads((CASES / "ctrl_small.json").read_text())


def test_used_cells_are_sorted_and_skip_physical_only():
    design = small()
    design["modules"]["small"]["cells"]["tap"] = {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}}
    assert extract_cells.used_cells(design) == [
        "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"]


def test_foreign_cell_fails():
    design = small()
    design["modules"]["small"]["cells"]["odd"] = {"type": "nokit_inv", "connections": {}}
    with pytest.raises(ctrl_spice.NetlistError):
        extract_cells.used_cells(design)


def test_rename_takes_the_kit_pin_order():
    text = extract_cells.rename(EXTRACTED, "sky130_fd_sc_hd__and2_1", PINS)
    assert text.splitlines()[0] == ".subckt sc_and2_1 A B VGND VNB VPB VPWR X"
    assert text.rstrip().endswith(".ends sc_and2_1")
    assert "C0 A B 0.0123f" in text


def test_rename_refuses_other_pins_or_an_empty_cell():
    with pytest.raises(ctrl_spice.NetlistError):
        extract_cells.rename(EXTRACTED, "sky130_fd_sc_hd__and2_1", PINS[:-1] + ["Y"])
    with pytest.raises(ctrl_spice.NetlistError):
        extract_cells.rename(EXTRACTED.replace("C0 A B 0.0123f\n", ""), "sky130_fd_sc_hd__and2_1", PINS)
    with pytest.raises(ctrl_spice.NetlistError):
        extract_cells.rename(EXTRACTED, "sky130_fd_sc_hd__and2_2", PINS)


def test_extraction_of_a_kit_cell(tmp_path):
    texts = extract_cells.extract(["sky130_fd_sc_hd__and2_1"], tmp_path)
    pins = ctrl_spice.read_pin_orders(str(LIBRARY))["sky130_fd_sc_hd__and2_1"]
    text = extract_cells.rename(texts["sky130_fd_sc_hd__and2_1"], "sky130_fd_sc_hd__and2_1", pins)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    # six transistors, each with its junction areas
    assert len(devices) == 6
    assert all("ad=" in line and "ps=" in line for line in devices)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ctrl_spice.NetlistError):
        extract_cells.extract(["sky130_fd_sc_hd__nokit_1"], tmp_path)


def test_view_uses_the_extracted_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    assert extract_cells.main([str(CASES / "ctrl_small.json"), str(cells)]) == 0
    view = tmp_path / "small.spice"
    assert ctrl_spice.main([str(CASES / "ctrl_small.json"), str(view), "--cells", str(cells)]) == 0
    text = view.read_text()
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert sorted(instances) == ["sc_and2_1", "sc_dfrtp_1", "sc_nand2_1"]
    assert text.count(".subckt sc_") == 3


def test_view_refuses_cells_that_lack_a_type(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(extract_cells.rename(EXTRACTED, "sky130_fd_sc_hd__and2_1", PINS))
    assert ctrl_spice.main([str(CASES / "ctrl_small.json"), str(tmp_path / "small.spice"), "--cells", str(cells)]) == 1
