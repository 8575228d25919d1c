import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from siamesebiquad import loopgain, spice
from siamesebiquad.errors import MeasurementError, SimulationError
from siamesebiquad.loopgain import POSITIONS, SWEEPS, deck_text, loop_gain, phase_margin, probe_opamp, run_decks, tian
from siamesebiquad.spice import ROOT

CASES = Path(__file__).parent / "cases" / "loopgain"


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


# sweep edges, on the probe files of tests/cases/loopgain (make_cases.py there writes them)

def test_loop_gain_inside_the_sweep_gives_the_two_pole_margin():
    freq, gain = loop_gain(CASES, "pp_c0_int1i", "dm")
    margins, rises = phase_margin(freq, gain)
    # |T| = 1 where (f/200M)^2 (1 + (f/300M)^2) = 1
    crossing = 300e6 * np.sqrt((np.sqrt(1 + 4 * (200 / 300) ** 2) - 1) / 2)
    assert len(margins) == 1 and rises == 0
    assert margins[0] == pytest.approx(90 - np.degrees(np.arctan(crossing / 300e6)), abs=0.05)


def test_phase_margin_refuses_a_crossover_past_the_end_of_the_sweep():
    freq, gain = loop_gain(CASES, "pp_c0_int2i", "dm")
    with pytest.raises(MeasurementError, match="end of the sweep"):
        phase_margin(freq, gain)


def test_phase_margin_refuses_a_loop_below_0_db_at_the_start_of_the_sweep():
    freq, gain = loop_gain(CASES, "lp_c31_int1q", "cm")
    with pytest.raises(MeasurementError, match="start of the sweep"):
        phase_margin(freq, gain)


@pytest.mark.parametrize("edge", [0, -1])
def test_phase_margin_refuses_a_crossover_on_a_sweep_edge(edge):
    freq = np.geomspace(*SWEEPS["dm"], 121)
    gain = two_pole(freq, dc=1e4, first=1e4, second=3e8)
    gain = gain / np.abs(gain[edge])
    with pytest.raises(MeasurementError, match="sweep"):
        phase_margin(freq, gain)


def test_the_narrow_sweep_reads_the_margin_of_the_wide_one():
    wide = np.geomspace(1e5, 5e9, 188)
    narrow = np.geomspace(*SWEEPS["dm"], 121)
    for second in (1.5e8, 3e8, 6e8):
        assert phase_margin(narrow, two_pole(narrow, second=second))[0][0] == pytest.approx(
            phase_margin(wide, two_pole(wide, second=second))[0][0], abs=0.1)


def test_a_dip_through_0_db_inside_the_sweep_counts_as_a_crossing():
    freq = np.geomspace(*SWEEPS["dm"], 121)
    s = 1j * freq / 3e6
    dip = (1 + s / 50 + s ** 2) / (1 + s / 0.5 + s ** 2)
    margins, rises = phase_margin(freq, 2 * two_pole(freq) * dip)
    assert len(margins) == 2 and rises == 1


