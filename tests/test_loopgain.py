import numpy as np
import pytest

from siamesebiquad.errors import MeasurementError, SimulationError
from siamesebiquad.loopgain import phase_margin, probe_opamp, tian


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

OPAMP = """* opamp
.subckt opamp inp inn outp outn vcm ib vdd vss
xload d1p cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xdiode cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends opamp
"""


def test_probe_opamp_moves_only_the_load_gates():
    text = probe_opamp(OPAMP)
    assert "xload d1p cmfb_load vss vss" in text
    assert "xdiode cmfb cmfb vss vss" in text
    assert "vprobec cmfb cmfb_load" in text


def test_probe_opamp_refuses_an_opamp_without_cmfb():
    with pytest.raises(SimulationError):
        probe_opamp(OPAMP.replace("cmfb", "bias"))
    with pytest.raises(SimulationError):
        probe_opamp("* nothing here\n")
