import math
from pathlib import Path

import numpy as np
import pytest

from siamesebiquad.errors import CaptureError, MeasurementError
from siamesebiquad.measure import check_capture, tone_lag, tone_phase
from siamesebiquad.spice import read_wrdata

CASES = Path(__file__).parent / "cases"

FREQ = 7.5e6
PERIOD = 1.0 / FREQ
OMEGA = 2 * math.pi * FREQ
VDD = 1.8
CYCLES = 4
SETTLE = 3 * PERIOD


def uneven_time(cycles, seed=1, points_per_cycle=60):
    # steps between 0.3 and 1.7 of the mean, as ngspice produces around edges
    rng = np.random.default_rng(seed)
    mean = PERIOD / points_per_cycle
    steps = mean * rng.uniform(0.3, 1.7, size=int(cycles * points_per_cycle * 1.5))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    end = cycles * PERIOD
    time = time[time < end]
    return np.append(time, end)


def tone(time, amplitude, offset, lag_deg, start_deg=23.0):
    return offset + amplitude * np.cos(OMEGA * time + math.radians(start_deg - lag_deg))


def startup(time, amplitude=1.5, decay_cycles=0.6):
    return amplitude * np.exp(-time / (decay_cycles * PERIOD)) * np.cos(OMEGA * time + 2.0)


# tone phase on synthetic tones

@pytest.mark.parametrize("lag", [37.0, 127.0, -37.0, 250.0])
def test_tone_phase_known_lag(lag):
    time = uneven_time(12, seed=int(abs(lag)))
    reference = tone(time, 0.2, 0.3, 0.0)
    response = tone(time, 0.7, -0.1, lag) + startup(time)
    assert tone_phase(time, reference, response, FREQ, CYCLES) == pytest.approx(lag, abs=0.2)


def test_tone_phase_uses_last_cycles():
    time = uneven_time(12, seed=5)
    reference = tone(time, 0.2, 0.3, 0.0)
    response = tone(time, 0.7, -0.1, 37.0) + startup(time)
    settled = tone_phase(time, reference, response, FREQ, CYCLES)

    # the same measurement over the first cycles only sees the start-up transient
    early = time <= (CYCLES + 0.5) * PERIOD
    disturbed = tone_phase(time[early], reference[early], response[early], FREQ, CYCLES)
    assert settled == pytest.approx(37.0, abs=0.2)
    assert abs(disturbed - 37.0) > 1.0


@pytest.mark.parametrize("lag, wrapped", [(290.0, -70.0), (-100.0, 260.0), (-60.0, -60.0), (400.0, 40.0)])
def test_tone_phase_wraps(lag, wrapped):
    time = uneven_time(8, seed=3)
    reference = tone(time, 0.2, 0.0, 0.0)
    response = tone(time, 0.5, 0.0, lag)
    assert tone_phase(time, reference, response, FREQ, CYCLES) == pytest.approx(wrapped, abs=0.2)


def test_tone_phase_on_ngspice_rc():
    # RC lowpass at its own 1 MHz corner lags by 45 deg
    data = read_wrdata(CASES / "rc_tran.txt", ["v(in)", "v(out)"])
    lag = tone_phase(data["scale"], data["v(in)"], data["v(out)"], 1e6, 2)
    assert lag == pytest.approx(45.0, abs=0.2)


def test_tone_phase_refuses_coarse_capture():
    time = np.linspace(0.0, 8 * PERIOD, 8 * 5 + 1)
    reference = tone(time, 0.2, 0.0, 0.0)
    response = tone(time, 0.2, 0.0, 30.0)
    with pytest.raises(CaptureError, match="too coarse"):
        tone_phase(time, reference, response, FREQ, CYCLES)


def test_tone_phase_refuses_missing_tone():
    time = uneven_time(8, seed=4)
    reference = tone(time, 0.2, 0.0, 0.0)
    response = 0.2 * np.cos(2 * math.pi * 3.1 * FREQ * time)
    with pytest.raises(CaptureError, match="no tone"):
        tone_phase(time, reference, response, FREQ, CYCLES)


@pytest.mark.parametrize("cycles", [0, 2.5, -1, True])
def test_tone_phase_refuses_bad_cycles(cycles):
    time = uneven_time(8)
    reference = tone(time, 0.2, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="cycles"):
        tone_phase(time, reference, reference, FREQ, cycles)


# captures

LAG = 68.0


