import pytest

from siamesebiquad import room_trim, trimmed
from siamesebiquad.errors import MeasurementError


def test_a_deck_at_its_own_temperature_sets_it_after_the_header():
    deck = trimmed.bench_deck("benches/function.sp", 13, "/corner/header.spice", "/corner/cells.spice", -40.0)
    lines = deck.splitlines()
    header = lines.index(".include /corner/header.spice")
    assert lines[header + 1] == ".temp -40"
    assert lines.index(".include /corner/cells.spice") > header + 1
    control = lines.index(".control")
    assert lines[control + 1:control + 4] == ["op", "let temp_probe_ohm = 1/abs(i(vtemp_probe))", "print temp_probe_ohm"]
    assert ".param mode=1 code=13" in lines


def test_a_deck_at_the_corners_temperature_has_no_probe():
    deck = trimmed.bench_deck("benches/trim_tone.sp", 7, "/corner/header.spice", "/corner/cells.spice")
    assert ".temp" not in deck and "temp_probe" not in deck


def test_the_probe_value_is_read_once():
    assert trimmed.probe_ohm("x\ntemp_probe_ohm = 1.2345e+04\n", "deck") == pytest.approx(12345.0)
    with pytest.raises(MeasurementError, match="0 temperature probe values"):
        trimmed.probe_ohm("nothing here\n", "deck")
    with pytest.raises(MeasurementError, match="2 temperature probe values"):
        trimmed.probe_ohm("temp_probe_ohm = 1e4\ntemp_probe_ohm = 1e4\n", "deck")
    with pytest.raises(MeasurementError, match="not a number"):
        trimmed.probe_ohm("temp_probe_ohm = 1e4x\n", "deck")


def test_a_temperature_that_did_not_take_effect_is_refused():
    room_trim.check_probes({-40.0: 12100.0, 27.0: 12450.0, 85.0: 12860.0})
    with pytest.raises(MeasurementError, match="did not take effect"):
        room_trim.check_probes({-40.0: 12450.0, 27.0: 12450.0, 85.0: 12860.0})
    with pytest.raises(MeasurementError, match="did not take effect"):
        room_trim.check_probes({-40.0: 12100.0, 27.0: 12450.0, 85.0: 12450.0})


def test_the_figure_is_the_temperature_farther_from_its_target():
    swept = {-40.0: {"lp_f3db_mhz": 7.81}, 85.0: {"lp_f3db_mhz": 7.10}}
    assert room_trim.farthest_of(swept, "lp_f3db_mhz", 7.5) == 7.10
    swept[85.0]["lp_f3db_mhz"] = 7.30
    assert room_trim.farthest_of(swept, "lp_f3db_mhz", 7.5) == 7.81
    assert room_trim.label(-40.0) == "m40" and room_trim.label(85.0) == "85"


def test_a_search_at_its_own_temperature_needs_a_list_for_the_probes(tmp_path):
    with pytest.raises(ValueError, match="probe values"):
        trimmed.trim_search(tmp_path, "/corner/header.spice", "/corner/cells.spice", 1.8, 27.0)
