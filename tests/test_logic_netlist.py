import pytest

from opal import logic_netlist
from opal.logic_netlist import LogicNetlistError

KIT_SPICE = """
* kit cells
.subckt inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n
.ends
.subckt nand2_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y A n1 VSS sg13_lv_nmos w=0.5u l=130n
XN1 n1 B VSS VSS sg13_lv_nmos w=0.5u l=130n
.ends
.subckt latch_1 Q D GATE VDD VSS
XP0 qint D VDD VDD sg13_lv_pmos w=1u l=130n
XP1 qint_b qint VDD VDD sg13_lv_pmos w=1u l=130n
XN1 Q qint_b VSS VSS sg13_lv_nmos w=0.5u l=130n
.ends
.subckt fill_1 VDD VSS
.ends
"""

KIT_VERILOG = """
module inv_1 (Y, A);
    output Y;
    input A;
endmodule
module nand2_1 (Y, A, B);
    output Y;
    input A, B;
endmodule
module latch_1 (Q, D, GATE);
    output Q;
    input D, GATE;
    ihp_latch (int_q, notifier, GATE, D);
endmodule
module fill_1 ();
endmodule
"""

NETLIST = r"""
module top (a, b, y, bus);
  input a;
  input b;
  output y;
  output [1:0] bus;
  wire a;
  wire b;
  wire y;
  wire [1:0] bus;
  wire \mid.net ;
  nand2_1 _1_ (.A(a), .B(b), .Y(\mid.net ));
  inv_1 u2 (.A(\mid.net ), .Y(y));
  fill_1 FILLER_0 ();
  fill_1 FILLER_1 ();
  assign bus = {y, 1'b0};
endmodule
"""


def design(text=NETLIST):
    cells = logic_netlist.read_kit_cells(KIT_SPICE)
    pins = logic_netlist.read_kit_directions(KIT_VERILOG)
    return logic_netlist.Design(logic_netlist.read_netlist(text), cells, pins)


def test_kit_readers():
    cells = logic_netlist.read_kit_cells(KIT_SPICE)
    assert cells["nand2_1"]["pins"] == ["Y", "A", "B", "VDD", "VSS"]
    assert (cells["nand2_1"]["devices"], cells["fill_1"]["devices"]) == (4, 0)
    pins = logic_netlist.read_kit_directions(KIT_VERILOG)
    assert pins["nand2_1"]["pins"] == {"Y": "output", "A": "input", "B": "input"}
    assert pins["latch_1"]["stores"] and not pins["inv_1"]["stores"]


def test_subcircuit_of_a_known_netlist():
    found = design()
    assert found.subckt()["text"].splitlines() == [
        ".subckt top a b y bus_1 bus_0 vdd vss",
        "xn1 mid_net a b vdd vss nand2_1",
        "xu2 y mid_net vdd vss inv_1",
        "v0_alias bus_1 y 0",
        "v1_alias bus_0 vss 0",
        ".ends",
    ]
    assert found.skipped == {"fill_1": 2}
    assert found.devices() == 6
    assert found.net_nodes()["mid.net"] == "mid_net"


def test_placed_cells_tie_every_net_they_do_not_drive():
    found = design().subckt(keep={"u2"}, levels={"mid_net": 1}, name="top_active")
    assert found["text"].splitlines() == [".subckt top_active y vdd vss", "xu2 y vdd vdd vss inv_1", ".ends"]
    assert found["ports"] == ["y"]


def test_placed_cells_need_a_level_for_an_undriven_net():
    with pytest.raises(LogicNetlistError, match="mid_net"):
        design().subckt(keep={"u2"}, levels={})


def test_held_cells_are_grouped_by_input_levels():
    found = design()
    groups = found.leakage_cells({"u2"}, {"a": 1, "b": 0}, {})
    assert groups == [(("nand2_1", (("A", 1), ("B", 0)), None), 1)]
    lines = found.leakage_text(groups, 1.2).splitlines()
    assert lines[1:3] == ["vleak0 leak0 0 {vdd}", "xleak0 leak0_y leak0 vss leak0 vss nand2_1"]
    assert lines[-1] == ".save i(vleak0)"


