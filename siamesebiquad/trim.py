"""Production trim of the Cf code against the lowpass 90-degree point at 7.5 MHz."""

import math
import numbers
from dataclasses import dataclass, field

from .errors import TrimError


@dataclass(frozen=True)
class TrimResult:
    code: int
    lag_deg: float
    error_lsb: float
    measured: dict = field(default_factory=dict)
    saturated: bool = False


def search(measure_lag, bits=5, target=90.0):
    if not callable(measure_lag):
        raise TrimError(f"measure_lag must be callable, got {measure_lag!r}")
    if not isinstance(bits, numbers.Integral) or isinstance(bits, bool) or not 1 <= bits <= 16:
        raise TrimError(f"bits must be a whole number from 1 to 16, got {bits!r}")
    if not isinstance(target, numbers.Real) or isinstance(target, bool) or not math.isfinite(target):
        raise TrimError(f"target must be a finite number of degrees, got {target!r}")
    top = (1 << bits) - 1
    measured = {}

    def lag(code):
        if code not in measured:
            value = measure_lag(code)
            if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
                raise TrimError(f"lag measurement for code {code} returned {value!r}, not a finite number of degrees")
            measured[code] = float(value)
        return measured[code]

    # successive approximation, MSB first
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if lag(trial) <= target:
            code = trial

    # The search lands on the last code at or below target, up to a whole step
    # short of the crossing, so the next code up is measured and the nearer kept.
    candidates = [code] + ([code + 1] if code < top else [])
    code = min(candidates, key=lambda candidate: abs(lag(candidate) - target))

    # a one-bit search that keeps its only bit has a single point to extrapolate from
    if len(measured) < 2:
        lag(top - 1)

    # monotonicity over every measured code
    codes = sorted(measured)
    for lower, upper in zip(codes, codes[1:]):
        if not measured[lower] < measured[upper]:
            raise TrimError(
                f"lag does not rise with code: code {lower} gives {measured[lower]:.3f} deg"
                f" and code {upper} gives {measured[upper]:.3f} deg"
            )

    crossing = _crossing(measured, codes, target)
    return TrimResult(
        code=code,
        lag_deg=measured[code],
        error_lsb=abs(code - crossing),
        measured={number: measured[number] for number in codes},
        saturated=crossing < 0 or crossing > top,
    )


def _crossing(measured, codes, target):
    at_or_below = [code for code in codes if measured[code] <= target]
    above = [code for code in codes if measured[code] > target]
    if at_or_below and above:
        lower, upper = at_or_below[-1], above[0]
    elif above:
        lower, upper = codes[0], codes[1]
    else:
        lower, upper = codes[-2], codes[-1]
    slope = (measured[upper] - measured[lower]) / (upper - lower)
    return lower + (target - measured[lower]) / slope
