"""Tone phase from transient captures, with the checks a capture must pass first."""

import math
import numbers
from collections.abc import Mapping

import numpy as np

from .errors import CaptureError, MeasurementError

SIGNAL_KEYS = ("in", "out", "outp", "outn")
POINTS_PER_CYCLE = 256

# Linear resampling of a sine needs some density to keep the phase error well
# under 0.1 deg, so a window with any step longer than an eighth of a cycle is refused.
MAX_STEP_CYCLES = 1.0 / 8.0

# The single-bin amplitude of a clean tone is half its peak-to-peak. Below this
# fraction the capture holds no tone at the measurement frequency.
MIN_TONE_FRACTION = 0.1

SPAN_TOLERANCE = 1e-9


def check_capture(time, signals, freq, vdd, cycles, settle_s=0.0, rail_margin=0.05, floor=1e-3):
    _check_tone(freq, cycles)
    for label, value in (("vdd", vdd), ("settle_s", settle_s), ("rail_margin", rail_margin), ("floor", floor)):
        if not _is_real(value):
            raise MeasurementError(f"{label} must be a finite number, got {value!r}")
    if vdd <= 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    if settle_s < 0:
        raise MeasurementError(f"settle_s must not be negative, got {settle_s}")
    if not 0 <= rail_margin < vdd / 2:
        raise MeasurementError(f"rail_margin must lie in [0, vdd/2), got {rail_margin}")
    if floor <= 0:
        raise MeasurementError(f"floor must be positive, got {floor}")

    # arrays
    if not isinstance(signals, Mapping):
        raise CaptureError(f"signals must be a dict with keys {SIGNAL_KEYS}, got {type(signals).__name__}")
    missing = [key for key in SIGNAL_KEYS if key not in signals]
    if missing:
        raise CaptureError(f"capture lacks the signal(s) {', '.join(missing)}")
    arrays = {"time": time}
    arrays.update((key, signals[key]) for key in SIGNAL_KEYS)
    arrays = _checked_arrays(arrays)
    time = arrays["time"]

    # span after settling
    settled = time >= settle_s
    start = max(float(time[0]), float(settle_s))
    span = float(time[-1]) - start
    if span * freq < cycles * (1 - SPAN_TOLERANCE):
        raise CaptureError(
            f"capture after {settle_s:g} s spans {max(span, 0.0) * freq:.3f} cycles of {freq:g} Hz,"
            f" fewer than the {cycles} needed"
        )

    # clipping
    for key in ("outp", "outn"):
        values = arrays[key][settled]
        low, high = float(values.min()), float(values.max())
        if low <= rail_margin or high >= vdd - rail_margin:
            raise CaptureError(
                f"{key} is clipped after settling: it spans {low:.4f} V to {high:.4f} V,"
                f" within {rail_margin:g} V of the rails 0 V and {vdd:g} V"
            )

    # silence
    for key, label in (("in", "input"), ("out", "output")):
        swing = float(np.ptp(arrays[key][settled]))
        if swing < floor:
            raise CaptureError(f"{label} is silent after settling: peak-to-peak {swing:.3g} V is below {floor:g} V")


def tone_phase(time, reference, response, freq, cycles):
    _check_tone(freq, cycles)
    arrays = _checked_arrays({"time": time, "reference": reference, "response": response})
    time = arrays["time"]

    # analysis window
    period = 1.0 / freq
    window = cycles * period
    end = float(time[-1])
    if (end - float(time[0])) < window * (1 - SPAN_TOLERANCE):
        raise CaptureError(
            f"capture spans {(end - float(time[0])) * freq:.3f} cycles of {freq:g} Hz, fewer than the {cycles} needed"
        )
    start = end - window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    longest = float(np.max(np.diff(time[first:])))
    if longest > MAX_STEP_CYCLES * period:
        raise CaptureError(
            f"capture is too coarse for a tone at {freq:g} Hz: a time step of {longest:.3g} s"
            f" exceeds {MAX_STEP_CYCLES:g} of a cycle"
        )

    # uniform resampling and single-bin DFT
    count = cycles * POINTS_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * (window / count)
    kernel = np.exp(-2j * np.pi * freq * (grid - start))
    phasors = {}
    for key in ("reference", "response"):
        samples = np.interp(grid, time, arrays[key])
        phasor = 2.0 * np.sum(samples * kernel) / count
        half_swing = 0.5 * float(np.ptp(samples))
        if half_swing == 0.0 or abs(phasor) < MIN_TONE_FRACTION * half_swing:
            raise CaptureError(
                f"{key} holds no tone at {freq:g} Hz in the last {cycles} cycles"
                f" (tone amplitude {abs(phasor):.3g}, half peak-to-peak {half_swing:.3g})"
            )
        phasors[key] = phasor

    lag = math.degrees(np.angle(phasors["reference"] * np.conj(phasors["response"])))
    return _wrap(lag)


def tone_lag(time, signals, freq, vdd, cycles, settle_s=0.0, rail_margin=0.05, floor=1e-3):
    check_capture(time, signals, freq, vdd, cycles, settle_s, rail_margin, floor)
    return tone_phase(time, signals["in"], signals["out"], freq, cycles)


def _wrap(degrees):
    wrapped = math.fmod(degrees, 360.0)
    if wrapped < 0:
        wrapped += 360.0
    if wrapped > 270.0:
        wrapped -= 360.0
    return wrapped


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_tone(freq, cycles):
    if not _is_real(freq) or freq <= 0:
        raise MeasurementError(f"freq must be a positive finite number of Hz, got {freq!r}")
    if not isinstance(cycles, numbers.Integral) or isinstance(cycles, bool) or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, got {cycles!r}")


def _checked_arrays(arrays):
    checked = {}
    for key, values in arrays.items():
        if np.iscomplexobj(values):
            raise CaptureError(f"{key} holds complex values, a transient capture is real")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise CaptureError(f"{key} is not an array of numbers") from None
        if array.ndim != 1:
            raise CaptureError(f"{key} must be one-dimensional, got shape {array.shape}")
        if array.size == 0:
            raise CaptureError(f"{key} is empty")
        checked[key] = array

    lengths = {key: array.size for key, array in checked.items()}
    if len(set(lengths.values())) != 1:
        raise CaptureError(f"capture arrays differ in length: {lengths}")

    for key, array in checked.items():
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise CaptureError(f"{key} holds a non-finite value ({array[bad[0]]}) at sample {bad[0]}")

    time = checked["time"]
    if time.size < 2:
        raise CaptureError("capture holds a single sample")
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        index = int(bad[0])
        raise CaptureError(
            f"time is not strictly increasing at sample {index + 1} ({time[index]:.6g} s then {time[index + 1]:.6g} s)"
        )
    return checked
