import re

import pytest

from opal import logic_netlist, logic_state
from opal.logic_netlist import LogicNetlistError

KIT_SPICE = """
.subckt inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 net5 net2 VSS VSS sg13_lv_nmos w=0.5u l=130n
.ends
"""

KIT_VERILOG = """
module inv_1 (Y, A);
    output Y;
    input A;
endmodule
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
    output Q;
    input CLK, D, RESET_B;
    ihp_dff_r (int_q, notifier, CLK, D, r, xcr);
endmodule
"""

NETLIST = r"""
module opal_logic (clk_ref, rst_n, rdata, lock);
  input clk_ref;
  input rst_n;
  output [3:0] rdata;
  output lock;
  wire clk_ref;
  wire rst_n;
  wire [3:0] rdata;
  wire lock;
  wire count;
  wire next;
  wire held;
  sg13g2_dfrbpq_1 \divider.count$_DFF_ (.CLK(clk_ref), .D(next), .Q(count), .RESET_B(rst_n));
  inv_1 _2_ (.A(count), .Y(next));
  inv_1 _3_ (.A(rst_n), .Y(held));
endmodule
"""

ASLEEP = ["rdata[3] 1 0", "vco_en 0 0", "div_en 0 0", "cp_en 0 0", "vwin_en 0 0", "prech 0 0", "restart 0 0",
          "lock 0 0"]


def design():
    cells = logic_netlist.read_kit_cells(KIT_SPICE)
    pins = logic_netlist.read_kit_directions(KIT_VERILOG)
    return logic_netlist.Design(logic_netlist.read_netlist(NETLIST), cells, pins)


def state_text(cell="cell divider.count$_DFF_ 1 32", extra=(), end=True):
    nets = ["clk_ref 0 128", "rst_n 1 0", "rdata[0] 0 0", "rdata[1] 0 0", "rdata[2] 0 0", "count 1 64",
            "next 0 64", "held 0 0"]
    lines = [f"net {line}" for line in nets + ASLEEP if not line.startswith("lock")] + ["net lock 0 0"]
    lines += [cell, *extra] + (["end"] if end else [])
    return "\n".join(lines) + "\n"


def test_state_of_a_known_run():
    state = logic_state.read_state(state_text(), design())
    assert state["cells"] == {"divider.count$_DFF_": (1, 32)}
    assert state["nets"]["count"] == (1, 64)
    assert logic_state.active_cells(design(), state) == {"divider.count$_DFF_", "_2_"}
    levels = logic_state.node_levels(design(), state)
    assert levels["held"] == 0 and levels["rst_n"] == 1
    assert "count" not in levels


@pytest.mark.parametrize("text, message", [
    (state_text(end=False), "stopped early"),
    ("timeout: no lock\n", "stopped early"),
    (state_text(cell="cell divider.count$_DFF_ x 32"), "holds x"),
    (state_text(cell="cell divider.count$_DFF_ 1"), "cannot read"),
    (state_text(extra=["lock at 10 us"]), "cannot read"),
    (state_text(cell="net stray 0 0"), "nothing for divider.count"),
    (state_text().replace("net rdata[3] 1 0", "net rdata[3] 0 0"), "not asleep"),
])
def test_a_wrong_state_fails(text, message):
    with pytest.raises(LogicNetlistError, match=message):
        logic_state.read_state(text, design())


def test_testbench_samples_every_net_and_flop():
    text = logic_state.testbench(design(), {"fb": 0, "near": 0, "vlo": 0, "vhi": 1}, "state.txt")
    assert not re.search(r"@[A-Z]+@", text)
    assert 'dut.\\divider.count$_DFF_ .Q' in text
    assert 'dut.\\rdata [3]' in text
    assert "vhi = 1'b1;" in text and "fb = 1'b0;" in text


def test_testbench_needs_logic_levels():
    with pytest.raises(LogicNetlistError, match="near"):
        logic_state.testbench(design(), {"fb": 0, "near": 0.6, "vlo": 0, "vhi": 1}, "state.txt")
    with pytest.raises(LogicNetlistError, match="vhi"):
        logic_state.testbench(design(), {"fb": 0, "near": 0, "vlo": 0}, "state.txt")
