"""Harmonic distortion of a settled tone, from a transient capture on the simulator's own time points."""

import math

import numpy as np

from .errors import CaptureError, MeasurementError
from .measure import SPAN_TOLERANCE, _check_tone, _checked_arrays

# A switch that opens near the top of the swing gives odd harmonics out to the
# 11th within 10 dB of the 3rd, so 15 are counted. The fit carries twice as many,
# so that what lies above them is not pushed into the counted ones.
FITTED = 31
COUNTED = 15

# at least 16 simulator points per cycle of the highest harmonic counted
POINTS_PER_HARMONIC = 16

MIN_TONE_FRACTION = 0.1

# A settled tone gives the same harmonics over both halves of the window. A
# capture whose halves differ by -90 dB of the tone in any counted harmonic is
# refused, because against a -70 dB figure that could move it by up to 0.8 dB.
MAX_DRIFT_DB = -90.0


def trapezoid_weights(points):
    """Each point's share of the window under the trapezoidal rule."""
    steps = np.diff(points)
    weights = np.zeros(points.size)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def harmonics(time, signal, freq, cycles, fitted=FITTED, counted=COUNTED, end=None):
    """Phasors of harmonics 1 to fitted over whole cycles ending at end (the last point), and the RMS misfit.

    The simulator's points are not evenly spaced, so the Fourier series is
    fitted by least squares, each point weighted by its share of the window
    (trapezoidal weights). On an even grid of whole cycles this is the DFT
    itself, and on any grid it is exact for a tone with no harmonic above fitted.
    """
    _check_tone(freq, cycles)
    for label, value in (("fitted", fitted), ("counted", counted)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise MeasurementError(f"{label} must be a whole number of at least 1, got {value!r}")
    if counted > fitted:
        raise MeasurementError(f"counted harmonics ({counted}) exceed the fitted ones ({fitted})")
    arrays = _checked_arrays({"time": time, "signal": signal})
    time, signal = arrays["time"], arrays["signal"]

    # window of whole cycles ending at the last point
    period = 1.0 / freq
    end = float(time[-1]) if end is None else float(end)
    start = end - cycles * period
    if end - float(time[0]) < cycles * period * (1 - SPAN_TOLERANCE):
        raise CaptureError(
            f"capture spans {(end - float(time[0])) * freq:.3f} cycles of {freq:g} Hz, fewer than the {cycles} needed"
        )
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 1, time.size)
    points, values = time[first:last], signal[first:last]
    steps = np.diff(points)
    longest = float(steps.max())
    if longest > period / (POINTS_PER_HARMONIC * counted):
        raise CaptureError(
            f"capture is too coarse for harmonic {counted} of {freq:g} Hz: a time step of {longest:.3g} s"
            f" exceeds 1/{POINTS_PER_HARMONIC * counted} of a cycle"
        )

    # weighted least squares on the harmonic series
    weights = trapezoid_weights(points)
    phase = 2 * np.pi * freq * (points - start)
    columns = [np.ones(points.size)]
    for order in range(1, fitted + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    root = np.sqrt(weights)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    if rank < basis.shape[1]:
        raise CaptureError(f"the window's {points.size} points cannot resolve {fitted} harmonics")
    phasors = coefficients[1::2] - 1j * coefficients[2::2]
    misfit = values - basis @ coefficients
    residual = math.sqrt(float(np.sum(weights * misfit**2) / np.sum(weights)))

    half_swing = 0.5 * float(np.ptp(values))
    if half_swing == 0.0 or abs(phasors[0]) < MIN_TONE_FRACTION * half_swing:
        raise CaptureError(
            f"signal holds no tone at {freq:g} Hz in the {cycles} cycles before {end:.6g} s"
            f" (tone amplitude {abs(phasors[0]):.3g}, half peak-to-peak {half_swing:.3g})"
        )
    return phasors, residual


def thd(time, signal, freq, cycles, fitted=FITTED, counted=COUNTED):
    """THD over harmonics 2 to counted, with the tone's amplitude, the 2nd and 3rd, and the settling drift."""
    if cycles % 2:
        raise MeasurementError(f"cycles must be even, to compare the window's halves, got {cycles!r}")
    phasors, _ = harmonics(time, signal, freq, cycles, fitted, counted)
    tone = abs(phasors[0])
    distortion = float(np.sqrt(np.sum(np.abs(phasors[1:counted]) ** 2)))
    if distortion == 0.0:
        raise MeasurementError("the capture holds no harmonic at all, so its THD has no finite value")

    # settling, from the two halves of the window
    end = float(np.asarray(time, dtype=float)[-1])
    earlier, _ = harmonics(time, signal, freq, cycles // 2, fitted, counted, end=end - 0.5 * cycles / freq)
    later, _ = harmonics(time, signal, freq, cycles // 2, fitted, counted, end=end)
    drift = float(np.max(np.abs(later[:counted] - earlier[:counted])))
    drift_db = 20 * math.log10(max(drift, np.finfo(float).tiny) / tone)
    if drift_db > MAX_DRIFT_DB:
        raise CaptureError(
            f"the two halves of the window differ by {drift_db:.1f} dB of the tone, above {MAX_DRIFT_DB:g} dB:"
            " the capture is not a settled periodic tone"
        )

    def level(order):
        return 20 * math.log10(max(abs(phasors[order - 1]), np.finfo(float).tiny) / tone)

    return {"thd_db": 20 * math.log10(distortion / tone), "amplitude": tone,
            "hd2_db": level(2), "hd3_db": level(3), "drift_db": drift_db}


# points of the simulator's own grid per cycle of the highest frequency fitted
POINTS_PER_TOP = 8


def line_spectrum(time, signal, base_hz, top_hz, periods, end=None):
    """Phasors at every multiple of base_hz up to top_hz over whole periods ending at end.

    Two tones and their products are all multiples of the tones' common frequency, so one
    window of whole periods of it holds each of them exactly. The series is fitted by weighted
    least squares on the simulator's points, which on an even grid is the DFT itself. The result
    holds the phasor of harmonic k of base_hz at index k (index 0 is the mean).
    """
    _check_tone(base_hz, periods)
    if not (isinstance(top_hz, (int, float)) and math.isfinite(top_hz) and top_hz >= base_hz):
        raise MeasurementError(f"top_hz must be a finite frequency of at least base_hz, got {top_hz!r}")
    arrays = _checked_arrays({"time": time, "signal": signal})
    time, signal = arrays["time"], arrays["signal"]
    count = int(math.floor(top_hz / base_hz + 1e-9))

    # window of whole periods ending at end
    period = 1.0 / base_hz
    end = float(time[-1]) if end is None else float(end)
    start = end - periods * period
    if start < float(time[0]) - SPAN_TOLERANCE * period or end > float(time[-1]) + SPAN_TOLERANCE * period:
        raise CaptureError(
            f"capture from {float(time[0]):.6g} s to {float(time[-1]):.6g} s does not hold {periods} periods"
            f" of {base_hz:g} Hz ending at {end:.6g} s"
        )
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 1, time.size)
    points, values = time[first:last].copy(), signal[first:last].copy()

    # the window's own ends, interpolated where the grid does not fall on them
    values[0] = np.interp(start, time, signal)
    values[-1] = np.interp(end, time, signal)
    points[0], points[-1] = start, end
    steps = np.diff(points)
    if np.any(steps <= 0):
        raise CaptureError("the window's time points are not strictly increasing")
    longest = float(steps.max())
    if longest > 1.0 / (POINTS_PER_TOP * top_hz):
        raise CaptureError(
            f"capture is too coarse for {top_hz:g} Hz: a time step of {longest:.3g} s exceeds"
            f" 1/{POINTS_PER_TOP} of its cycle"
        )

    # weighted least squares, by the normal equations of a near-orthogonal basis
    weights = trapezoid_weights(points)
    phase = 2 * np.pi * base_hz * (points - start)
    orders = np.arange(1, count + 1)
    basis = np.empty((points.size, 2 * count + 1))
    basis[:, 0] = 1.0
    basis[:, 1::2] = np.cos(np.outer(phase, orders))
    basis[:, 2::2] = np.sin(np.outer(phase, orders))
    weighted = basis * weights[:, None]
    gram = basis.T @ weighted
    try:
        coefficients = np.linalg.solve(gram, weighted.T @ values)
    except np.linalg.LinAlgError:
        raise CaptureError(f"the window's {points.size} points cannot resolve {count} harmonics of {base_hz:g} Hz") from None
    if np.linalg.cond(gram) > 1e6:
        raise CaptureError(f"the window's {points.size} points cannot resolve {count} harmonics of {base_hz:g} Hz")
    phasors = np.empty(count + 1, dtype=complex)
    phasors[0] = coefficients[0]
    phasors[1:] = coefficients[1::2] - 1j * coefficients[2::2]
    return phasors


def bin_of(freq_hz, base_hz):
    """Index of a frequency in a line spectrum of base_hz, refused unless it falls on a line."""
    ratio = abs(freq_hz) / base_hz
    index = int(round(ratio))
    if index < 1 or abs(ratio - index) > 1e-6:
        raise MeasurementError(f"{freq_hz:g} Hz is not a multiple of the window's {base_hz:g} Hz")
    return index
