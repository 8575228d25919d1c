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
    weights = np.zeros(points.size)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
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
