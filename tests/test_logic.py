# =====================================================================
#  test_logic.py -- SPICE to Verilog of the logic, and its proof
# =====================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, LOGIC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


writer = load("spice_to_verilog")

CELL = (CASES / "logic_demo.sp").read_text()


def convert(text, name="demo"):
    return writer.convert(text, name)


# ---------------------------------------------------------------------
#  Pin mapping
# ---------------------------------------------------------------------

def test_pins_follow_the_kit_order_and_power_is_dropped():
    verilog = convert(CELL)
    assert "module demo (a, b, clk, rn, y, q);" in verilog
    assert "sky130_fd_sc_hd__nand2_1 Xn (.A(a), .B(b), .Y(n));" in verilog
    assert "sky130_fd_sc_hd__inv_1 Xi (.A(n), .Y(y));" in verilog
    assert "sky130_fd_sc_hd__dfrtn_1 Xq (.CLK_N(clk), .D(y), .RESET_B(rn), .Q(q));" in verilog
    for port, direction in [("a", "input"), ("clk", "input"), ("rn", "input"), ("y", "output"), ("q", "output")]:
        assert f"  {direction} {port};" in verilog
    assert "  wire n;" in verilog
    assert "VPWR" not in verilog and "vdd" not in verilog


def test_project_logic():
    verilog = convert((ROOT / "spice" / "logic.sp").read_text(), "sahra_logic")
    assert verilog.count("sky130_fd_sc_hd__") == 15
    assert "sky130_fd_sc_hd__dfrtn_1 Xcode1 (.CLK_N(p2), .D(dhi), .RESET_B(rstn), .Q(code1));" in verilog
    for port in ["selp", "selpb", "selz", "selzb", "seln", "selnb", "code1", "code0"]:
        assert f"  output {port};" in verilog
    for port in ["p2", "dhi", "dlo", "rdyhi", "rdylo", "rstn"]:
        assert f"  input {port};" in verilog


# ---------------------------------------------------------------------
#  Netlists that must be refused
# ---------------------------------------------------------------------

@pytest.mark.parametrize("change, says", [
    (("Xi   n ", "Xi   n n "), "nets for the"),
    (("sky130_fd_sc_hd__inv_1", "my_inverter"), "not a sky130_fd_sc_hd__ cell"),
    (("Xi   n    vss vss vdd vdd", "Xi   n    vss vss vdd vss"), "power pin VPWR on vss"),
    (("Xn   a b ", "Xn   a vss "), "tied to the rail"),
    (("Xi   n ", "Xi   m "), "no driver"),
    (("Xi   n    vss vss vdd vdd y", "Xi   n    vss vss vdd vdd n"), "driven by"),
    (("Xn   a b ", "M1   a b "), "not a cell instance"),
    (("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1 w=1"), "parameters"),
    ((".ends demo", ""), "has no .ends"),
])
def test_refused(change, says):
    with pytest.raises(writer.NetlistError, match=says):
        convert(CELL.replace(*change))


def test_missing_subckt():
    with pytest.raises(writer.NetlistError, match="no .subckt"):
        convert(CELL, "other")


def test_unknown_cell():
    with pytest.raises(writer.NetlistError, match="not in the kit"):
        convert(CELL.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99"))


def test_command_line_fails_on_garbled_file(tmp_path):
    bad = tmp_path / "bad.sp"
    bad.write_text(".subckt demo a vdd vss\n+ y\n")
    assert writer.main([str(bad), "demo"]) == 1


# ---------------------------------------------------------------------
#  Equivalence proof
# ---------------------------------------------------------------------

def test_proof_holds_on_the_project(tmp_path):
    run = load("run")
    proved, how = run.prove(tmp_path, ROOT / "rtl" / "sahra_logic.sv", ROOT / "spice" / "logic.sp")
    assert proved, how


@pytest.mark.parametrize("change", [
    ("Xcode0d   dhi    dlo ", "Xcode0d   dlo    dhi "),                    # code0 inputs swapped
    ("code1  sky130_fd_sc_hd__dfrtn_1", "code1  sky130_fd_sc_hd__dfrtp_1"),  # code1 on p2 rise
    ("Xselp     p2     enp ", "Xselp     p2     enn "),                     # selp decoded as seln
])
def test_proof_fails_on_a_different_netlist(tmp_path, change):
    run = load("run")
    text = (ROOT / "spice" / "logic.sp").read_text()
    assert change[0] in text
    spice = tmp_path / "logic.sp"
    spice.write_text(text.replace(*change))
    proved, how = run.prove(tmp_path, ROOT / "rtl" / "sahra_logic.sv", spice)
    assert not proved and how == "counterexample"
