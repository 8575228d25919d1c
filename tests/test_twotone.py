import math
from dataclasses import replace

import numpy as np
import pytest

from siamesebiquad import model, twotone
from siamesebiquad.distortion import bin_of, line_spectrum
from siamesebiquad.errors import CaptureError, MeasurementError
from siamesebiquad.model import ModelError


def cubic_capture(grid, f1=1.9e6, f2=2.1e6, amplitude=0.3, cubic=1e-5, phase=0.4):
    """A two-tone signal through y = x + cubic x^3, and the exact products at the window's start."""
    x = amplitude * np.cos(2 * np.pi * f1 * grid) + amplitude * np.cos(2 * np.pi * f2 * grid + phase)
    return x + cubic * x ** 3 + 0.6


def expected_products(start, f1=1.9e6, f2=2.1e6, amplitude=0.3, cubic=1e-5, phase=0.4):
    a1 = amplitude * np.exp(2j * np.pi * f1 * start)
    a2 = amplitude * np.exp(1j * phase + 2j * np.pi * f2 * start)
    return 0.75 * cubic * a1 ** 2 * np.conj(a2), 0.75 * cubic * a2 ** 2 * np.conj(a1)


# the line spectrum on a known cubic

def test_known_cubic_on_an_even_grid():
    grid = np.arange(0, 12e-6 + 1e-13, 1e-9)
    lines = line_spectrum(grid, cubic_capture(grid), 100e3, 40e6, 1)
    low, high = expected_products(grid[-1] - 10e-6)
    assert lines[bin_of(1.7e6, 100e3)] == pytest.approx(low, rel=1e-6)
    assert lines[bin_of(2.3e6, 100e3)] == pytest.approx(high, rel=1e-6)
    assert lines[0].real == pytest.approx(0.6, rel=1e-9)


def test_known_cubic_on_an_uneven_grid():
    # steps between 0.5 and 1 ns, as a tight transient takes them
    rng = np.random.default_rng(7)
    grid = np.cumsum(np.r_[0.0, 0.5e-9 + 0.5e-9 * rng.random(17000)])
    lines = line_spectrum(grid, cubic_capture(grid), 100e3, 40e6, 1, end=12e-6)
    low, high = expected_products(2e-6)
    assert lines[17] == pytest.approx(low, rel=1e-3)
    assert lines[23] == pytest.approx(high, rel=1e-3)


def test_products_a_hundred_decibels_down_are_resolved():
    grid = np.arange(0, 12e-6 + 1e-13, 1e-9)
    lines = line_spectrum(grid, cubic_capture(grid, cubic=1e-6), 100e3, 40e6, 1)
    low, _ = expected_products(grid[-1] - 10e-6, cubic=1e-6)
    assert 20 * math.log10(abs(low) / 0.3) < -100
    assert lines[17] == pytest.approx(low, rel=1e-4)


def test_short_capture_is_refused():
    grid = np.arange(0, 8e-6, 1e-9)
    with pytest.raises(CaptureError, match="does not hold"):
        line_spectrum(grid, cubic_capture(grid), 100e3, 40e6, 1)


def test_coarse_capture_is_refused():
    grid = np.arange(0, 12e-6, 5e-9)
    with pytest.raises(CaptureError, match="too coarse"):
        line_spectrum(grid, cubic_capture(grid), 100e3, 40e6, 1)


def test_garbled_capture_is_refused():
    grid = np.arange(0, 12e-6, 1e-9)
    signal = cubic_capture(grid)
    signal[5000] = np.nan
    with pytest.raises(CaptureError, match="non-finite"):
        line_spectrum(grid, signal, 100e3, 40e6, 1)
    with pytest.raises(CaptureError, match="increasing"):
        line_spectrum(grid[::-1], cubic_capture(grid), 100e3, 40e6, 1)


def test_a_frequency_off_the_lines_is_refused():
    assert bin_of(-2e6, 100e3) == 20
    with pytest.raises(MeasurementError, match="not a multiple"):
        bin_of(2.05e6, 100e3)


# the tone plan

def test_products_of_the_plans():
    found = {plan.name: [model.im3_frequency(plan, product) for product in plan.products] for plan in model.TONE_PLANS}
    assert found["inband_pp"] == pytest.approx([1.7e6, 2.3e6])
    assert found["inband_lp"] == pytest.approx([1.7e6, 2.3e6])
    assert found["outband_pp"] == pytest.approx([2e6])
    assert found["outband_lp"] == pytest.approx([-2e6])


