# ---------------------------------------------------------------------------
# test_gate_spice.py : gate-level netlist to SPICE
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gate_spice  # noqa: E402

CASES = ROOT / "tests" / "cases"

PINS = {
    "sg13g2_inv_1":    ["Y", "A", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_tiehi":    ["L_HI", "VDD", "VSS"],
}


def convert(text):
    instances, aliases = gate_spice.parse(text, "ishrms_trim")
    return gate_spice.subcircuit(instances, aliases, PINS, "kit.spice")


def cells(lines):
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("X")}


# ---------------------------------------------------------------- register netlist
def test_register_ports_and_pin_order():
    lines = convert((CASES / "gates_trim.v").read_text())
    assert lines[2] == ".subckt ishrms_trim RESETN LOAD D0 D1 D2 D3 D4 D5 T0 T1 T2 T3 T4 T5 VDDD VSS"
    found = cells(lines)
    assert found["X4"] == ["T0", "LOAD", "D0", "RESETN", "VDDD", "VSS", "sg13g2_dfrbpq_1"]
    assert found["X2"] == ["n1", "D5", "VDDD", "VSS", "sg13g2_inv_1"]
    assert found["X9"] == ["n0", "LOAD", "n1", "RESETN", "VDDD", "VSS", "sg13g2_dfrbpq_1"]
    assert lines[-1] == ".ends ishrms_trim"


def body(statements):
    return ("module ishrms_trim(reset_n, load, data, code);\n input reset_n; input load;\n"
            " input [5:0] data; output [5:0] code;\n" + statements + "\nendmodule\n")


FLOPS = "".join(f" sg13g2_dfrbpq_1 f{bit} (.CLK(load), .D(data[{bit}]), .Q(code[{bit}]), .RESET_B(reset_n));\n"
                for bit in range(6))


# ---------------------------------------------------------------- assigns and constants
def test_assign_gives_the_port_name():
    text = body(FLOPS.replace(".Q(code[5])", ".Q(q5)") + " assign code[5] = q5;")
    assert cells(convert(text))["Xf5"][0] == "T5"


def test_constant_becomes_a_supply():
    text = body(FLOPS.replace(".D(data[3])", ".D(1'b1)") + " sg13g2_inv_1 spare (.A(data[3]), .Y(unused));")
    assert cells(convert(text))["Xf3"][2] == "VDDD"


# ---------------------------------------------------------------- failures
def test_unknown_cell_fails():
    with pytest.raises(gate_spice.NetlistError, match="nokit_dff"):
        convert(body(FLOPS + " nokit_dff extra (.D(data[0]));"))


def test_unknown_pin_fails():
    with pytest.raises(gate_spice.NetlistError, match="no pin SET_B"):
        convert(body(FLOPS.replace(".RESET_B(reset_n)", ".SET_B(reset_n)", 1)))


def test_unconnected_port_fails():
    with pytest.raises(gate_spice.NetlistError, match="T2"):
        convert(body(FLOPS.replace(".Q(code[2])", ".Q(dangling)")))


def test_missing_module_fails():
    with pytest.raises(gate_spice.NetlistError, match="no module"):
        gate_spice.parse("module other(); endmodule", "ishrms_trim")


def test_unreadable_statement_fails():
    with pytest.raises(gate_spice.NetlistError, match="cannot read"):
        convert(body(FLOPS + " always @(posedge load) q <= d;"))
