import math
from pathlib import Path

import numpy as np
import pytest

from siamesebiquad import swing
from siamesebiquad.distortion import COUNTED, MAX_DRIFT_DB, harmonics, thd
from siamesebiquad.errors import CaptureError, MeasurementError, SimulationError
from siamesebiquad.measure import check_capture

FREQ = 2e6
PERIOD = 1.0 / FREQ
OMEGA = 2 * math.pi * FREQ
VDD = 1.71
VCM = 0.67
CYCLES = 8
SETTLE = 2 * PERIOD


def simulator_time(cycles, seed=3, points_per_cycle=600):
    # steps between 0.3 and 1.7 of the mean, with a burst of short ones as at a breakpoint
    rng = np.random.default_rng(seed)
    mean = PERIOD / points_per_cycle
    steps = mean * rng.uniform(0.3, 1.7, size=int(cycles * points_per_cycle * 1.5))
    steps[1000:1040] = mean / 50
    time = np.concatenate(([0.0], np.cumsum(steps)))
    end = cycles * PERIOD
    time = time[time < end]
    return np.append(time, end)


def cubic(x, a3):
    return x + a3 * x**3


def capture(time, output):
    """A differential capture whose single-ended outputs sit on vcm."""
    drive = np.cos(OMEGA * time)
    return {"in": drive, "out": output, "outp": VCM + output / 2, "outn": VCM - output / 2}


# harmonics of a known cubic on uneven points

@pytest.mark.parametrize("amplitude, a3", [(1.0, 1e-3), (0.5, 4e-3), (1.02, -2e-4)])
def test_cubic_hd3_exact(amplitude, a3):
    time = simulator_time(CYCLES + 2)
    signal = 0.013 + cubic(amplitude * np.cos(OMEGA * time + 0.7), a3)
    figures = thd(time, signal, FREQ, CYCLES)

    # x^3 = A^3 (3 cos + cos 3)/4
    tone = amplitude + 0.75 * a3 * amplitude**3
    third = abs(a3) * amplitude**3 / 4
    assert figures["amplitude"] == pytest.approx(abs(tone), rel=1e-9)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(third / abs(tone)), abs=1e-6)
    assert figures["hd3_db"] == pytest.approx(figures["thd_db"], abs=1e-6)
    assert figures["hd2_db"] < -250


def test_cubic_hd3_small_signal_rule():
    amplitude, a3 = 1.0, 1e-4
    time = simulator_time(CYCLES + 1, seed=11)
    figures = thd(time, cubic(amplitude * np.sin(OMEGA * time), a3), FREQ, CYCLES)
    assert 10 ** (figures["thd_db"] / 20) == pytest.approx(a3 * amplitude**2 / 4, rel=1e-3)


def test_sum_over_the_counted_harmonics():
    time = simulator_time(CYCLES + 1, seed=5)
    phase = OMEGA * time
    levels = {2: 1e-4, 3: 3e-4, 5: 2e-5, 7: 1e-5, 11: 3e-5, 15: 1e-5, 21: 1e-3}
    signal = np.cos(phase) + sum(level * np.cos(order * phase + order) for order, level in levels.items())
    figures = thd(time, signal, FREQ, CYCLES)

    # the 21st is fitted but not counted
    counted = math.sqrt(sum(level**2 for order, level in levels.items() if order <= COUNTED))
    assert figures["thd_db"] == pytest.approx(20 * math.log10(counted), abs=1e-6)
    phasors, _ = harmonics(time, signal, FREQ, CYCLES)
    assert abs(phasors[4]) == pytest.approx(2e-5, rel=1e-5)


def test_hard_nonlinearity_is_settled():
    # a soft clip has harmonics far past those fitted, which must not read as unsettled
    time = simulator_time(CYCLES + 1, seed=6)
    signal = np.tanh(2.5 * np.cos(OMEGA * time))
    figures = thd(time, signal, FREQ, CYCLES)
    assert -30 < figures["thd_db"] < -10
    assert figures["drift_db"] < MAX_DRIFT_DB


def test_last_cycles_after_settling():
    time = simulator_time(CYCLES + 12, seed=2)
    settled = cubic(np.cos(OMEGA * time), 1e-3)
    start = np.exp(-time / PERIOD) * np.cos(1.3 * OMEGA * time)
    figures = thd(time, settled + start, FREQ, CYCLES)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(2.5e-4 / 1.00075), abs=0.01)

    # the same window over the start-up is refused
    early = time <= (CYCLES + 0.5) * PERIOD
    with pytest.raises(CaptureError, match="not a settled periodic tone"):
        thd(time[early], (settled + start)[early], FREQ, CYCLES)


# refused captures

def test_unsettled_capture_refused():
    time = simulator_time(CYCLES + 1, seed=4)
    # the filter's own ringing near the tone, not yet decayed
    start = 1e-3 * np.exp(-time / (4 * PERIOD)) * np.cos(0.93 * OMEGA * time)
    with pytest.raises(CaptureError, match="not a settled periodic tone"):
        thd(time, np.cos(OMEGA * time) + start, FREQ, CYCLES)


def test_second_tone_refused():
    time = simulator_time(CYCLES + 1, seed=9)
    signal = np.cos(OMEGA * time) + 1e-4 * np.cos(1.37 * OMEGA * time)
    with pytest.raises(CaptureError, match="not a settled periodic tone"):
        thd(time, signal, FREQ, CYCLES)


