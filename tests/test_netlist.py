"""Yosys netlist to kit-cell SPICE."""

import pytest

from kabrbl import netlist

PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def design(connections_b=(3,)):
    return {"modules": {"top": {
        "ports": {"IN": {"direction": "input", "bits": [2, 3]}, "OUT": {"direction": "output", "bits": [4]}},
        "netnames": {"mid": {"bits": [5], "hide_name": 0}, "$auto": {"bits": [6], "hide_name": 1}},
        "cells": {
            "u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": list(connections_b), "Y": [6]}},
            "u2": {"type": "sg13g2_inv_1", "connections": {"A": [6], "Y": [4]}},
        }}}}


def test_pins_follow_the_kit_order_and_ports_the_given_order():
    print("kit pin order and port order")
    text = netlist.to_spice(design(), "top", ["OUT", "IN"], PORTS)
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt top OUT IN[1] IN[0] VDD VSS"
    assert "Xu1 n6 IN[0] IN[1] VDD VSS sg13g2_nand2_1" in lines
    assert "Xu2 OUT n6 VDD VSS sg13g2_inv_1" in lines


def test_constant_and_unknown_cell_and_port_order_fail():
    print("constants, unknown cells and a wrong port list")
    with pytest.raises(netlist.NetlistError, match="constant"):
        netlist.to_spice(design(connections_b=("0",)), "top", ["OUT", "IN"], PORTS)
    with pytest.raises(netlist.NetlistError, match="does not define"):
        netlist.to_spice(design(), "top", ["OUT", "IN"], {"sg13g2_inv_1": PORTS["sg13g2_inv_1"]})
    with pytest.raises(netlist.NetlistError, match="port order"):
        netlist.to_spice(design(), "top", ["OUT"], PORTS)
