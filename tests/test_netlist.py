# =============================================================================
# test_netlist.py    SPICE view of the synthesised counter
# =============================================================================

from pathlib import Path

import pytest

import netlist

CASES = Path(__file__).resolve().parent / "cases"
PORT_BITS = {"HIT": [2], "TEST": [3], "READY": [4], "COUNT": [10, 11, 12, 13, 14, 15, 16]}


def design(cells):
    ports = {name: {"direction": "input" if name != "COUNT" else "output", "bits": bits} for name, bits in PORT_BITS.items()}
    netnames = {"state": {"hide_name": 0, "bits": [20, 21]}, "$auto$hidden": {"hide_name": 1, "bits": [30]}}
    return {"modules": {"strobe_counter": {"ports": ports, "netnames": netnames, "cells": cells}}}


def test_cell_ports_follow_continuation_lines():
    ports = netlist.cell_ports(CASES / "netlist_cells.spice")
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_pins_in_the_kit_order_with_supplies():
    cells = {
        "b": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [10], "A": [20]}},
        "a": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"Q": [20], "D": [30], "CLK": [2], "RESET_B": [3]}},
    }
    lines = netlist.spice_lines(design(cells), netlist.cell_ports(CASES / "netlist_cells.spice"))
    assert lines == [
        ".subckt strobe_counter HIT TEST READY COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 VDDD VSS",
        "X1 HIT n30 TEST VSS VSS VDDD VDDD state0 sky130_fd_sc_hd__dfrtp_1",
        "X2 state0 VSS VSS VDDD VDDD COUNT0 sky130_fd_sc_hd__inv_1",
        ".ends strobe_counter",
    ]


def test_constant_pin_refused():
    cells = {"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [10], "A": ["1"]}}}
    with pytest.raises(ValueError):
        netlist.spice_lines(design(cells), netlist.cell_ports(CASES / "netlist_cells.spice"))


def test_cell_outside_the_kit_refused():
    cells = {"a": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {"Y": [10], "A": [2]}}}
    with pytest.raises(ValueError):
        netlist.spice_lines(design(cells), netlist.cell_ports(CASES / "netlist_cells.spice"))


def test_open_pin_refused():
    cells = {"a": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [10]}}}
    with pytest.raises(ValueError):
        netlist.spice_lines(design(cells), netlist.cell_ports(CASES / "netlist_cells.spice"))