def test_polyphase_blockers_on_the_wanted_side_are_refused():
    # +10 and +22 MHz put 2 f1 - f2 at -2 MHz, the image, where the filter hides it
    plan = model.TonePlan("wrong_side", model.POLYPHASE, 10e6, 22e6, ((2, -1),))
    with pytest.raises(ModelError, match="outside the polyphase passband"):
        model.iip3_dbv(model.nominal_parameters(), plan)


def test_products_outside_the_passband_are_refused():
    plan = model.TonePlan("far", model.LOWPASS, 10e6, 22e6, ((-1, 2),))
    with pytest.raises(ModelError, match="34.000 MHz"):
        model.im3_frequency(plan, (-1, 2))
    with pytest.raises(ModelError, match="not a third-order"):
        model.im3_frequency(model.tone_plan("inband_lp"), (3, 0))
    with pytest.raises(ModelError, match="no tone plan"):
        model.tone_plan("inband")


def test_negative_tones_lead():
    assert model.quadrature_inputs(2e6)["q"] == pytest.approx(-1j)
    assert model.quadrature_inputs(-2e6)["q"] == pytest.approx(1j)
    assert twotone.quarter_delays(2e6) == pytest.approx(0.125e-6)
    assert twotone.quarter_delays(-2e6) == pytest.approx(0.375e-6)


def test_bench_cases_follow_the_plans():
    for case in twotone.CASES:
        plan = model.tone_plan(case.plan)
        for freq in twotone.frequencies_of(plan):
            bin_of(freq, case.base_hz)
        assert case.top_hz > 3 * max(abs(plan.f1_hz), abs(plan.f2_hz))
        assert case.step_s <= twotone.MAX_STEP_S
        assert case.step_s <= 1.0 / (8 * case.top_hz)


# the model's intercept

def test_intercept_scales_with_the_pair():
    nominal = model.nominal_parameters()
    doubled = replace(nominal, pair_scale_v=2 * nominal.pair_scale_v)
    for plan in model.TONE_PLANS:
        assert model.iip3_dbv(doubled, plan) - model.iip3_dbv(nominal, plan) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_intercept_rises_with_gain_bandwidth():
    # out of band the pair's input is about f/GBW of the output, so the intercept rises about
    # as GBW to the power 1.5
    nominal = model.nominal_parameters()
    faster = replace(nominal, gbw_hz=2 * nominal.gbw_hz)
    rise = model.iip3_dbv(faster, model.tone_plan("outband_lp")) - model.iip3_dbv(nominal, model.tone_plan("outband_lp"))
    assert 6.0 < rise < 12.0


def test_channels_agree_without_mismatch():
    nominal = model.nominal_parameters()
    for plan in model.TONE_PLANS:
        values = model.iip3_per_channel(nominal, plan)
        assert values["i"] == pytest.approx(values["q"], rel=1e-9)


def test_cube_of_two_tones():
    # a brute-force check of the 3/4 a1^2 conj(a2) term at a signed frequency, both signs
    for f1, f2 in ((1.9e6, 2.1e6), (-10e6, -22e6)):
        a1, a2 = 0.2 * np.exp(0.3j), 0.15 * np.exp(-1.1j)
        grid = np.arange(0, 10e-6, 1e-9)
        signal = np.real(a1 * np.exp(2j * np.pi * f1 * grid) + a2 * np.exp(2j * np.pi * f2 * grid)) ** 3
        product = 2 * f1 - f2
        measured = 2 * np.mean(signal * np.exp(-2j * np.pi * product * grid))
        expected = 0.75 * a1 ** 2 * np.conj(a2)
        assert measured == pytest.approx(expected, rel=1e-9, abs=1e-15)


def test_steps_set_by_the_solver_are_refused():
    grid = np.arange(0, 3e-6, 0.25e-9)
    twotone.check_steps(grid, 1e-6, 0.25e-9)
    twotone.check_steps(np.append(grid, grid[-1] + 0.02e-9), 1e-6, 0.25e-9)
    uneven = np.concatenate([grid[:6000], grid[6000:] + 0.1e-9 * np.sin(np.arange(grid.size - 6000)) ** 2])
    uneven = np.append(uneven, uneven[-1] + 0.25e-9)
    with pytest.raises(CaptureError, match="truncation control"):
        twotone.check_steps(uneven, 1e-6, 0.25e-9)
    with pytest.raises(CaptureError, match="points after"):
        twotone.check_steps(grid, 3e-6, 0.25e-9)
    with pytest.raises(CaptureError, match="last step"):
        twotone.check_steps(np.append(grid, grid[-1] + 0.5e-9), 1e-6, 0.25e-9)
