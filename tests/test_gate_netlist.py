import json

import pytest

from si_dsm import gate_netlist

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""
LIBERTY = """cell ("sky130_fd_sc_hd__conb_1") {
    pin ("HI") {
        direction : "output";
    }
    pin ("LO") {
        direction : "output";
    }
}
cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
        direction : "input";
    }
    pin ("Y") {
        direction : "output";
    }
}
"""


def design(cells):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": cells,
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "$abc$1": {"hide_name": 1, "bits": [4]}},
    }}}


def convert(cells, ports="a y vdd vss"):
    orders = gate_netlist.kit_port_orders(KIT)
    outputs = gate_netlist.liberty_outputs(LIBERTY)
    return gate_netlist.write_subckt(design(cells), "top", ports.split(), orders, outputs)


def test_cells_get_kit_pin_order_and_supplies():
    text, used = convert({
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [4]}},
        "u2": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4], "Y": [3]}},
    })
    lines = text.splitlines()
    assert lines[0] == ".subckt top a y vdd vss"
    assert lines[1] == "x0 a vss vss vdd vdd n4 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x1 n4 vss vss vdd vdd y sky130_fd_sc_hd__inv_1"
    assert lines[-1] == ".ends top"
    assert used == ["sky130_fd_sc_hd__inv_1"]


def test_unused_output_gets_its_own_net():
    text, _ = convert({"u1": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [3]}}})
    assert "x0 vss vss vdd vdd y open0_LO sky130_fd_sc_hd__conb_1" in text


def test_unconnected_input_fails():
    with pytest.raises(ValueError, match="pin A"):
        convert({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}}})


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="not in the kit"):
        convert({"u1": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"A": [2]}}})


def test_port_list_must_match():
    with pytest.raises(ValueError, match="port list"):
        convert({}, ports="a vdd vss")


def test_command_line_writes_files(tmp_path):
    (tmp_path / "top.json").write_text(json.dumps(design({
        "u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}})))
    (tmp_path / "kit.spice").write_text(KIT)
    (tmp_path / "cells.lib").write_text(LIBERTY)
    assert gate_netlist.main([str(tmp_path / "top.json"), "--top", "top", "--ports", "a y vdd vss",
                              "--kit-spice", str(tmp_path / "kit.spice"), "--liberty", str(tmp_path / "cells.lib"),
                              "--output", str(tmp_path / "top.spice"), "--cells", str(tmp_path / "cells.txt")]) == 0
    assert (tmp_path / "top.spice").read_text().startswith("* top: generated")
    assert (tmp_path / "cells.txt").read_text() == "sky130_fd_sc_hd__inv_1\n"
