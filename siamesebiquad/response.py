"""Figures from AC sweeps: gain, image attenuation, lowpass corner and passband centre."""

import math
import numbers
from collections.abc import Mapping

import numpy as np

from .errors import MeasurementError

HALF_POWER_DB = 3.0103

# The lowpass corner is taken against the first point of the sweep, so that point
# must sit on the passband plateau. A slope steeper than this means the sweep
# starts too high.
PLATEAU_SLOPE_DB_PER_DECADE = 1.0


def gain_at(freq, h, f):
    freq, (h,) = _checked_sweep(freq, h)
    return _gain(freq, np.abs(h), f)


def image_db(freq, positive, negative, f_signal=2e6):
    for label, drive in (("positive", positive), ("negative", negative)):
        if not isinstance(drive, Mapping):
            raise MeasurementError(f"{label} must be a dict with keys 'i' and 'q', got {type(drive).__name__}")
        missing = [key for key in ("i", "q") if key not in drive]
        if missing:
            raise MeasurementError(f"{label} drive lacks the channel(s) {', '.join(missing)}")
    freq, transfers = _checked_sweep(freq, positive["i"], positive["q"], negative["i"], negative["q"])
    wanted = dict(zip(("pi", "pq", "ni", "nq"), transfers))

    per_channel = {}
    for channel in ("i", "q"):
        wanted_gain = _gain(freq, np.abs(wanted["p" + channel]), f_signal)
        image_gain = _gain(freq, np.abs(wanted["n" + channel]), f_signal)
        if wanted_gain == 0.0 or image_gain == 0.0:
            raise MeasurementError(
                f"out{channel.upper()} has zero gain at {f_signal:g} Hz"
                f" (wanted {wanted_gain:.3g}, image {image_gain:.3g}), no image figure exists"
            )
        per_channel[channel] = 20.0 * math.log10(wanted_gain / image_gain)

    # Each output is judged on its own, because an I/Q gain error shows on one output only.
    worst = min(per_channel.values())
    return worst, per_channel


def lowpass_f3db(freq, h):
    freq, (h,) = _checked_sweep(freq, h)
    log_freq = np.log10(freq)
    level_db = _level_db(h)
    if not math.isfinite(level_db[0]):
        raise MeasurementError(f"zero gain at the first sweep point {freq[0]:g} Hz")

    slope = (level_db[1] - level_db[0]) / (log_freq[1] - log_freq[0])
    if abs(slope) > PLATEAU_SLOPE_DB_PER_DECADE:
        raise MeasurementError(
            f"sweep starts at {freq[0]:g} Hz, off the passband plateau"
            f" (slope {slope:.2f} dB/decade, at most {PLATEAU_SLOPE_DB_PER_DECADE:g} allowed)"
        )

    level = level_db[0] - HALF_POWER_DB
    below = np.flatnonzero(level_db <= level)
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls {HALF_POWER_DB} dB below its {freq[0]:g} Hz value"
            f" before the sweep ends at {freq[-1]:g} Hz"
        )
    index = int(below[0])
    return _crossing(freq, log_freq, level_db, level, index - 1, index)


def passband_centre(freq, h):
    freq, (h,) = _checked_sweep(freq, h)
    log_freq = np.log10(freq)
    level_db = _level_db(h)

    peak = int(np.argmax(level_db))
    if not math.isfinite(level_db[peak]):
        raise MeasurementError("gain is zero over the whole sweep")
    if peak == 0 or peak == freq.size - 1:
        raise MeasurementError(f"gain peaks at the sweep edge ({freq[peak]:g} Hz), the passband is not inside the sweep")
    level = _peak_db(log_freq[peak - 1 : peak + 2], level_db[peak - 1 : peak + 2]) - HALF_POWER_DB

    # lower edge
    below = np.flatnonzero(level_db[:peak] <= level)
    if below.size == 0:
        raise MeasurementError(f"sweep starts at {freq[0]:g} Hz, above the lower -3 dB point of the passband")
    index = int(below[-1])
    low = _crossing(freq, log_freq, level_db, level, index + 1, index)

    # upper edge
    above = np.flatnonzero(level_db[peak + 1 :] <= level)
    if above.size == 0:
        raise MeasurementError(f"sweep ends at {freq[-1]:g} Hz, below the upper -3 dB point of the passband")
    index = peak + 1 + int(above[0])
    high = _crossing(freq, log_freq, level_db, level, index - 1, index)

    return 0.5 * (low + high), low, high