def test_odd_cycle_count_refused():
    time = simulator_time(CYCLES + 1)
    with pytest.raises(MeasurementError, match="even"):
        thd(time, np.cos(OMEGA * time), FREQ, 7)


def test_short_capture_refused():
    time = simulator_time(CYCLES - 1)
    with pytest.raises(CaptureError, match="fewer than the 8 needed"):
        thd(time, np.cos(OMEGA * time), FREQ, CYCLES)


def test_coarse_capture_refused():
    time = np.linspace(0, (CYCLES + 1) * PERIOD, (CYCLES + 1) * 60 + 1)
    with pytest.raises(CaptureError, match="too coarse"):
        thd(time, np.cos(OMEGA * time), FREQ, CYCLES)


def test_silent_capture_refused():
    time = simulator_time(CYCLES + 1)
    with pytest.raises(CaptureError, match="no tone"):
        thd(time, np.full(time.size, 0.2), FREQ, CYCLES)
    with pytest.raises(CaptureError, match="no tone"):
        thd(time, 0.3 * np.cos(3.1 * OMEGA * time), FREQ, CYCLES)


def test_non_finite_capture_refused():
    time = simulator_time(CYCLES + 1)
    signal = np.cos(OMEGA * time)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(CaptureError, match="non-finite"):
        thd(time, signal, FREQ, CYCLES)


def test_garbled_time_refused():
    time = simulator_time(CYCLES + 1)
    time[200] = time[199]
    with pytest.raises(CaptureError, match="not strictly increasing"):
        thd(time, np.cos(OMEGA * time), FREQ, CYCLES)


def test_pure_tone_reads_far_below_any_limit():
    time = simulator_time(CYCLES + 1, seed=8)
    phasors, residual = harmonics(time, 0.8 * np.cos(OMEGA * time), FREQ, CYCLES)
    assert abs(phasors[0]) == pytest.approx(0.8, rel=1e-12)
    assert np.abs(phasors[1:]).max() < 1e-12 and residual < 1e-12


def test_full_swing_capture_passes_and_clipped_refused():
    time = simulator_time(CYCLES + 3)
    output = cubic(1.02 * np.cos(OMEGA * time), 1e-4)
    check_capture(time, capture(time, output), FREQ, VDD, CYCLES, settle_s=SETTLE)

    # the bottom of the swing at 0.05 V over ground
    with pytest.raises(CaptureError, match="clipped"):
        check_capture(time, capture(time, 1.26 * output), FREQ, VDD, CYCLES, settle_s=SETTLE)


def test_missing_output_refused():
    time = simulator_time(CYCLES + 3)
    signals = capture(time, np.cos(OMEGA * time))
    del signals["outn"]
    with pytest.raises(CaptureError, match="lacks the signal"):
        check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=SETTLE)


# bench pieces

def test_max_step_only_tightens(monkeypatch):
    monkeypatch.delenv("SWING_MAX_STEP_NS", raising=False)
    assert swing.max_step() == 1e-9
    monkeypatch.setenv("SWING_MAX_STEP_NS", "0.5")
    assert swing.max_step() == pytest.approx(0.5e-9)
    for text in ("2", "0", "-1", "nan", "half"):
        monkeypatch.setenv("SWING_MAX_STEP_NS", text)
        with pytest.raises(MeasurementError, match="SWING_MAX_STEP_NS"):
            swing.max_step()


def test_tone_deck_tolerances_and_window():
    case = swing.CASES[0]
    deck = swing.tone_deck(case, "header.spice", "cells.spice", 17, 1.05, 1e-9, {"p": "xmoutp", "n": "xmoutn"})
    assert "@m.xdut.xchi.xint2.xamp.xmoutn.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    assert "wrdata room roomp_i roomn_i roomp_q roomn_q" in deck
    assert ".options reltol=1e-6 vntol=1e-9 abstol=1e-15" in deck
    assert ".param mode=1 code=17" in deck
    stop = case.settle_s + swing.CYCLES / case.freq
    assert f"tran 1e-09 {stop:.9g} 0 1e-09" in deck
    assert "sin(0 {drive/2} 2e+06 1.25e-07)" in deck


def test_drift_limit_sits_below_the_budget():
    assert MAX_DRIFT_DB <= swing.LIMIT_DB - 20


# the output devices whose Vds - Vdsat the swing run reads

CASES = Path(__file__).parent / "cases" / "swing"


def test_output_devices_found_in_the_opamp_only():
    assert swing.output_devices(CASES / "opamp_outputs.spice") == {"p": "xmoutp", "n": "xm11"}


def test_output_devices_refuses_two_on_one_side():
    with pytest.raises(MeasurementError, match="2 nfet instances with drain outp"):
        swing.output_devices(CASES / "opamp_two_outputs.spice")


def test_output_devices_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        swing.output_devices(tmp_path / "none.spice")


def test_headroom_vectors_name_the_int2_devices():
    vectors = dict(swing.headroom_vectors({"p": "xmoutp", "n": "xm11"}))
    device = "@m.xdut.xchq.xint2.xamp.xm11.msky130_fd_pr__nfet_01v8"
    assert vectors["roomn_q"] == f"{device}[vds] - {device}[vdsat]"
    assert len(vectors) == 4
