import pytest

from opal import spice


def test_fill_replaces_every_placeholder():
    assert spice.fill("v1 a 0 @V@\n.tran 1p @T@", {"V": 1.2, "T": "2n"}) == "v1 a 0 1.2\n.tran 1p 2n"


def test_fill_with_a_placeholder_left_raises():
    with pytest.raises(spice.SimulationError):
        spice.fill("v1 a 0 @V@ @W@", {"V": 1})


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "error on line 12", "Warning: timestep too small",
                                  "run simulation(s) aborted", "Could not find model sg13_lv_nmos"])
def test_fatal_lines_are_caught(line):
    assert spice.FATAL.search(line)


@pytest.mark.parametrize("line", ["Circuit: pump bench: static phase error of pfd and charge pump",
                                  "Warning: singular matrix:  check node vpm", "cload = 8.3e-13"])
def test_ordinary_lines_pass(line):
    assert not spice.FATAL.search(line)


def test_corner_needs_the_signoff_environment(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_CORNER": "tt"})
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}
    with pytest.raises(spice.SimulationError):
        spice.Corner(environ)
    netlist.write_text("* cells\n")
    corner = spice.Corner(environ)
    assert (corner.vdd, corner.vcc) == (1.2, 2.5)


def test_compose_puts_models_after_the_title(tmp_path):
    header = tmp_path / "h.spice"
    netlist = tmp_path / "c.spice"
    header.write_text("")
    netlist.write_text("")
    environ = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "2.375"}
    lines = spice.compose("title\nv1 a 0 1\n.end", spice.Corner(environ)).splitlines()
    assert lines[0] == "title"
    assert lines[1] == f".include {header}"
    assert lines[-1] == ".end"