def test_stored_value_presets_the_storage_nodes():
    lines = logic_netlist.storage_presets("xlogic.xn5", "sg13g2_dlhq_1", 0, 1.2)
    assert lines == [".ic v(xlogic.xn5.qint)=0", ".ic v(xlogic.xn5.qint_b)=1.2"]


def test_constants_are_most_significant_first():
    assert logic_netlist.constant_bits("3'b100") == [("const", 1), ("const", 0), ("const", 0)]
    assert logic_netlist.constant_bits("4'h9") == [("const", k) for k in (1, 0, 0, 1)]
    with pytest.raises(LogicNetlistError):
        logic_netlist.constant_bits("2'bx1")


@pytest.mark.parametrize("old, new, message", [
    ("nand2_1 _1_", "nand3_1 _1_", "not in the kit's SPICE"),
    (".B(b), .Y", ".B(b) .Y", "expected ,"),
    ("inv_1 u2 (.A(\\mid.net ), .Y(y));", "inv_1 u2 (.A(\\mid.net ), .Y(y);", "expected"),
    (".A(a), .B(b)", ".A(a), .B(c)", "not declared"),
    ("inv_1 u2 (.A(\\mid.net ), .Y(y));", "inv_1 u2 (.Y(y));", "input A"),
    ("fill_1 FILLER_0 ();", "fill_1 FILLER_0 (.VDD(a));", "no pin VDD"),
    ("  wire a;", "  wire a; #", "cannot read"),
    ("endmodule", "endmodule\nmodule other; endmodule", "one flat module"),
])
def test_a_wrong_netlist_fails(old, new, message):
    assert old in NETLIST
    with pytest.raises(LogicNetlistError, match=message):
        design(NETLIST.replace(old, new))


def test_the_kit_holds_every_storage_node():
    cells = logic_netlist.read_kit_cells(logic_netlist.kit_spice().read_text())
    pins = logic_netlist.read_kit_directions(logic_netlist.kit_verilog()[0].read_text())
    for cell, nodes in logic_netlist.STORAGE.items():
        assert set(nodes) <= cells[cell]["nodes"], cell
        assert pins[cell]["stores"], cell
    assert cells["sg13g2_fill_1"]["devices"] == 0
    assert cells["sg13g2_antennanp"]["devices"] == 2


def test_a_missing_kit_fails():
    with pytest.raises(OSError):
        logic_netlist.load(NETLIST, pdk_root="/nokit")


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 \\mid\\.net
*2 y
*3 a
*4 b
*PORTS
*3 I
*4 I
*D_NET *1 0.0021
*CONN
*END
*D_NET *2 0.004
*END
*D_NET *3 0.0005
*END
*D_NET *4 0.001
*END
"""


def test_spef_totals_by_name_in_farads():
    caps = logic_netlist.read_spef_caps(SPEF)
    assert caps == pytest.approx({"mid.net": 2.1e-15, "y": 4e-15, "a": 0.5e-15, "b": 1e-15})
    femto = logic_netlist.read_spef_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert femto["y"] == pytest.approx(4e-18)


def test_placed_cells_carry_their_driven_wires():
    caps = logic_netlist.read_spef_caps(SPEF)
    lines = design().subckt(keep={"_1_", "u2"}, name="top_active", wire_caps=caps)["text"].splitlines()
    assert "cwire_mid_net mid_net vss 2.1000e-15" in lines
    assert "cwire_y y vss 4.0000e-15" in lines
    assert "cwire_a a vss 5.0000e-16" in lines


@pytest.mark.parametrize("old, new", [("*C_UNIT 1 PF", ""), ("*D_NET *2 0.004", "*D_NET *9 0.004"),
                                      ("*D_NET *2 0.004", "*D_NET *2 lots")])
def test_a_garbled_spef_fails(old, new):
    with pytest.raises(logic_netlist.LogicNetlistError):
        logic_netlist.read_spef_caps(SPEF.replace(old, new))


def test_a_wire_missing_from_the_spef_fails():
    caps = logic_netlist.read_spef_caps(SPEF)
    del caps["mid.net"]
    with pytest.raises(logic_netlist.LogicNetlistError, match="mid_net"):
        design().subckt(keep={"_1_", "u2"}, name="top_active", wire_caps=caps)