def good_capture():
    time = uneven_time(10, seed=7)
    signal_in = 0.2 * np.cos(OMEGA * time)
    swing = 0.25 * np.cos(OMEGA * time - math.radians(LAG))
    outp = 0.9 + swing
    outn = 0.9 - swing
    return time, {"in": signal_in, "out": outp - outn, "outp": outp, "outn": outn}


def missing_key(time, signals):
    del signals["outn"]
    return time, signals


def empty_array(time, signals):
    signals["out"] = np.array([])
    return time, signals


def empty_time(time, signals):
    return np.array([]), {key: np.array([]) for key in signals}


def unequal_lengths(time, signals):
    signals["in"] = signals["in"][:-1]
    return time, signals


def short_capture(time, signals):
    keep = time < 6.5 * PERIOD
    return time[keep], {key: values[keep] for key, values in signals.items()}


def clipped(time, signals):
    for key in ("outp", "outn"):
        signals[key] = np.clip(0.9 + 3.6 * (signals[key] - 0.9), 0.02, VDD - 0.02)
    signals["out"] = signals["outp"] - signals["outn"]
    return time, signals


def near_ground(time, signals):
    signals["outp"] = signals["outp"] - 0.62
    signals["outn"] = signals["outn"] - 0.62
    return time, signals


def silent_output(time, signals):
    swing = 1e-4 * np.cos(OMEGA * time)
    signals["outp"] = 0.9 + swing
    signals["outn"] = 0.9 - swing
    signals["out"] = 2 * swing
    return time, signals


def silent_input(time, signals):
    signals["in"] = 1e-4 * np.cos(OMEGA * time)
    return time, signals


def nan_sample(time, signals):
    signals["out"] = signals["out"].copy()
    signals["out"][len(time) // 2] = np.nan
    return time, signals


def nan_time(time, signals):
    time = time.copy()
    time[10] = np.nan
    return time, signals


def inf_sample(time, signals):
    signals["outp"] = signals["outp"].copy()
    signals["outp"][len(time) - 3] = np.inf
    return time, signals


def repeated_time(time, signals):
    time = time.copy()
    time[40] = time[39]
    return time, signals


def reversed_time(time, signals):
    time = time.copy()
    time[40], time[41] = time[41], time[40]
    return time, signals


FAULTS = [
    missing_key,
    empty_array,
    empty_time,
    unequal_lengths,
    short_capture,
    clipped,
    near_ground,
    silent_output,
    silent_input,
    nan_sample,
    nan_time,
    inf_sample,
    repeated_time,
    reversed_time,
]


def test_good_capture_passes():
    time, signals = good_capture()
    check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=SETTLE)
    assert tone_lag(time, signals, FREQ, VDD, CYCLES, SETTLE) == pytest.approx(LAG, abs=0.2)


def test_clipping_during_settling_is_allowed():
    time, signals = good_capture()
    early = time < 0.5 * SETTLE
    signals["outp"] = np.where(early, VDD, signals["outp"])
    signals["outn"] = np.where(early, 0.0, signals["outn"])
    check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=SETTLE)
    with pytest.raises(CaptureError, match="clipped"):
        check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=0.0)


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_check_capture_refuses(fault):
    time, signals = fault(*good_capture())
    with pytest.raises(CaptureError):
        check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=SETTLE)


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.__name__)
def test_tone_lag_refuses(fault):
    time, signals = fault(*good_capture())
    with pytest.raises(CaptureError):
        tone_lag(time, signals, FREQ, VDD, CYCLES, SETTLE)


@pytest.mark.parametrize(
    "fault, words",
    [
        (missing_key, "outn"),
        (empty_array, "empty"),
        (short_capture, "fewer than the 4"),
        (clipped, "clipped"),
        (near_ground, "clipped"),
        (silent_output, "output is silent"),
        (silent_input, "input is silent"),
        (nan_sample, "non-finite"),
        (inf_sample, "non-finite"),
        (repeated_time, "strictly increasing"),
    ],
    ids=lambda item: getattr(item, "__name__", ""),
)
def test_capture_messages(fault, words):
    time, signals = fault(*good_capture())
    with pytest.raises(CaptureError, match=words):
        check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=SETTLE)


def test_settle_past_the_end_is_short():
    time, signals = good_capture()
    with pytest.raises(CaptureError, match="fewer than"):
        check_capture(time, signals, FREQ, VDD, CYCLES, settle_s=2 * time[-1])
