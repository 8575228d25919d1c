import re

import numpy as np
import pytest

from siamesebiquad.errors import MeasurementError, SimulationError
from siamesebiquad.loopgain import phase_margin, probe_opamp, tian
from siamesebiquad.spice import ROOT


def probe_runs(y11, y12, y21, y22):
    """What the two Tian runs read on a two-port with the break between its ports."""
    total = y11 + y12 + y21 + y22
    vv = -(y11 + y21) / total
    ii = (y21 + y22) / total - 1
    return vv, ii


# known loops

def test_tian_unilateral_matches_the_dependent_source():
    freq = np.logspace(5, 9, 41)
    s = 2j * np.pi * freq
    source = 1e-3 / (1 + s / 2e6)
    load = 1 / 2e3 + s * 1e-12
    driver = 1 / 10.0 + s * 0.2e-12
    gain = tian(*probe_runs(driver, source, 0, load))
    assert np.allclose(gain, source / (driver + load), rtol=1e-9)


@pytest.mark.parametrize("driver_ohm", [10.0, 1e3, 1e5])
def test_tian_holds_for_any_driver_impedance(driver_ohm):
    gain = tian(*probe_runs(1 / driver_ohm, 0.1, 0, 1 / 2e3))
    assert gain == pytest.approx(0.1 / (1 / driver_ohm + 1 / 2e3), rel=1e-9)


@pytest.mark.parametrize("reverse", [0.0, 2e-4, -5e-4 + 1e-4j])
def test_tian_is_minus_one_where_the_closed_loop_has_its_pole(reverse):
    y11, y22 = 1e-3 + 2e-4j, 5e-4
    forward = -(y11 + y22 + reverse) * (1 + 1e-9)
    gain = tian(*probe_runs(y11, forward, reverse, y22))
    assert gain == pytest.approx(-1, abs=1e-3)


def test_tian_sign_of_negative_feedback_is_positive():
    assert tian(*probe_runs(1e-3, 0.1, 0, 1e-3)).real > 0
    assert tian(*probe_runs(1e-3, -0.1, 0, 1e-3)).real < 0


# phase margin

def two_pole(freq, dc=1e4, first=1e4, second=3e8):
    s = 1j * freq
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(3, 10, 701)
    margins, rises = phase_margin(freq, two_pole(freq))
    crossing = 1e8 * 1.0
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 3e8))
    assert len(margins) == 1 and rises == 0
    assert margins[0] == pytest.approx(expected, abs=1.0)


def test_phase_margin_catches_a_factor_of_two_in_the_second_pole():
    freq = np.logspace(3, 10, 701)
    near, _ = phase_margin(freq, two_pole(freq, second=1.5e8))
    far, _ = phase_margin(freq, two_pole(freq, second=3e8))
    assert far[0] - near[0] > 10


def test_phase_margin_of_a_loop_past_minus_180_is_negative():
    freq = np.logspace(3, 10, 701)
    delay = np.exp(-2j * np.pi * freq * 3e-9)
    gain = two_pole(freq) * delay
    margins, _ = phase_margin(freq, gain)
    crossing = freq[np.argmax(np.abs(gain) < 1)]
    expected = 180 - 90 - np.degrees(np.arctan(crossing / 3e8)) - 360 * crossing * 3e-9
    assert expected < 0
    assert margins[0] == pytest.approx(expected, abs=1.5)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        phase_margin(freq, two_pole(freq))


# probe copy of the opamp

SCHEMATIC = """* opamp
.subckt opamp inp inn outp outn vcm ib vdd vss
xmloadp d1p cmfb degp vss sky130_fd_pr__nfet_01v8 w=16 l=2 $ flicker noise
xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=16 l=2
xrdegp degp vss vss sky130_fd_pr__res_high_po w=1.41 l=10
xmcma cmfb avg cmsa cmsa sky130_fd_pr__pfet_01v8 w=40 l=0.15
xmcmdiode cmfb cmfb degd vss sky130_fd_pr__nfet_01v8 w=5.5 l=2
.ends opamp
"""

# Magic's flat form, fingers in both drain/source orders and one diode finger source first
EXTRACTED = """* extracted opamp
.subckt opamp inp inn outp outn vcm ib vdd
+ vss
X0 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X1 degp cmfb d1p vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58
+ w=4 l=2
X2 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X3 degn cmfb d1n vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X4 d1n cmfb degn vss
+ sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X5 cmfb cmfb degd vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.8 as=0.8 ps=5.8 w=2.75 l=2
X6 degd cmfb cmfb vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.8 as=0.8 ps=5.8
+ w=2.75 l=2
X7 cmfb avg cmsa cmsa sky130_fd_pr__pfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=0.15
X8 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends
"""


