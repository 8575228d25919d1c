import math

import pytest

from siamesebiquad import model, model_bench
from siamesebiquad.errors import MeasurementError


def test_second_pole_from_a_lag_and_a_lead():
    # one pole at 10 kHz, gain 3000, and 5 degrees more lag at 10 MHz from a pole at 114 MHz
    first = 10e3
    pole = 10e6 / math.tan(math.radians(5))
    phase = -math.degrees(math.atan(10e6 / first)) - 5
    assert model_bench.second_pole(3000 * first / 10e6, phase, 3000) == pytest.approx(pole, rel=1e-6)
    assert model_bench.second_pole(3000 * first / 10e6, phase + 10, 3000) == pytest.approx(-pole, rel=1e-6)


def test_block_figures_are_read_and_refused():
    text = "r_unit_ohm = 1.2e4\nron_ohm = 169.3\n"
    assert model_bench.read_figures(text, ("r_unit_ohm", "ron_ohm")) == {"r_unit_ohm": 1.2e4, "ron_ohm": 169.3}
    with pytest.raises(MeasurementError, match="no cin_f"):
        model_bench.read_figures(text, ("cin_f",))
    with pytest.raises(MeasurementError, match="not a number"):
        model_bench.read_figures("ron_ohm = 16x\n", ("ron_ohm",))
    with pytest.raises(MeasurementError, match="non-finite"):
        model_bench.read_figures("ron_ohm = nan\n", ("ron_ohm",))


def test_parameters_follow_the_block_figures():
    blocks = {
        "r_unit_ohm": 1.1 * model_bench.UNIT_TT_OHM, "ron_ohm": 200.0, "dc_gain": 3000.0, "gain_10meg": 13.0,
        "phase_10meg": -91.0, "cin_f": 0.6e-12, "cf_code0_f": 1.9e-12, "cf_code31_f": 3.2e-12,
        "dc_gain_pp": 8000.0, "gain_10meg_pp": 13.5, "phase_10meg_pp": -89.0, "noise_v_rthz": 5.5e-9,
        "bus_code0_f": 50e-15, "tgate_on_f": 30e-15, "tgate_off_f": 10e-15, "res_end_f": 4e-15,
    }
    lowpass = model_bench.model_parameters(blocks, 13, 27.0, "lowpass", 0.6e-3, 0.07)
    polyphase = model_bench.model_parameters(blocks, 13, 27.0, "polyphase", 0.6e-3, 0.07)
    assert lowpass.r_scale == pytest.approx(1.1)
    assert lowpass.cf_unit_f == pytest.approx(1.3e-12 / 31)
    assert lowpass.gbw_hz == pytest.approx(130e6) and polyphase.gbw_hz == pytest.approx(135e6)
    assert lowpass.pole2_hz > 0 > polyphase.pole2_hz
    assert lowpass.temperature_k == pytest.approx(300.15)
    assert lowpass.offset_sigma_v == polyphase.offset_sigma_v == 0.6e-3
    assert lowpass.bus_wire_f == pytest.approx(50e-15 + model.INTEGRATOR_BUS_WIRE_F)
    assert lowpass.res_end_f_per_um == pytest.approx(4e-15 / (model_bench.UNIT_LENGTH_UM + model.RES_CAP_LENGTH_ADD_UM))
