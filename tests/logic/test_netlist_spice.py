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
.subckt sky130_fd_sc_hd__clkbuf_16 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__clkinvlp_4 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__decap_4 VGND VNB VPB VPWR
.ends
"""

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "hll_ctrl"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 sel[3]
*2 reset_b
*3 clknet

*PORTS
clk I

*D_NET *1 0.002
*CONN
*END

*D_NET *2 0.0005
*CONN
*END

*D_NET *3 0.012
*CONN
*END
"""


def design():
    """clk=2 pd=3 code=4..7 sel=8..23 str_en=24 clamp=25 ready=26, a clock buffer, one flop and one inverter"""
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
        "clock": {"type": "sky130_fd_sc_hd__clkbuf_16",
                  "port_directions": {"A": "input", "X": "output"},
                  "connections": {"A": [2], "X": [31]}},
        "flop": {"type": "sky130_fd_sc_hd__dfrtp_1",
                 "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                 "connections": {"CLK": [31], "D": [4], "RESET_B": [30], "Q": [24]}},
        "reset": {"type": "sky130_fd_sc_hd__inv_1",
                  "port_directions": {"A": "input", "Y": "output"},
                  "connections": {"A": [3], "Y": [30]}},
    }
    for bit in list(range(8, 24)) + [25, 26]:
        cells[f"drive{bit}"] = {"type": "sky130_fd_sc_hd__inv_1",
                                "port_directions": {"A": "input", "Y": "output"},
                                "connections": {"A": [5], "Y": [bit]}}
    netnames = {"reset_b": {"bits": [30], "hide_name": 0}, "clknet": {"bits": [31], "hide_name": 0},
                "sel": {"bits": list(range(8, 24)), "hide_name": 0}}
    kinds = {"sky130_fd_sc_hd__clkinvlp_4": {"ports": {"A": {"direction": "input"}, "Y": {"direction": "output"}}}}
    return {"modules": {"hll_ctrl": {"ports": ports, "cells": cells, "netnames": netnames}, **kinds}}


