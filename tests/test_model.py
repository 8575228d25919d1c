import math
import os
import re
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from siamesebiquad import model
from siamesebiquad.model import ModelError
from siamesebiquad.trim import TrimResult

CNOM = model.CNOM_F
UNIT = 0.55 * CNOM / 31
Q_BUTTERWORTH = 0.7071
RW_LP = 1 / (2 * math.pi * 7.5e6 * CNOM)
RW_PP = 1 / (2 * math.pi * 500e3 * CNOM)
RC = 1 / (2 * math.pi * 2e6 * CNOM)


def ideal(**changes):
    """Textbook values and a near-ideal opamp, with Cf equal to Cnom at code 14."""
    values = dict(
        ri_lp=RW_LP, rq_lp=Q_BUTTERWORTH * RW_LP, rw1_lp=RW_LP, rw2_lp=RW_LP,
        ri_pp=RW_PP, rq_pp=Q_BUTTERWORTH * RW_PP, rw_pp=RW_PP, rc=RC, rz=0.0,
        tgate_ohm=0.0, source_ohm=0.0,
        cf_fixed_f=CNOM - 14 * UNIT, cf_unit_f=UNIT,
        dc_gain=1e9, gbw_hz=1e15, pole2_hz=1e18, cin_f=0.0,
        sum_wire_f=0.0, bus_wire_f=0.0, out_wire_f=0.0, plate_wire_f=(0.0,) * 5, load_f=0.0,
        tgate_on_f=0.0, tgate_off_f=0.0, res_end_f_per_um=0.0,
    )
    values.update(changes)
    return model.nominal_parameters(**values)


# sweeps, as ngspice 45 lays them out

def test_sweeps_match_ngspice():
    # points counted from ngspice 45 runs of 'ac dec 100 100k 30meg' and 'noise ... dec 20 10k 7.5meg'
    assert model.SWEEP_HZ.size == 248
    assert model.SWEEP_HZ[0] == 100e3
    assert model.SWEEP_HZ[1] == pytest.approx(102336.1, rel=1e-6)
    assert model.SWEEP_HZ[-1] == pytest.approx(30e6, rel=1e-12)
    assert model.NOISE_HZ.size == 58
    assert model.NOISE_HZ[-1] == pytest.approx(7.079458e6, rel=1e-6)
    assert model.ac_sweep(1e5, 1e7, 100).size == 201


# known answers of the ideal filter

def test_ideal_image_attenuation():
    assert model.image_db(ideal()) == pytest.approx(10 * math.log10(1 + 8 ** 4), abs=0.1)


def test_ideal_lowpass_corner():
    assert model.lp_f3db_mhz(ideal()) == pytest.approx(7.5, rel=0.005)


def test_ideal_polyphase_centre():
    assert model.pp_centre_mhz(ideal()) == pytest.approx(2.0, rel=0.01)


def test_reversed_rc_moves_the_passband_to_negative_frequency():
    parameters = ideal(rc_sign=-1)
    at_centre = np.array([2e6])
    wanted = model.transfer(parameters, model.POLYPHASE, q_phase_deg=-90.0, freq=at_centre)
    image = model.transfer(parameters, model.POLYPHASE, q_phase_deg=90.0, freq=at_centre)
    for channel in model.CHANNELS:
        assert abs(wanted[channel][0]) == pytest.approx(1 / math.sqrt(1 + 8 ** 4), rel=0.02)
        assert abs(image[channel][0]) == pytest.approx(1.0, rel=0.01)
    assert model.image_db(parameters) == pytest.approx(-10 * math.log10(1 + 8 ** 4), abs=0.1)


# finite GBW

def butterworth_like_f3db(c1, c2):
    """-3 dB point of the lowpass Tow-Thomas with integrator capacitances c1 and c2."""
    omega0 = 1 / (RW_LP * math.sqrt(c1 * c2))
    q = Q_BUTTERWORTH * math.sqrt(c1 / c2)
    a = 1 - 1 / (2 * q * q)
    return omega0 / (2 * math.pi) * math.sqrt(a + math.sqrt(a * a + 1))