def gates(text):
    """Gate net of every instance in a netlist, + lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return {fields[0]: fields[2] for fields in map(str.split, statements)
            if len(fields) > 5 and fields[0][0] in "xX"}


def test_probe_opamp_moves_only_the_load_gates():
    text = probe_opamp(SCHEMATIC, SCHEMATIC)
    assert text.startswith(".subckt opamp_probe inp inn outp outn vcm ib vdd vss\n")
    assert "xmloadp d1p cmfb_load degp vss sky130_fd_pr__nfet_01v8 w=16 l=2 $ flicker noise" in text
    assert "xmloadn d1n cmfb_load degn vss" in text
    assert "xmcmdiode cmfb cmfb degd vss" in text
    assert "xmcma cmfb avg cmsa cmsa" in text
    assert "xrdegp degp vss vss sky130_fd_pr__res_high_po w=1.41 l=10" in text
    assert "vprobec cmfb cmfb_load" in text
    assert "iprobec 0 cmfb_load" in text


def test_probe_opamp_reads_an_extracted_opamp():
    text = probe_opamp(EXTRACTED, SCHEMATIC)
    moved = {name for name, gate in gates(text).items() if gate == "cmfb_load"}
    assert moved == {"X0", "X1", "X2", "X3", "X4"}
    assert gates(text)["X5"] == gates(text)["X6"] == "cmfb"
    assert "X1 degp cmfb_load d1p vss sky130_fd_pr__nfet_01v8" in text
    assert "+ w=4 l=2" not in text
    assert "+ w=2.75 l=2" in text
    assert text.startswith(".subckt opamp_probe inp inn outp outn vcm ib vdd\n+ vss\n")


def test_probe_opamp_reads_the_schematic_from_the_project_root():
    text = probe_opamp((ROOT / "spice/opamp.spice").read_text())
    assert "cmfb_load" in gates(text).values()


@pytest.mark.parametrize("load, diode", [
    ("16", "5.5"), ("16u", "5.5u"), ("1.6e-05", "5.5e-06"), ("16U", "5.5e-6"), ("8 m=2", "5.5")])
def test_probe_opamp_reads_every_width_form(load, diode):
    netlist = SCHEMATIC.replace("w=16", f"w={load}").replace("w=5.5", f"w={diode}")
    assert "cmfb_load" in gates(probe_opamp(netlist, SCHEMATIC)).values()
    assert "cmfb_load" in gates(probe_opamp(SCHEMATIC, netlist)).values()


def test_probe_opamp_ignores_a_width_in_a_comment():
    netlist = SCHEMATIC.replace("$ flicker noise", "$ w=99 in the layout")
    assert gates(probe_opamp(netlist, SCHEMATIC))["xmloadp"] == "cmfb_load"


def test_probe_opamp_allows_one_percent_of_width():
    probe_opamp(SCHEMATIC.replace("xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=16",
                                  "xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=16.3"), SCHEMATIC)
    with pytest.raises(SimulationError, match="loads"):
        probe_opamp(SCHEMATIC.replace("xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=16",
                                      "xmloadn d1n cmfb degn vss sky130_fd_pr__nfet_01v8 w=16.4"), SCHEMATIC)


@pytest.mark.parametrize("right, wrong", [
    ("+ sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2",
     "+ sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=7 l=2"),
    ("X2 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2",
     "X2 d1p cmfb degp vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8n l=2")])
def test_probe_opamp_refuses_a_wrong_load_width(right, wrong):
    assert right in EXTRACTED
    with pytest.raises(SimulationError, match="first-stage loads"):
        probe_opamp(EXTRACTED.replace(right, wrong), SCHEMATIC)


def test_probe_opamp_keeps_a_diode_written_source_first():
    netlist = SCHEMATIC.replace("xmcmdiode cmfb cmfb degd", "xmcmdiode degd cmfb cmfb")
    text = probe_opamp(netlist, SCHEMATIC)
    assert gates(text)["xmcmdiode"] == "cmfb"
    assert gates(text)["xmloadp"] == gates(text)["xmloadn"] == "cmfb_load"


def test_probe_opamp_refuses_to_move_a_diode_finger():
    # the finger has lost its drain to cmfb, so it would be moved and the probe would open another loop
    broken = EXTRACTED.replace("X6 degd cmfb cmfb vss", "X6 degd cmfb cmfbx vss")
    with pytest.raises(SimulationError, match="first-stage loads"):
        probe_opamp(broken, SCHEMATIC)


@pytest.mark.parametrize("line", [
    "+ w=4 l=2",
    "X5 cmfb cmfb degd vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.8 as=0.8 ps=5.8 w=2.75 l=2"])
def test_probe_opamp_refuses_a_missing_width(line):
    assert line in EXTRACTED
    without = re.sub(r" w=\S+", "", line)
    with pytest.raises(SimulationError, match="no w="):
        probe_opamp(EXTRACTED.replace(line, without), SCHEMATIC)


def test_probe_opamp_refuses_a_schematic_without_a_width():
    with pytest.raises(SimulationError, match="xmcmdiode has its gate on cmfb but no w="):
        probe_opamp(SCHEMATIC, SCHEMATIC.replace(" w=5.5", ""))


def test_probe_opamp_refuses_an_opamp_without_cmfb():
    with pytest.raises(SimulationError, match="no transistor gate"):
        probe_opamp(SCHEMATIC.replace("cmfb", "bias"), SCHEMATIC)
    with pytest.raises(SimulationError, match="no opamp"):
        probe_opamp("* nothing here\n", SCHEMATIC)
    with pytest.raises(SimulationError, match="schematic has no opamp"):
        probe_opamp(SCHEMATIC, "* nothing here\n")
