import math

import numpy as np
import pytest

from siamesebiquad.errors import MeasurementError
from siamesebiquad.response import farthest, gain_at, image_db, lowpass_f3db, passband_centre

LOWPASS_CORNER = 7.5e6
CENTRE = 2e6
HALF_BANDWIDTH = 1.5e6


def butterworth(freq, corner):
    s = 2j * math.pi * np.asarray(freq) / (2 * math.pi * corner)
    return 1.0 / (s * s + math.sqrt(2.0) * s + 1.0)


def complex_bandpass(freq):
    # lowpass prototype shifted up to the centre, as the polyphase mode does
    return butterworth(np.asarray(freq) - CENTRE, HALF_BANDWIDTH)


def lowpass_sweep(start=1e4, stop=1e8):
    freq = np.logspace(math.log10(start), math.log10(stop), int(50 * math.log10(stop / start)) + 1)
    return freq, butterworth(freq, LOWPASS_CORNER)


def bandpass_sweep(start=1e5, stop=2e7):
    freq = np.logspace(math.log10(start), math.log10(stop), int(40 * math.log10(stop / start)) + 1)
    return freq, complex_bandpass(freq)


def image_drives(freq, wanted_over_image_i, wanted_over_image_q):
    h = complex_bandpass(freq)
    positive = {"i": h, "q": -1j * h}
    negative = {"i": h * 10 ** (-wanted_over_image_i / 20), "q": 1j * h * 10 ** (-wanted_over_image_q / 20)}
    return positive, negative


# figures on analytic responses

def test_lowpass_f3db():
    freq, h = lowpass_sweep()
    assert lowpass_f3db(freq, h) == pytest.approx(LOWPASS_CORNER, rel=0.005)


def test_lowpass_f3db_with_gain():
    freq, h = lowpass_sweep()
    assert lowpass_f3db(freq, -3.7 * h) == pytest.approx(LOWPASS_CORNER, rel=0.005)


@pytest.mark.parametrize("f", [1e4, 2e6, 7.5e6, 3.3e7, 1e8])
def test_gain_at(f):
    freq, h = lowpass_sweep()
    assert gain_at(freq, h, f) == pytest.approx(abs(butterworth(f, LOWPASS_CORNER)), rel=2e-3)


def test_passband_centre():
    freq, h = bandpass_sweep()
    centre, low, high = passband_centre(freq, h)
    assert centre == pytest.approx(CENTRE, rel=0.005)
    assert low == pytest.approx(CENTRE - HALF_BANDWIDTH, rel=0.01)
    assert high == pytest.approx(CENTRE + HALF_BANDWIDTH, rel=0.01)
    assert low < centre < high


def test_passband_centre_of_asymmetric_band():
    freq = np.logspace(5, 7.5, 201)
    h = butterworth(freq - 2.4e6, 0.9e6) * (1 + 0.2 * (freq > 2.4e6))
    centre, low, high = passband_centre(freq, h)
    assert centre == pytest.approx(0.5 * (low + high))
    assert low < 2.4e6 < high


@pytest.mark.parametrize("bad", ["i", "q"])
def test_image_reports_worse_channel(bad):
    freq, _ = bandpass_sweep()
    figures = {"i": 45.0, "q": 45.0}
    figures[bad] = 33.0
    positive, negative = image_drives(freq, figures["i"], figures["q"])
    worst, per_channel = image_db(freq, positive, negative)
    assert worst == pytest.approx(33.0, abs=1e-6)
    assert per_channel["i"] == pytest.approx(figures["i"], abs=1e-6)
    assert per_channel["q"] == pytest.approx(figures["q"], abs=1e-6)


def test_image_is_not_a_complex_combination():
    # a gain error on Q alone: the complex output z = I + jQ would hide half of it
    freq, _ = bandpass_sweep()
    h = complex_bandpass(freq)
    positive = {"i": h, "q": -1j * h}
    negative = {"i": 1e-3 * h, "q": 1j * 0.05 * h}
    worst, per_channel = image_db(freq, positive, negative)
    assert per_channel["i"] == pytest.approx(60.0, abs=1e-6)
    assert worst == pytest.approx(20 * math.log10(1 / 0.05), abs=1e-6)


def test_image_at_other_frequency():
    freq, _ = bandpass_sweep()
    positive, negative = image_drives(freq, 40.0, 38.0)
    worst, _ = image_db(freq, positive, negative, f_signal=1.234e6)
    assert worst == pytest.approx(38.0, abs=1e-6)


