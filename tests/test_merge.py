"""layout/merge.py: parallel MOS fingers of an extracted netlist become one device."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge.py"
spec = importlib.util.spec_from_file_location("merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NETLIST = """.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=1.2u
X1 vss g a vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=1.5u l=1.2u
X2 b g vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1.2u
X3 a a vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=1.2u
X4 a g vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.6u
X5 a g b vss npn13g2 nx=1
X6 a g b vss npn13g2 nx=4
X7 a g b vss npn13g2 nx=4
X8 a g b vss npn13g2 nx=1
X9 b g a vss npn13g2 nx=1
C0 a vss 1.5f
.ends
"""


def params(line):
    return dict(w.split("=") for w in line.split() if "=" in w)


def test_fingers_with_swapped_ends_merge_into_their_sums():
    out = merge.merge(NETLIST.splitlines(keepends=True))
    x0 = [l for l in out if l.startswith("X0 ")]
    assert len(x0) == 1 and not any(l.startswith("X1 ") for l in out)
    p = params(x0[0])
    assert merge.value(p["w"]) == pytest.approx(2.0e-6)
    assert p["ng"] == "2"
    assert merge.value(p["ad"]) == pytest.approx(95e-15 + 0.17e-12)
    assert merge.value(p["ps"]) == pytest.approx(1.68e-6 + 0.88e-6)


def test_other_nets_gates_lengths_and_hbts_stay_apart():
    out = merge.merge(NETLIST.splitlines(keepends=True))
    names = [l.split()[0] for l in out if l[:1] in "XC"]
    assert names == ["X0", "X2", "X3", "X4", "X5", "X7", "X9", "C0"]
    assert "C0 a vss 1.5f\n" in out


def test_hbts_on_the_same_nets_merge_up_to_eight_emitters():
    out = merge.merge(NETLIST.splitlines(keepends=True))
    nx = {l.split()[0]: params(l)["nx"] for l in out if "npn13g2" in l}
    assert nx == {"X5": "5", "X7": "5", "X9": "1"}


def test_values_with_scale_suffixes():
    assert merge.value("95f") == pytest.approx(9.5e-14)
    assert merge.value("0.17p") == pytest.approx(1.7e-13)
    assert merge.value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        merge.value("1.2x")


def test_a_finger_without_width_fails():
    with pytest.raises(ValueError):
        merge.merge(["X0 a g vss vss sg13_lv_nmos l=1.2u\n"])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    src = tmp_path / "empty.spice"
    src.write_text("* nothing extracted\n")
    r = subprocess.run([sys.executable, str(SCRIPT), str(src), str(tmp_path / "out.spice")],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "no subcircuit" in r.stderr
