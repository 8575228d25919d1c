import math

import pytest

from siamesebiquad import kit, model
from siamesebiquad.errors import NetlistError

GLOBAL = """* test copy
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT
+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  300 Ohm-sq Poly resistor
+ sw_mm_sky130_fd_pr__res_generic_po_head = 6.300e-02 ;  Poly resistor head
"""

NETLIST = """* test cell
.subckt other a b
xminp a b b b sky130_fd_pr__pfet_01v8 w=1 l=1
.ends other
.subckt opamp inp inn out vdd vss
xminp c1p inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45
+ pd=10.29 ps=10.29 mult=160 m=160 $ pair
xrdegp0 degp vss vss sky130_fd_pr__res_high_po w=1.41 l=14
.ends opamp
"""


def test_coefficients_are_the_standard_devices(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(GLOBAL)
    found = kit.mismatch_coefficients(path)
    assert found["sky130_fd_pr__pfet_01v8"] == 5.856e-3
    assert found["sky130_fd_pr__nfet_01v8"] == 3.356e-3
    assert found["res_body"] == 2.06e-2 and found["res_head"] == 6.3e-2


def test_a_missing_or_repeated_coefficient_is_refused(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(GLOBAL.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n", ""))
    with pytest.raises(NetlistError, match="0 times"):
        kit.mismatch_coefficients(path)
    path.write_text(GLOBAL + "+ sw_mm_sky130_fd_pr__res_high_po = 1e-2\n")
    with pytest.raises(NetlistError, match="2 times"):
        kit.mismatch_coefficients(path)


def test_the_header_names_the_global_models(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(GLOBAL)
    header = tmp_path / "header.spice"
    header.write_text(f"* nokit corner\n.include {tmp_path}/parameters.spice\n.include {models}\n.temp 27\n")
    assert kit.global_models(header) == models
    header.write_text("* nokit corner\n.temp 27\n")
    with pytest.raises(NetlistError, match="includes no"):
        kit.global_models(header)


def test_drawn_sizes_come_from_the_named_subcircuit(tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(NETLIST)
    pair, degeneration = kit.drawn_devices(path, "opamp", ("xminp", "xrdegp0"))
    assert (pair.model, pair.w_um, pair.l_um, pair.mult) == ("sky130_fd_pr__pfet_01v8", 10.0, 0.15, 160.0)
    assert (degeneration.model, degeneration.mult) == ("sky130_fd_pr__res_high_po", 1.0)
    with pytest.raises(NetlistError, match="no xmloadp"):
        kit.drawn_devices(path, "opamp", ("xminp", "xmloadp"))


def test_the_pair_alone_gives_its_own_offset():
    side = model.threshold_sigma_v(5.856e-3, 10.0, 0.15, 160)
    assert side == pytest.approx(5.856e-3 / math.sqrt(240.0))
    op = {"gm_pair": 2e-3, "gds_pair": 1e-12, "gm_load": 1e-12, "id_load": 1e-4, "v_deg": 0.2}
    assert model.input_offset_sigma_v(side, 1e-3, 1e-3, 1e-2, op) == pytest.approx(math.sqrt(2.0) * side, rel=1e-6)


def test_a_degenerated_load_is_referred_through_the_pairs_gm():
    # gm R = 1, so the load's current moves by gm/2 per volt of threshold or of I R dR/R
    op = {"gm_pair": 2e-3, "gds_pair": 1e-12, "gm_load": 1e-3, "id_load": 1e-4, "v_deg": 0.1}
    load = model.input_offset_sigma_v(0.0, 0.0, 1e-3, 0.0, op)
    assert load == pytest.approx(math.sqrt(2.0) * 1e-3 * 0.5e-3 / 2e-3)
    resistor = model.input_offset_sigma_v(0.0, 0.0, 0.0, 1e-2, op)
    assert resistor == pytest.approx(math.sqrt(2.0) * 0.1 * 1e-2 * 0.5e-3 / 2e-3)


def test_parallel_resistor_units_average_their_mismatch():
    one = model.resistor_sigma(2.06e-2, 6.3e-2, 1.41, 14.0, 1)
    assert model.resistor_sigma(2.06e-2, 6.3e-2, 1.41, 14.0, 3) == pytest.approx(one / math.sqrt(3.0))
    # a unit with no head mismatch keeps the body's coefficient, scaled by the body's share
    body = model.RES_BODY_OHM_PER_UM * (14.0 + model.RES_LENGTH_ADD_UM)
    expected = 2.06e-2 / math.sqrt(1.41 * (14.0 + model.RES_LENGTH_ADD_UM)) * body / (body + model.RES_HEAD_OHM)
    assert model.resistor_sigma(2.06e-2, 0.0, 1.41, 14.0, 1) == pytest.approx(expected)