def test_farthest():
    assert farthest({"i": 7.40e6, "q": 7.58e6}, 7.5e6) == ("i", 7.40e6)
    assert farthest({"i": 1.99e6, "q": 2.05e6}, 2e6) == ("q", 2.05e6)


@pytest.mark.parametrize("values", [{}, {"i": float("nan")}, {"i": 1.0, "q": None}])
def test_farthest_refuses(values):
    with pytest.raises(MeasurementError):
        farthest(values, 1.0)


# refusals

def test_lowpass_sweep_stops_short():
    freq, h = lowpass_sweep(stop=5e6)
    with pytest.raises(MeasurementError, match="never falls"):
        lowpass_f3db(freq, h)


def test_lowpass_sweep_starts_on_the_slope():
    freq, h = lowpass_sweep(start=5e6)
    with pytest.raises(MeasurementError, match="plateau"):
        lowpass_f3db(freq, h)


def test_passband_sweep_stops_short():
    freq, h = bandpass_sweep(stop=3e6)
    with pytest.raises(MeasurementError):
        passband_centre(freq, h)


def test_passband_sweep_starts_late():
    freq, h = bandpass_sweep(start=1e6)
    with pytest.raises(MeasurementError, match="lower -3 dB"):
        passband_centre(freq, h)


def test_passband_sweep_misses_upper_edge():
    freq, h = bandpass_sweep(stop=3.2e6)
    h = h * (1 + 0.3 * (freq > 3.15e6))
    with pytest.raises(MeasurementError):
        passband_centre(freq, h)


def test_image_sweep_misses_signal():
    freq, _ = bandpass_sweep(start=3e6)
    positive, negative = image_drives(freq, 40.0, 40.0)
    with pytest.raises(MeasurementError, match="does not reach"):
        image_db(freq, positive, negative)


def test_image_missing_channel():
    freq, _ = bandpass_sweep()
    positive, negative = image_drives(freq, 40.0, 40.0)
    del negative["q"]
    with pytest.raises(MeasurementError, match="negative drive lacks"):
        image_db(freq, positive, negative)


def test_image_with_zero_image_response():
    freq, _ = bandpass_sweep()
    positive, negative = image_drives(freq, 40.0, 40.0)
    negative["i"] = np.zeros_like(negative["i"])
    with pytest.raises(MeasurementError, match="zero gain"):
        image_db(freq, positive, negative)


def call_each(freq, h):
    positive = {"i": h, "q": -1j * h}
    negative = {"i": 0.01 * h, "q": 0.01j * h}
    return [
        lambda: gain_at(freq, h, 2e6),
        lambda: image_db(freq, positive, negative),
        lambda: lowpass_f3db(freq, h),
        lambda: passband_centre(freq, h),
    ]


@pytest.mark.parametrize("index", range(4), ids=["gain_at", "image_db", "lowpass_f3db", "passband_centre"])
def test_refuses_nan(index):
    freq, h = bandpass_sweep()
    h = h.copy()
    h[len(h) // 3] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        call_each(freq, h)[index]()


@pytest.mark.parametrize("index", range(4), ids=["gain_at", "image_db", "lowpass_f3db", "passband_centre"])
def test_refuses_decreasing_frequency(index):
    freq, h = bandpass_sweep()
    with pytest.raises(MeasurementError, match="strictly increasing"):
        call_each(freq[::-1], h[::-1])[index]()


@pytest.mark.parametrize("index", range(4), ids=["gain_at", "image_db", "lowpass_f3db", "passband_centre"])
def test_refuses_mismatched_lengths(index):
    freq, h = bandpass_sweep()
    with pytest.raises(MeasurementError, match="shape"):
        call_each(freq[:-1], h)[index]()


def test_refuses_repeated_frequency():
    freq, h = lowpass_sweep()
    freq = freq.copy()
    freq[10] = freq[9]
    with pytest.raises(MeasurementError, match="strictly increasing"):
        lowpass_f3db(freq, h)


def test_refuses_zero_frequency():
    freq, h = lowpass_sweep()
    freq = np.concatenate(([0.0], freq))
    h = np.concatenate(([1.0], h))
    with pytest.raises(MeasurementError, match="positive"):
        lowpass_f3db(freq, h)


@pytest.mark.parametrize("f", [5e3, 2e8, float("nan"), -1.0])
def test_gain_at_refuses_off_sweep(f):
    freq, h = lowpass_sweep()
    with pytest.raises(MeasurementError):
        gain_at(freq, h, f)