@pytest.mark.parametrize("garble", ["short", "other sweep", "nan"])
def test_loop_gain_refuses_a_garbled_probe_file(tmp_path, garble):
    shutil.copytree(CASES / "pp_c0_int1i", tmp_path / "pp_c0_int1i")
    path = tmp_path / "pp_c0_int1i" / "pp_c0_int1i_dm_i"
    lines = path.read_text().splitlines()
    if garble == "short":
        lines = lines[:-10]
        (tmp_path / "pp_c0_int1i" / "pp_c0_int1i_dm_v").write_text("\n".join(
            (tmp_path / "pp_c0_int1i" / "pp_c0_int1i_dm_v").read_text().splitlines()[:-10]) + "\n")
    elif garble == "other sweep":
        lines[5] = lines[5].replace(lines[5].split()[0], "1.30000000e+07", 1)
    else:
        lines[5] = " ".join(lines[5].split()[:1] + ["nan", "0"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        loop_gain(tmp_path, "pp_c0_int1i", "dm")


def test_phase_margin_refuses_a_short_or_unordered_sweep():
    with pytest.raises(MeasurementError, match="two or more"):
        phase_margin(np.array([1e6]), np.array([10.0]))
    with pytest.raises(MeasurementError, match="do not rise"):
        phase_margin(np.array([1e6, 1e9, 1e8]), np.array([10.0, 0.1, 1.0]))


# decks and their runs

def test_every_probe_deck_holds_one_position_with_both_sweeps():
    circuit = loopgain.circuit_text(Path("/h.spice"), Path("/n.spice"), Path("/run"), "pp", 31)
    text = deck_text(circuit, Path("/run/pp_c31_op/nodeset.spice"), "pp", 31, "int2q", POSITIONS["int2q"])
    assert text.startswith("* loop gain probes, mode pp, code 31, int2q\n")
    assert ".include /run/opamp_probe.spice" in text
    assert ".include /run/pp_c31_op/nodeset.spice" in text
    assert ".param mode=1 code=31" in text
    assert text.index("op\nwrnodev op_check.ic") < text.index("ac dec")
    assert text.count("ac dec 40 1e+06 1e+09") == 2 and text.count("ac dec 40 300000 3e+08") == 2
    assert re.findall(r"^wrdata (\S+)", text, re.M) == [
        "pp_c31_int2q_dm_v", "pp_c31_int2q_dm_i", "pp_c31_int2q_cm_v", "pp_c31_int2q_cm_i"]
    assert "xchi" not in text


def fake_run(failing=(), transient=()):
    """Stands in for ngspice: writes the operating point that the deck asks for, from the case files."""

    def run(deck, folder, timeout_s=600):
        if deck.stem in failing:
            raise SimulationError(f"ngspice on {deck.name} did not finish within 600 s")
        text = deck.read_text()
        for name in ("op.ic", "op_check.ic"):
            if f"wrnodev {name}" in text:
                source = "op_other.ic" if "other" in deck.stem else "op_reference.ic"
                shutil.copy(CASES / source, Path(folder) / name)
        return "Note: Transient op started\n" if deck.stem in transient else ""

    return run


def decks(tmp_path, names):
    operating, probes = {}, {}
    for case, positions in names.items():
        (tmp_path / case).mkdir()
        operating[case] = tmp_path / case / f"{case}.sp"
        operating[case].write_text("op\nwrnodev op.ic\n")
        probes[case] = {}
        for name in positions:
            (tmp_path / name).mkdir()
            probes[case][name] = tmp_path / name / f"{name}.sp"
            probes[case][name].write_text("op\nwrnodev op_check.ic\n")
    return operating, probes


def test_run_decks_passes_decks_at_their_case_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run())
    operating, probes = decks(tmp_path, {"lp_c0_op": ["lp_c0_int1i", "lp_c0_int2i"]})
    run_decks(operating, probes, jobs=2)
    nodeset = (tmp_path / "lp_c0_op" / "nodeset.spice").read_text()
    assert ".nodeset v(xdut.xchi.xint1.xamp.cmfb) = 0.61432" in nodeset


def test_run_decks_refuses_a_deck_at_another_operating_point(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run())
    operating, probes = decks(tmp_path, {"lp_c0_op": ["lp_c0_int1i", "lp_c0_other"]})
    with pytest.raises(SimulationError, match=r"1 of 3 decks failed: lp_c0_other: the operating point is 0\.0612043 V at xdut\.xchi\.xint1\.ap "):
        run_decks(operating, probes, jobs=2)


def test_run_decks_names_every_failed_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run(failing=("pp_c0_op", "lp_c0_int2i"), transient=("lp_c0_int1q",)))
    operating, probes = decks(tmp_path, {"lp_c0_op": ["lp_c0_int1i", "lp_c0_int2i", "lp_c0_int1q"],
                                         "pp_c0_op": ["pp_c0_int1i"]})
    with pytest.raises(SimulationError) as caught:
        run_decks(operating, probes, jobs=2)
    message = str(caught.value)
    assert message.startswith("3 of 6 decks failed: ")
    assert "pp_c0_op: ngspice on pp_c0_op.sp did not finish within 600 s" in message
    assert "lp_c0_int2i: ngspice on lp_c0_int2i.sp" in message
    assert "lp_c0_int1q: lp_c0_int1q.sp: the operating point fell back to a transient solution" in message
    assert "pp_c0_int1i" not in message and "lp_c0_int1i:" not in message


def test_fresh_folder_leaves_no_file_of_an_earlier_run(tmp_path):
    (tmp_path / "lp_c0_int1i").mkdir()
    (tmp_path / "lp_c0_int1i" / "op_check.ic").write_text(".ic v(vdd) = 1.8\n")
    folder = loopgain.fresh_folder(tmp_path / "lp_c0_int1i")
    assert [item.name for item in folder.iterdir()] == [".spiceinit"]


def test_operating_point_check_allows_the_rounding_of_wrnodev():
    reference = loopgain.read_nodes(CASES / "op_reference.ic")
    rounded = {node: value + 2e-5 for node, value in reference.items()}
    loopgain.check_operating_point(rounded, reference)
    with pytest.raises(MeasurementError, match="other nodes"):
        loopgain.check_operating_point({**reference, "extra": 0.0}, reference)


@pytest.mark.parametrize("line", [".ic v(vdd) = 1.7q1", ".ic v(vdd) = nan", ".ic vdd = 1.71", "1.71"])
def test_read_nodes_refuses_a_garbled_line(tmp_path, line):
    path = tmp_path / "op.ic"
    path.write_text((CASES / "op_reference.ic").read_text().replace(".ic v(vdd) = 1.71", line))
    with pytest.raises(MeasurementError, match="line 4"):
        loopgain.read_nodes(path)


def test_read_nodes_refuses_an_empty_or_missing_file(tmp_path):
    (tmp_path / "op.ic").write_text("* Circuit: nothing\n")
    with pytest.raises(MeasurementError, match="no node voltage"):
        loopgain.read_nodes(tmp_path / "op.ic")
    with pytest.raises(MeasurementError, match="does not exist"):
        loopgain.read_nodes(tmp_path / "none.ic")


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