def farthest(values, target):
    if not _is_real(target):
        raise MeasurementError(f"target must be a finite number, got {target!r}")
    if not isinstance(values, Mapping) or not values:
        raise MeasurementError(f"values must be a non-empty dict of per-channel figures, got {values!r}")
    for key, value in values.items():
        if not _is_real(value):
            raise MeasurementError(f"figure {key!r} is not a finite number: {value!r}")
    key = max(values, key=lambda name: abs(values[name] - target))
    return key, values[key]


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _checked_sweep(freq, *transfers):
    if np.iscomplexobj(freq):
        raise MeasurementError("frequency array holds complex values")
    try:
        freq = np.asarray(freq, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("frequency array is not numeric") from None
    if freq.ndim != 1 or freq.size < 2:
        raise MeasurementError(f"frequency array must be one-dimensional with at least 2 points, got shape {freq.shape}")
    if not np.all(np.isfinite(freq)):
        raise MeasurementError("frequency array holds non-finite values")
    if freq[0] <= 0:
        raise MeasurementError(f"frequencies must be positive for log interpolation, first is {freq[0]:g} Hz")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(
            f"frequency array is not strictly increasing at point {index + 1}"
            f" ({freq[index]:g} Hz then {freq[index + 1]:g} Hz)"
        )

    checked = []
    for number, h in enumerate(transfers):
        try:
            h = np.asarray(h, dtype=complex)
        except (TypeError, ValueError):
            raise MeasurementError(f"transfer array {number} is not numeric") from None
        if h.shape != freq.shape:
            raise MeasurementError(f"transfer array {number} has shape {h.shape}, the sweep has {freq.shape}")
        bad = np.flatnonzero(~np.isfinite(h))
        if bad.size:
            raise MeasurementError(f"transfer array {number} is not finite at {freq[bad[0]]:g} Hz")
        checked.append(h)
    return freq, checked


def _gain(freq, magnitude, f):
    if not _is_real(f) or f <= 0:
        raise MeasurementError(f"frequency must be a positive finite number of Hz, got {f!r}")
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(f"sweep from {freq[0]:g} Hz to {freq[-1]:g} Hz does not reach {f:g} Hz")
    index = int(np.searchsorted(freq, f))
    if freq[index] == f:
        return float(magnitude[index])

    # dB against log frequency, so power-law slopes interpolate exactly
    fraction = math.log(f / freq[index - 1]) / math.log(freq[index] / freq[index - 1])
    return float(magnitude[index - 1] ** (1.0 - fraction) * magnitude[index] ** fraction)


def _level_db(h):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(h))


def _peak_db(log_freq, level_db):
    # Parabola through the top sample and its neighbours, so the -3 dB level does
    # not hang on where the sweep points happen to fall.
    if not np.all(np.isfinite(level_db)):
        return float(np.max(level_db))
    curvature, slope, offset = np.polyfit(log_freq - log_freq[1], level_db, 2)
    if curvature >= 0:
        return float(np.max(level_db))
    return float(max(offset - slope * slope / (4.0 * curvature), np.max(level_db)))


def _crossing(freq, log_freq, level_db, level, inside, outside):
    if not math.isfinite(level_db[outside]):
        raise MeasurementError(f"zero gain at {freq[outside]:g} Hz, next to the -3 dB point, cannot interpolate")
    fraction = (level_db[inside] - level) / (level_db[inside] - level_db[outside])
    return float(10.0 ** (log_freq[inside] + fraction * (log_freq[outside] - log_freq[inside])))
