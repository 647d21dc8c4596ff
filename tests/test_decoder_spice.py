# ---------------------------------------------------------------------------
# test_decoder_spice.py  Cell netlist to SPICE subcircuit
# ---------------------------------------------------------------------------

import copy
import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "rtl" / "decoder_spice.py"

spec = importlib.util.spec_from_file_location("decoder_spice", SCRIPT)
decoder_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoder_spice)

LIBRARY = """\
* two cells and one that is never used
.subckt cell_nand Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u
XN1 n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
.subckt cell_flop Q Q_N CLK
+ D VDD VSS
XN0 Q D CLK VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt cell_unused Y A VDD VSS
.ends
"""

# y = nand(b[1], b[0]) clocked into q by a; the flop's Q_N is left open
NETLIST = {
    "modules": {
        "top": {
            "ports": {
                "a": {"direction": "input", "bits": [2]},
                "b": {"direction": "input", "bits": [3, 4]},
                "q": {"direction": "output", "bits": [6]},
            },
            "cells": {
                "$abc$1": {
                    "type": "cell_nand",
                    "port_directions": {"A": "input", "B": "input", "Y": "output"},
                    "connections": {"A": [4], "B": [3], "Y": [5]},
                },
                "$auto$2": {
                    "type": "cell_flop",
                    "port_directions": {"CLK": "input", "D": "input", "Q": "output",
                                        "Q_N": "output"},
                    "connections": {"D": [5], "CLK": [2], "Q": [6]},
                },
            },
        },
    },
}


def netlist_with(change):
    netlist = copy.deepcopy(NETLIST)
    change(netlist["modules"]["top"])
    return netlist


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_subcircuit_in_kit_pin_order():
    text = decoder_spice.write_netlist(NETLIST, LIBRARY, "top")
    lines = text.splitlines()
    assert ".subckt top a b_1 b_0 q VDD VSS" in lines
    assert "X0 n5 b_1 b_0 VDD VSS cell_nand" in lines
    assert "X1 q nc1_Q_N a n5 VDD VSS cell_flop" in lines
    assert lines.index(".ends top") < lines.index(".subckt cell_flop Q Q_N CLK D VDD VSS")
    assert ".subckt cell_nand Y A B VDD VSS" in lines
    assert "cell_unused" not in text


def test_continuation_lines_joined():
    pins, _ = decoder_spice.read_subckts(LIBRARY)["cell_flop"]
    assert pins == ["Q", "Q_N", "CLK", "D", "VDD", "VSS"]


# ---------------------------------------------------------------------------
# Faulty netlists and garbled input
# ---------------------------------------------------------------------------

def unknown_cell(module):
    module["cells"]["$abc$1"]["type"] = "cell_missing"


def open_input(module):
    del module["cells"]["$abc$1"]["connections"]["B"]


def wrong_pin(module):
    module["cells"]["$abc$1"]["connections"]["C"] = [3]


def two_drivers(module):
    module["cells"]["$auto$2"]["connections"]["Q_N"] = [5]


def undriven_load(module):
    module["cells"]["$auto$2"]["connections"]["D"] = [9]


def undriven_output(module):
    module["ports"]["q"]["bits"] = [7]


def constant_port(module):
    module["ports"]["q"]["bits"] = ["0"]


def constant_pin(module):
    module["cells"]["$abc$1"]["connections"]["A"] = ["1"]


def shared_ports(module):
    module["ports"]["r"] = {"direction": "output", "bits": [6]}


def unused_input(module):
    module["ports"]["c"] = {"direction": "input", "bits": [8]}


@pytest.mark.parametrize("change", [
    unknown_cell, open_input, wrong_pin, two_drivers, undriven_load, undriven_output,
    constant_port, constant_pin, shared_ports, unused_input,
])
def test_faulty_netlist_fails(change):
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.write_netlist(netlist_with(change), LIBRARY, "top")


def test_missing_top_fails():
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.write_netlist(NETLIST, LIBRARY, "other")


def test_unterminated_subckt_fails():
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.read_subckts(LIBRARY.replace(".ends\n.subckt cell_unused",
                                                   ".subckt cell_unused"))


def test_garbled_json_fails(tmp_path):
    netlist = tmp_path / "top.json"
    netlist.write_text(json.dumps(NETLIST)[:-7])
    library = tmp_path / "cells.spice"
    library.write_text(LIBRARY)
    with pytest.raises(decoder_spice.NetlistError):
        decoder_spice.main([str(netlist), str(library), "top", str(tmp_path / "top.spice")])