def test_halving_gbw_follows_the_effective_capacitance():
    # With Rz Cf = 1/(2 pi GBW), no Cin and a one-pole opamp, each integrator is exactly an
    # integrator on Cf + Gsum/(2 pi GBW), so the only error left is the 2.3% point spacing of the
    # sweep that lowpass_f3db interpolates (about 1e-4) and 1/A0 (1e-9). Halving GBW moves the
    # corner by 5%, and a factor of 2 in the GBW term by 2.5% or more, so 0.05% separates them.
    gsum = {1: 2 / RW_LP + 1 / (Q_BUTTERWORTH * RW_LP), 2: 1 / RW_LP}
    corners = {}
    for gbw in (150e6, 75e6):
        parameters = ideal(gbw_hz=gbw, rz=1 / (2 * math.pi * gbw * CNOM))
        effective = {n: CNOM + gsum[n] / (2 * math.pi * gbw) for n in (1, 2)}
        predicted = butterworth_like_f3db(effective[1], effective[2])
        corners[gbw] = (model.lp_f3db_mhz(parameters) * 1e6, predicted)
        assert corners[gbw][0] == pytest.approx(predicted, rel=5e-4)

    modelled = corners[75e6][0] / corners[150e6][0]
    predicted = corners[75e6][1] / corners[150e6][1]
    assert modelled < 0.96
    assert modelled == pytest.approx(predicted, rel=5e-4)


def test_gbw_follows_the_miller_replica():
    parameters = model.nominal_parameters()
    assert model.gbw_at(parameters, parameters.code_ref) == parameters.gbw_hz
    assert model.gbw_at(parameters, 31) == pytest.approx(
        parameters.gbw_hz * (parameters.cf_fixed_f + 14 * parameters.cf_unit_f)
        / (parameters.cf_fixed_f + 31 * parameters.cf_unit_f))


# trim

def test_lag_is_90_degrees_where_cf_equals_cnom():
    parameters = ideal()
    assert model.feedback_capacitance(parameters, "i", 1, 14) == pytest.approx(CNOM)
    assert model.lag_deg(parameters, 14) == pytest.approx(90.0, abs=0.5)


def test_lag_rises_with_code():
    lags = [model.lag_deg(ideal(), code) for code in range(32)]
    assert all(lower < upper for lower, upper in zip(lags, lags[1:]))
    assert lags[0] < 80 and lags[-1] > 100


def test_trim_finds_the_code_of_cnom():
    result = model.trim(ideal())
    assert isinstance(result, TrimResult)
    assert result.code == 14
    assert not result.saturated


def test_wrong_unit_count_moves_the_capacitance():
    parameters = ideal(bit_units=[1, 2, 4, 8, 15])
    assert model.feedback_capacitance(parameters, "q", 2, 16) == pytest.approx(CNOM - 14 * UNIT + 15 * UNIT)


# offset

def test_offset_of_the_ideal_filter():
    # DC gains from the int1 and int2 offsets: 1 + Rw/Ri + Rw/Rq and Rw/Rq
    int1 = 2 + 1 / Q_BUTTERWORTH
    int2 = 1 / Q_BUTTERWORTH
    expected = 3 * 1.2 * math.hypot(int1, int2)
    assert model.offset_mv(ideal()) == pytest.approx(expected, rel=1e-6)


def test_one_drawn_offset_reaches_its_own_channel_only():
    sample = model.drawn_offset_mv(replace(ideal(), offsets_v={"i2": 1e-3}))
    assert sample["i"] == pytest.approx(1 / Q_BUTTERWORTH, rel=1e-6)
    assert sample["q"] == 0.0


# noise

def test_noise_of_the_input_resistor_alone():
    # Ri's two sides sit in series with the input, so they refer to it at 8 kT Ri, flat. ngspice
    # integrates each step as a power law with the output density's slope, scaled to the
    # input-referred density at the step's upper end. The output follows the Butterworth |H|^2.
    parameters = ideal()
    freq = 10e3 * 10 ** (np.arange(58) / 20)
    assert np.allclose(model.NOISE_HZ, freq, rtol=1e-9)

    density = 8 * model.BOLTZMANN * 300.15 * RW_LP
    x = freq / 7.5e6
    gain_squared = 1 / np.abs(1 - x * x + 1j * x / Q_BUTTERWORTH) ** 2
    slope = np.diff(np.log(gain_squared)) / np.diff(np.log(freq))
    ratio = freq[1:] / freq[:-1]
    steps = density * freq[1:] * (1 - ratio ** -(slope + 1)) / (slope + 1)
    expected = math.sqrt(steps.sum())

    contributions = model.noise_contributions(parameters)
    assert contributions["i.ri_lp"] == pytest.approx(expected, rel=1e-3)
    assert contributions["i.ri_lp"] == pytest.approx(math.sqrt(density * (freq[-1] - freq[0])), rel=0.05)
    assert "i.source" not in contributions


