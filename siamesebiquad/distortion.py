"""Harmonic distortion of a settled tone, from a transient capture on the simulator's own time points."""

import math

import numpy as np

from .errors import CaptureError, MeasurementError
from .measure import SPAN_TOLERANCE, _check_tone, _checked_arrays

# The fit carries harmonics well above those counted, so that what lies above
# them is not pushed into the counted ones.
FITTED = 15
COUNTED = 7

# at least 16 simulator points per cycle of the highest harmonic counted
POINTS_PER_HARMONIC = 16

MIN_TONE_FRACTION = 0.1

# What the harmonic series leaves unexplained is content that is not periodic
# at the tone (an unsettled start, a second tone). Part of it leaks into the
# harmonics, so a capture whose misfit reaches -90 dB of the tone is refused:
# against a -70 dB figure that leak could move it by up to 0.8 dB.
MAX_RESIDUAL_DB = -90.0


def harmonics(time, signal, freq, cycles, fitted=FITTED, counted=COUNTED):
    """Amplitudes of harmonics 1 to fitted over the last whole cycles, and the RMS misfit.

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
    end = float(time[-1])
    start = end - cycles * period
    if end - float(time[0]) < cycles * period * (1 - SPAN_TOLERANCE):
        raise CaptureError(
            f"capture spans {(end - float(time[0])) * freq:.3f} cycles of {freq:g} Hz, fewer than the {cycles} needed"
        )
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    points, values = time[first:], signal[first:]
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
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    misfit = values - basis @ coefficients
    residual = math.sqrt(float(np.sum(weights * misfit**2) / np.sum(weights)))

    half_swing = 0.5 * float(np.ptp(values))
    if half_swing == 0.0 or amplitudes[0] < MIN_TONE_FRACTION * half_swing:
        raise CaptureError(
            f"signal holds no tone at {freq:g} Hz in the last {cycles} cycles"
            f" (tone amplitude {amplitudes[0]:.3g}, half peak-to-peak {half_swing:.3g})"
        )
    return amplitudes, residual


def thd(time, signal, freq, cycles, fitted=FITTED, counted=COUNTED):
    """THD over harmonics 2 to counted, with the tone's amplitude and each harmonic in dB."""
    amplitudes, residual = harmonics(time, signal, freq, cycles, fitted, counted)
    tone = float(amplitudes[0])
    distortion = math.sqrt(float(np.sum(amplitudes[1:counted] ** 2)))
    residual_db = 20 * math.log10(max(residual * math.sqrt(2), np.finfo(float).tiny) / tone)
    if residual_db > MAX_RESIDUAL_DB:
        raise CaptureError(
            f"the harmonic series leaves {residual_db:.1f} dB of the tone unexplained, above {MAX_RESIDUAL_DB:g} dB:"
            " the capture is not a settled periodic tone"
        )
    if distortion == 0.0:
        raise MeasurementError("the capture holds no harmonic at all, so its THD has no finite value")
    return {
        "thd_db": 20 * math.log10(distortion / tone),
        "amplitude": tone,
        "harmonics_db": {order: 20 * math.log10(max(float(amplitudes[order - 1]), np.finfo(float).tiny) / tone)
                         for order in range(2, counted + 1)},
        "residual_db": residual_db,
    }
