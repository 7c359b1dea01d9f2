import numpy as np
import pytest

from opal import characterise, netlist

CELLS = """
.subckt inv a y vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u  $ comment
xm2 y a vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
xq1 vdd a y vss npn13G2 Nx=1
.ends inv
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends pair
"""


def test_lv_devices_carry_hierarchical_nodes():
    found = netlist.lv_devices(CELLS, "pair", "xtop", ["a", "b", "vdd", "0"])
    names = [name for name, _, _ in found]
    assert names == ["xtop.x1.xm1", "xtop.x1.xm2", "xtop.x2.xm1", "xtop.x2.xm2"]
    assert found[1][2] == ["xtop.mid", "a", "0", "0"]
    assert found[2][2] == ["b", "xtop.mid", "vdd", "vdd"]


def test_hbt_is_not_an_lv_device():
    found = netlist.lv_devices(CELLS, "inv", "xinv", ["a", "y", "vdd", "0"])
    assert {model for _, model, _ in found} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_wrong_node_count_raises():
    with pytest.raises(netlist.NetlistError):
        netlist.lv_devices(CELLS, "pair", "xtop", ["a", "b", "vdd"])


def test_missing_subcircuit_raises():
    with pytest.raises(netlist.NetlistError):
        netlist.lv_devices(CELLS, "opal_top", "xtop", [])


def test_continuation_first_raises():
    with pytest.raises(netlist.NetlistError):
        netlist.parse_subcircuits("+ w=1u\n")


def test_figures_reads_name_value_lines():
    text = "noise\nlocked = 1\nmodel_error_pct = 4.5e+00\nlocked = 0\nnot a figure = x\n"
    assert characterise.figures(text) == {"locked": [1.0, 0.0], "model_error_pct": [4.5]}


def test_stress_finds_the_worst_pair_held_long_enough():
    time = np.linspace(0, 200e-12, 2001)
    low = np.zeros_like(time)
    long_high = np.where((time > 50e-12) & (time < 100e-12), 1.3, 1.0)
    short_spike = np.where((time > 150e-12) & (time < 160e-12), 2.0, 0.9)
    devices = [("xa", "sg13_lv_nmos", ["d1", "g1", "0", "0"]), ("xb", "sg13_lv_nmos", ["d2", "g2", "0", "0"])]
    for first, second in ((long_high, short_spike), (short_spike, long_high)):
        columns = {"d1": first, "g1": low, "d2": second, "g2": low}
        worst, where = characterise.stress(devices, columns, time)
        assert worst == pytest.approx(1.3, abs=1e-6)
        assert ("xa" if first is long_high else "xb") in where


def test_stress_without_a_waveform_raises():
    time = np.linspace(0, 100e-12, 101)
    with pytest.raises(characterise.SimulationError):
        characterise.stress([("xa", "sg13_lv_nmos", ["d", "g", "0", "0"])], {"d": time * 0}, time)