@pytest.fixture
def pins(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    return netlist_spice.kit_pins(path)


def instance(lines, kind):
    return [line.split() for line in lines if line.split()[-1] == kind]


def test_pin_order_supplies_and_clock_tree(pins):
    lines, flops, buffers, physical = netlist_spice.convert(design(), pins, {})
    assert flops == 1 and buffers == 0 and physical == 0
    flop = instance(lines, "sky130_fd_sc_hd__dfrtp_1")[0]
    assert flop[1:-1] == ["n_clknet", "code0", "n_reset_b", "vss", "vss", "vddd", "vddd", "str_en"]
    root = instance(lines, "sky130_fd_sc_hd__clkbuf_16")
    assert [words[1:-1] for words in root] == [["clk", "vss", "vss", "vddd", "vddd", "n_clknet"]]
    inverter = instance(lines, "sky130_fd_sc_hd__inv_1")[0]
    assert len(inverter) == 8


def test_wiring_from_spef(pins):
    wiring = netlist_spice.spef_capacitance(SPEF)
    assert wiring == pytest.approx({"sel[3]": 2e-15, "reset_b": 0.5e-15, "clknet": 12e-15})
    lines, _, _, _ = netlist_spice.convert(design(), pins, wiring)
    capacitors = sorted(line.split()[1:] for line in lines if line.startswith("cwire"))
    assert capacitors == [["n_clknet", "vss", "12f"], ["n_reset_b", "vss", "0.5f"], ["sel3", "vss", "2f"]]


def test_spef_in_femtofarads(pins):
    wiring = netlist_spice.spef_capacitance(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert wiring["clknet"] == pytest.approx(0.012e-15)


def test_spef_without_unit_or_nets_fails():
    with pytest.raises(SystemExit, match="C_UNIT"):
        netlist_spice.spef_capacitance(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(SystemExit, match="D_NET"):
        netlist_spice.spef_capacitance(SPEF.split("*D_NET")[0])


def test_spef_net_missing_from_netlist_fails(pins):
    with pytest.raises(SystemExit, match="SPEF net ghost"):
        netlist_spice.convert(design(), pins, {"ghost": 1e-15})


def test_physical_cells_left_out(pins):
    netlist = design()
    netlist["modules"]["hll_ctrl"]["cells"]["decap"] = {"type": "sky130_fd_sc_hd__decap_4", "port_directions": {},
                                                        "connections": {}}
    lines, _, _, physical = netlist_spice.convert(netlist, pins, {})
    assert physical == 1 and not instance(lines, "sky130_fd_sc_hd__decap_4")


def test_dummy_load_keeps_its_output_open(pins):
    netlist = design()
    cells = netlist["modules"]["hll_ctrl"]["cells"]
    cells["dummy"] = {"type": "sky130_fd_sc_hd__clkinvlp_4", "port_directions": {"A": "input"},
                      "connections": {"A": [31]}}
    lines, _, _, _ = netlist_spice.convert(netlist, pins, {})
    dummy = instance(lines, "sky130_fd_sc_hd__clkinvlp_4")[0]
    assert dummy[1] == "n_clknet" and dummy[-2].startswith("n_open_")
    cells["dummy"]["connections"] = {}
    with pytest.raises(SystemExit, match="pin A of sky130_fd_sc_hd__clkinvlp_4 is unconnected"):
        netlist_spice.convert(netlist, pins, {})


def test_aliased_outputs_get_buffers(pins):
    netlist = design()
    module = netlist["modules"]["hll_ctrl"]
    module["ports"]["ready"]["bits"] = [24]
    del module["cells"]["drive26"]
    module["ports"]["clamp"]["bits"] = [3]
    del module["cells"]["drive25"]
    lines, _, buffers, _ = netlist_spice.convert(netlist, pins, {})
    assert buffers == 2
    ends = sorted((words[1], words[-2]) for words in instance(lines, "sky130_fd_sc_hd__buf_2"))
    assert ends == [("pd", "clamp"), ("str_en", "ready")]


def test_undriven_output_fails(pins):
    netlist = design()
    del netlist["modules"]["hll_ctrl"]["cells"]["drive25"]
    with pytest.raises(SystemExit, match="clamp has no driver"):
        netlist_spice.convert(netlist, pins, {})


def test_constant_pin_fails(pins):
    netlist = design()
    netlist["modules"]["hll_ctrl"]["cells"]["flop"]["connections"]["D"] = ["1"]
    with pytest.raises(SystemExit, match="constant"):
        netlist_spice.convert(netlist, pins, {})


def test_foreign_cell_fails(pins):
    netlist = design()
    netlist["modules"]["hll_ctrl"]["cells"]["reset"]["type"] = "sky130_fd_sc_hd__probe_p_8"
    with pytest.raises(SystemExit, match="not a cell of the kit"):
        netlist_spice.convert(netlist, pins, {})


def test_missing_port_fails(pins):
    netlist = design()
    del netlist["modules"]["hll_ctrl"]["ports"]["ready"]
    with pytest.raises(SystemExit, match="ports missing"):
        netlist_spice.convert(netlist, pins, {})


def test_unclocked_netlist_fails(pins):
    netlist = design()
    del netlist["modules"]["hll_ctrl"]["cells"]["clock"]
    netlist["modules"]["hll_ctrl"]["cells"]["flop"]["connections"]["CLK"] = [3]
    with pytest.raises(SystemExit, match="clk reaches no cell"):
        netlist_spice.convert(netlist, pins, {})


def test_subcircuit_port_order(pins, tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    source = tmp_path / "hll_ctrl.json"
    source.write_text(json.dumps(design()))
    spef = tmp_path / "hll_ctrl.spef"
    spef.write_text(SPEF)
    target = tmp_path / "hll_ctrl.sp"
    monkeypatch.setattr(sys, "argv", ["netlist_spice.py", str(source), str(spef), str(target), "--kit", str(kit)])
    netlist_spice.main()
    header = [line.split() for line in target.read_text().splitlines() if line.startswith(".subckt")]
    sel = [f"sel{k}" for k in range(16)]
    assert header == [[".subckt", "hll_ctrl", "clk", "pd", "code3", "code2", "code1", "code0"] + sel
                      + ["str_en", "clamp", "ready", "vddd", "vss"]]
