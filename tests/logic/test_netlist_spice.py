import importlib.util
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "tools" / "netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

KIT = """* cells in the kit's own pin order
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB
+ VPWR Y
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
.ends
"""


def design():
    """clk=2 pd=3 code=4..7 sel=8..23 str_en=24 clamp=25 ready=26, one flop and one inverter"""
    ports = {
        "clk": {"direction": "input", "bits": [2]},
        "pd": {"direction": "input", "bits": [3]},
        "code": {"direction": "input", "bits": [4, 5, 6, 7]},
        "sel": {"direction": "output", "bits": list(range(8, 24))},
        "str_en": {"direction": "output", "bits": [24]},
        "clamp": {"direction": "output", "bits": [25]},
        "ready": {"direction": "output", "bits": [26]},
    }
    cells = {
        "flop": {"type": "sky130_fd_sc_hd__dfrtp_1",
                 "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                 "connections": {"CLK": [2], "D": [4], "RESET_B": [30], "Q": [24]}},
        "reset": {"type": "sky130_fd_sc_hd__inv_1",
                  "port_directions": {"A": "input", "Y": "output"},
                  "connections": {"A": [3], "Y": [30]}},
    }
    for bit in list(range(8, 24)) + [25, 26]:
        cells[f"drive{bit}"] = {"type": "sky130_fd_sc_hd__inv_1",
                                "port_directions": {"A": "input", "Y": "output"},
                                "connections": {"A": [5], "Y": [bit]}}
    netnames = {"reset_b": {"bits": [30], "hide_name": 0}}
    return {"modules": {"hll_ctrl": {"ports": ports, "cells": cells, "netnames": netnames}}}


@pytest.fixture
def pins(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return netlist_spice.kit_pins(path)


def instance(lines, kind):
    return [line.split() for line in lines if line.split()[-1] == kind]


def test_pin_order_supplies_and_clock_root(pins):
    lines, flops, buffers = netlist_spice.convert(design(), pins)
    assert flops == 1 and buffers == 0
    flop = instance(lines, "sky130_fd_sc_hd__dfrtp_1")[0]
    assert flop[1:-1] == ["clk_root", "code0", "n_reset_b", "vss", "vss", "vddd", "vddd", "str_en"]
    root = instance(lines, "sky130_fd_sc_hd__clkbuf_8")
    assert [words[1:-1] for words in root] == [["clk", "vss", "vss", "vddd", "vddd", "clk_root"]]
    inverter = instance(lines, "sky130_fd_sc_hd__inv_1")[0]
    assert len(inverter) == 8


def test_aliased_outputs_get_buffers(pins):
    netlist = design()
    module = netlist["modules"]["hll_ctrl"]
    module["ports"]["ready"]["bits"] = [24]
    del module["cells"]["drive26"]
    module["ports"]["clamp"]["bits"] = [3]
    del module["cells"]["drive25"]
    lines, _, buffers = netlist_spice.convert(netlist, pins)
    assert buffers == 2
    ends = sorted((words[1], words[-2]) for words in instance(lines, "sky130_fd_sc_hd__buf_2"))
    assert ends == [("pd", "clamp"), ("str_en", "ready")]


def test_undriven_output_fails(pins):
    netlist = design()
    del netlist["modules"]["hll_ctrl"]["cells"]["drive25"]
    with pytest.raises(SystemExit, match="clamp has no driver"):
        netlist_spice.convert(netlist, pins)


def test_constant_pin_fails(pins):
    netlist = design()
    netlist["modules"]["hll_ctrl"]["cells"]["flop"]["connections"]["D"] = ["1"]
    with pytest.raises(SystemExit, match="constant"):
        netlist_spice.convert(netlist, pins)


def test_foreign_cell_fails(pins):
    netlist = design()
    netlist["modules"]["hll_ctrl"]["cells"]["reset"]["type"] = "sky130_fd_sc_hd__probe_p_8"
    with pytest.raises(SystemExit, match="not a cell of the kit"):
        netlist_spice.convert(netlist, pins)


def test_missing_port_fails(pins):
    netlist = design()
    del netlist["modules"]["hll_ctrl"]["ports"]["ready"]
    with pytest.raises(SystemExit, match="ports missing"):
        netlist_spice.convert(netlist, pins)


def test_clock_into_other_logic_fails(pins):
    netlist = design()
    netlist["modules"]["hll_ctrl"]["cells"]["drive25"]["connections"]["A"] = [2]
    with pytest.raises(SystemExit, match="clk reaches pin A"):
        netlist_spice.convert(netlist, pins)


def test_subcircuit_port_order(pins, tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    source = tmp_path / "hll_ctrl.json"
    source.write_text(json.dumps(design()))
    target = tmp_path / "hll_ctrl.sp"
    monkeypatch.setattr(sys, "argv", ["netlist_spice.py", str(source), str(target), "--kit", str(kit)])
    netlist_spice.main()
    header = [line.split() for line in target.read_text().splitlines() if line.startswith(".subckt")]
    sel = [f"sel{k}" for k in range(16)]
    assert header == [[".subckt", "hll_ctrl", "clk", "pd", "code3", "code2", "code1", "code0"] + sel
                      + ["str_en", "clamp", "ready", "vddd", "vss"]]
