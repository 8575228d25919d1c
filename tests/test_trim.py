import math
from collections import Counter

import pytest

from siamesebiquad.errors import CaptureError, TrimError
from siamesebiquad.trim import TrimResult, search


class LagCurve:
    """Monotone lag against code with its 90-degree crossing at a chosen code."""

    def __init__(self, crossing, overrides=None):
        self.crossing = crossing
        self.overrides = overrides or {}
        self.calls = Counter()

    def __call__(self, code):
        self.calls[code] += 1
        if code in self.overrides:
            return self.overrides[code]
        return 90.0 + 40.0 * math.tanh((code - self.crossing) / 20.0)


def run(crossing, **overrides):
    curve = LagCurve(crossing, overrides)
    result = search(curve)
    assert max(curve.calls.values()) == 1
    assert sum(curve.calls.values()) <= 7
    assert set(result.measured) == set(curve.calls)
    return result


# crossing nearer the lower and nearer the upper code

@pytest.mark.parametrize("base", [0, 1, 3, 7, 8, 14, 15, 16, 17, 23, 24, 29, 30])
@pytest.mark.parametrize("fraction, step", [(0.2, 0), (0.8, 1)])
def test_search_rounds_to_nearest(base, fraction, step):
    result = run(base + fraction)
    assert isinstance(result, TrimResult)
    assert result.code == base + step
    assert result.error_lsb == pytest.approx(0.2, abs=0.02)
    assert result.lag_deg == result.measured[result.code]
    assert not result.saturated


def test_search_sets_and_clears_msb():
    assert run(15.8).code == 16
    assert run(15.2).code == 15
    assert run(16.2).code == 16


def test_search_over_every_crossing():
    for step in range(371):
        crossing = -3.0 + 0.1 * step + 0.03
        result = run(crossing)
        assert result.code == min(max(round(crossing), 0), 31)
        assert result.saturated == (crossing < 0 or crossing > 31)
        if not result.saturated:
            assert result.error_lsb <= 0.5


def test_crossing_below_range():
    result = run(-2.5)
    assert result.code == 0
    assert result.saturated
    assert result.error_lsb == pytest.approx(2.5, abs=0.1)


def test_crossing_above_range():
    result = run(33.4)
    assert result.code == 31
    assert result.saturated
    assert result.error_lsb == pytest.approx(2.4, abs=0.1)


def test_exact_crossing():
    result = run(12.0)
    assert result.code == 12
    assert result.lag_deg == pytest.approx(90.0)
    assert result.error_lsb == pytest.approx(0.0, abs=1e-9)


def test_other_target():
    curve = LagCurve(10.0)
    result = search(curve, target=curve(21) - 1e-9)
    assert result.code == 21


# refusals

def test_non_monotone_curve():
    # a dip at code 24 below the lag of code 16
    with pytest.raises(TrimError, match=r"code 16 .* code 24"):
        search(LagCurve(20.2, {24: 80.0}))


def test_flat_curve():
    with pytest.raises(TrimError, match="does not rise"):
        search(lambda code: 80.0 + 2.0 * (code // 2))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), None, "90"])
def test_bad_lag_value(value):
    with pytest.raises(TrimError, match="code 8"):
        search(LagCurve(10.2, {8: value}))


def test_measurement_failure_propagates():
    def measure(code):
        raise CaptureError("output is silent after settling")

    with pytest.raises(CaptureError):
        search(measure)


@pytest.mark.parametrize("bits", [0, 2.5, True])
def test_bad_bits(bits):
    with pytest.raises(TrimError, match="bits"):
        search(LagCurve(3.2), bits=bits)
