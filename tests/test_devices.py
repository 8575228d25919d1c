from pathlib import Path

import pytest

from siamesebiquad.devices import foreign_devices, instance_model, read_netlists, statements
from siamesebiquad.errors import MeasurementError

SPICE = Path(__file__).parent.parent / "spice"


# the circuits

def test_circuits_use_the_four_devices():
    assert foreign_devices(read_netlists(SPICE)) == []


def test_planted_low_vt_device_is_found():
    netlists = read_netlists(SPICE)
    text = netlists["opamp.spice"]
    line = next(line for line in text.splitlines() if line.startswith("xminp "))
    netlists["opamp.spice"] = text.replace(line, line.replace("pfet_01v8 ", "pfet_01v8_lvt "))
    assert foreign_devices(netlists) == [("opamp.spice", "xminp", "sky130_fd_pr__pfet_01v8_lvt")]


# the reader

def test_continuation_and_parameters():
    text = "* title\n.subckt top a b\nx1 a b\n+ sky130_fd_pr__nfet_01v8 w = 1 l=0.15 $ note\n.ends\n"
    lines = statements(text)
    assert lines[1] == "x1 a b sky130_fd_pr__nfet_01v8 w = 1 l=0.15"
    assert instance_model(lines[1]) == "sky130_fd_pr__nfet_01v8"


def test_unknown_subcircuit_and_primitives():
    netlists = {"a.spice": ".subckt a p n\nx1 p n b\nr1 p n 1k\nm1 p n n n nmos\nc1 p n 1f\n.ends\n"}
    assert foreign_devices(netlists) == [
        ("a.spice", "x1", "b"), ("a.spice", "r1", "primitive R"), ("a.spice", "m1", "primitive M")]


def test_own_subcircuit_in_another_file():
    netlists = {"a.spice": ".subckt a p\nx1 p b\n.ends\n", "b.spice": ".subckt b p\n.ends\n"}
    assert foreign_devices(netlists) == []


def test_garbled_lines_fail():
    with pytest.raises(MeasurementError):
        statements("+ w=1\n")
    with pytest.raises(MeasurementError):
        instance_model("x1 w=1")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_netlists(tmp_path)
