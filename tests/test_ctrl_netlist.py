# ============================================================================
# test_ctrl_netlist.py  tests of the dsm_ctrl SPICE netlist writer
# ============================================================================

import importlib.util
import json
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("ctrl_netlist", ROOT / "rtl" / "ctrl_netlist.py")
ctrl_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_netlist)

# pin orders as the kit's SPICE gives them
PINS = {
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_tiehi": ["L_HI", "VDD", "VSS"],
    "sg13g2_fill_2": ["VDD", "VSS"],
    "sg13g2_decap_4": ["VDD", "VSS"],
}


def instances(path):
    return [line.split() for line in path.read_text().splitlines()
            if line.startswith("x")]


def test_pins_in_kit_order_and_ties_on_supply(tmp_path):
    output = tmp_path / "dsm_ctrl.spice"
    counts = ctrl_netlist.write_netlist(CASES / "ctrl_netlist_small.json", PINS, output)
    assert counts == {"sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 3}
    lines = {words[-1] + words[1]: words for words in instances(output)}
    assert lines["sg13g2_dfrbpq_1speed_sync"][1:] == ["speed_sync", "clk", "speed", "vdd",
                                                      "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert lines["sg13g2_inv_1int_rst"][1:3] == ["int_rst", "rst_n"]
    assert lines["sg13g2_inv_1store_rst"][1:3] == ["store_rst", "int_rst"]
    assert lines["sg13g2_inv_1dout"][1:3] == ["dout", "vss"]
    assert ".subckt dsm_ctrl_cells clk rst_n speed bit_in int_rst store_rst speed_sync dout vdd vss" \
        in output.read_text()


def test_no_fill_decap_or_tie_instances(tmp_path):
    output = tmp_path / "dsm_ctrl.spice"
    ctrl_netlist.write_netlist(CASES / "ctrl_netlist_small.json", PINS, output)
    kinds = {words[-1] for words in instances(output)}
    assert kinds == {"sg13g2_dfrbpq_1", "sg13g2_inv_1"}


def test_cell_without_subcircuit_fails(tmp_path):
    pins = {name: order for name, order in PINS.items() if name != "sg13g2_inv_1"}
    with pytest.raises(ctrl_netlist.NetlistError, match="sg13g2_inv_1"):
        ctrl_netlist.write_netlist(CASES / "ctrl_netlist_small.json", pins,
                                   tmp_path / "dsm_ctrl.spice")


def test_unconnected_pin_fails(tmp_path):
    design = json.loads((CASES / "ctrl_netlist_small.json").read_text())
    del design["modules"]["dsm_ctrl"]["cells"]["$flop"]["connections"]["D"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ctrl_netlist.NetlistError, match="D"):
        ctrl_netlist.write_netlist(path, PINS, tmp_path / "dsm_ctrl.spice")


def test_wrong_ports_fail(tmp_path):
    design = json.loads((CASES / "ctrl_netlist_small.json").read_text())
    ports = design["modules"]["dsm_ctrl"]["ports"]
    design["modules"]["dsm_ctrl"]["ports"] = dict(reversed(list(ports.items())))
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ctrl_netlist.NetlistError, match="ports"):
        ctrl_netlist.write_netlist(path, PINS, tmp_path / "dsm_ctrl.spice")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"modules": {"dsm_ctrl": ')
    with pytest.raises(json.JSONDecodeError):
        ctrl_netlist.write_netlist(path, PINS, tmp_path / "dsm_ctrl.spice")


# ---------------------------------------------------------------- Icarus image

def test_top_module_ports_in_order(tmp_path):
    top = tmp_path / "dsm_ctrl_cosim.v"
    ctrl_netlist.write_top(CASES / "ctrl_netlist_small.json", top)
    text = top.read_text()
    assert text.startswith("`timescale 1ns/1ps\n")
    declared = re.findall(r"^\s+(input|output)\s+wire\s+(\w+)", text, re.M)
    assert declared == [("input", "clk"), ("input", "rst_n"), ("input", "speed"),
                        ("input", "bit_in"), ("output", "int_rst_b"), ("output", "store_rst_b"),
                        ("output", "speed_sync"), ("output", "dout")]
    assert re.findall(r"\.(\w+)\s+\((\w+)\)", text) == [(name, name)
                                                       for name in ctrl_netlist.PORTS]
    assert "dsm_ctrl gates (" in text
    assert re.findall(r"assign\s+(\w+)\s*=\s*(.+);", text) == [("int_rst_b", "~int_rst"),
                                                                  ("store_rst_b", "~store_rst")]


@pytest.mark.parametrize("port, direction", [("clk", "output"), ("dout", "inout"),
                                             ("speed_sync", "input"), ("speed", None)])
def test_top_module_needs_inputs_before_outputs(tmp_path, port, direction):
    design = json.loads((CASES / "ctrl_netlist_small.json").read_text())
    design["modules"]["dsm_ctrl"]["ports"][port]["direction"] = direction
    if direction is None:
        del design["modules"]["dsm_ctrl"]["ports"][port]["direction"]
    path = tmp_path / "design.json"
    path.write_text(json.dumps(design))
    with pytest.raises(ctrl_netlist.NetlistError, match="input|direction"):
        ctrl_netlist.write_top(path, tmp_path / "dsm_ctrl_cosim.v")


def test_image_compiles(tmp_path):
    top = tmp_path / "dsm_ctrl_cosim.v"
    image = tmp_path / "dsm_ctrl.vvp"
    ctrl_netlist.write_top(CASES / "ctrl_netlist_small.json", top)
    ctrl_netlist.compile_image(top, CASES / "ctrl_gates_small.v", [CASES / "ctrl_cells_small.v"],
                               image, tmp_path / "iverilog.log")
    assert image.is_file()
    assert "dsm_ctrl_cosim" in image.read_text(errors="replace")


def test_missing_cell_model_fails_and_leaves_no_image(tmp_path):
    top = tmp_path / "dsm_ctrl_cosim.v"
    image = tmp_path / "dsm_ctrl.vvp"
    image.write_text("an image of an earlier build\n")
    ctrl_netlist.write_top(CASES / "ctrl_netlist_small.json", top)
    with pytest.raises(ctrl_netlist.NetlistError, match="iverilog"):
        ctrl_netlist.compile_image(top, CASES / "ctrl_gates_small.v", [], image,
                                   tmp_path / "iverilog.log")
    assert not image.exists()