def test_noise_total_is_the_root_sum_of_squares():
    parameters = model.nominal_parameters()
    contributions = model.noise_contributions(parameters)
    assert {"i.source", "i.opamp1", "i.opamp2", "i.rz1", "i.rq_lp_tgate"} <= set(contributions)
    assert not any(name.startswith("q.") for name in contributions)
    assert model.input_noise_uv(parameters) == pytest.approx(
        1e6 * math.sqrt(sum(value ** 2 for value in contributions.values())))


# parameters

def nominal_values():
    parameters = model.nominal_parameters()
    return {item.name: getattr(parameters, item.name) for item in fields(parameters)}


@pytest.mark.parametrize("name", ["gbw_hz", "rc", "bit_units", "switches", "temperature_k"])
def test_missing_parameter_is_named(name):
    values = nominal_values()
    del values[name]
    with pytest.raises(ModelError, match=name):
        model.Parameters(**values)


@pytest.mark.parametrize("name, value", [("dc_gain", math.nan), ("pole2_hz", math.inf), ("cin_f", -math.inf),
                                         ("r_scale", "1.0"), ("tgate_ohm", None)])
def test_non_finite_parameter_is_named(name, value):
    with pytest.raises(ModelError, match=name):
        model.nominal_parameters(**{name: value})


def test_bad_arguments_are_refused():
    parameters = model.nominal_parameters()
    with pytest.raises(ModelError, match="unknown parameter"):
        model.nominal_parameters(gbw=1e8)
    with pytest.raises(ModelError, match="code"):
        model.lag_deg(parameters, 32)
    with pytest.raises(ModelError, match="mode"):
        model.transfer(parameters, "bandpass")
    with pytest.raises(ModelError, match="rc_sign"):
        model.nominal_parameters(rc_sign=0)
    with pytest.raises(ModelError, match="plate_wire_f"):
        model.nominal_parameters(plate_wire_f=(1e-15,))


# mismatch

def test_mismatch_draw_repeats_with_its_seed():
    parameters = model.nominal_parameters()
    first = model.draw_mismatch(parameters, 7)
    assert first == model.draw_mismatch(parameters, 7)
    assert first != model.draw_mismatch(parameters, 8)
    assert model.image_db(first) != model.image_db(model.draw_mismatch(parameters, 8))
    assert set(first.offsets_v) == set(model.OPAMPS)
    assert len(first.spread) == 2 * (len(model.RESISTORS) + 2 * 6)


def test_mismatch_sigma_follows_the_kit():
    # Ri_pp is one instance a side, 1.41 um wide, so the half circuit's sigma is the kit's
    # body term over sqrt(w l), divided by sqrt(2) for the two sides.
    parameters = model.nominal_parameters()
    length = (parameters.ri_pp - 221) / 230.7 - 0.247
    body = (parameters.ri_pp - 221) / parameters.ri_pp
    expected = body * 2.06e-2 / math.sqrt(1.41 * length) / math.sqrt(2)
    # 2000 draws estimate a sigma within 1.6% (one sigma), so 8% is five of those and still
    # catches the 19% of a dropped width or a missing side.
    samples = [model.draw_mismatch(parameters, seed) for seed in range(1000)]
    resistors = np.array([sample.spread[f"{channel}.ri_pp"] for sample in samples for channel in "iq"])
    assert np.std(resistors) == pytest.approx(expected, rel=0.08)

    units = np.array([sample.spread[f"{channel}.cf2_bit0"] for sample in samples for channel in "iq"])
    assert np.std(units) == pytest.approx(4.7e-3 / 4.71 / math.sqrt(2), rel=0.08)


def test_mismatch_coefficients_match_the_kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
    globals_text = (root / "models_global.spice").read_text()
    caps_text = (root / "parameters_cap_nom.spice").read_text()

    def value(text, name):
        found = re.search(rf"\b{name}\s*=\s*{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
        assert found, f"{name} not found in the kit"
        return float(found.group(1))

    assert value(globals_text, "sw_mm_sky130_fd_pr__res_high_po") == model.RES_HIGH_PO_MISMATCH
    assert value(globals_text, "sw_mm_cmim") == model.CAP_MIM_MISMATCH
    assert value(caps_text, "sw_cap_mim_dw") * 1e6 == pytest.approx(model.CAP_MIM_EDGE_UM)
