"""Values written in more than one place stay the same: the vcm ratio, the phase-lead Rz and the filter resistors."""

import re
from fractions import Fraction
from pathlib import Path

from siamesebiquad.devices import statements
from siamesebiquad.model import nominal_parameters

ROOT = Path(__file__).parent.parent


def divider_ratio(text):
    """vcm over vdd of vcm_ref's chain of equal units, walked from vdd to vss."""
    units = {}
    for line in statements(text):
        words = line.split()
        if words[0].lower().startswith("xr"):
            length = next(word for word in words if word.startswith("l="))
            units[words[1]] = (words[2], length)
    assert len({length for _, length in units.values()}) == 1, "the divider's units differ"
    node, above, below, seen = "vdd", 0, 0, False
    while node != "vss":
        node = units.pop(node)[0]
        if seen:
            below += 1
        else:
            above += 1
        seen = seen or node == "vcm"
    assert seen and not units, "the units do not form one chain from vdd through vcm to vss"
    return Fraction(below, above + below)


def test_benches_take_vcm_at_the_divider_ratio():
    ratio = divider_ratio((ROOT / "spice" / "vcm_ref.spice").read_text())
    assert ratio == Fraction(11, 29)
    found = 0
    for bench in sorted((ROOT / "benches").glob("*.sp")):
        text = bench.read_text()
        # an ideal vcm written as a decimal near the ratio, such as 0.39*vdd, is a stale copy
        assert not re.search(r"\b0\.[34]\d*\s*\*\s*vdd", text, re.I), bench.name
        for numerator, denominator in re.findall(r"vdd\s*\*\s*(\d+)\s*/\s*(\d+)", text, re.I):
            assert Fraction(int(numerator), int(denominator)) == ratio, bench.name
            found += 1
    assert found > 0


def test_rz_is_the_integrators():
    integrator = (ROOT / "spice" / "integrator.spice").read_text()
    rz = float(re.search(r"^\.subckt integrator .*\brz=(\d+(?:\.\d*)?)", integrator, re.M).group(1))
    blocks = (ROOT / "benches" / "model_blocks.sp").read_text()
    assert [float(value) for value in re.findall(r"^rz[pn] \S+ \S+ (\S+)$", blocks, re.M)] == [rz, rz]
    assert nominal_parameters().rz == rz


def subckt_defaults(text, name):
    """The parameter defaults on a subcircuit's .subckt line."""
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            return {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line)}
    raise AssertionError(f"no subcircuit {name}")


def test_model_resistors_are_the_netlists():
    values = subckt_defaults((ROOT / "spice" / "channel.spice").read_text(), "channel")
    values.update(subckt_defaults((ROOT / "spice" / "siamesebiquad.spice").read_text(), "siamesebiquad"))
    nominal = nominal_parameters()
    names = ("ri_lp", "rq_lp", "rw1_lp", "rw2_lp", "ri_pp", "rq_pp", "rw_pp", "rc")
    assert sorted(values) == sorted(names)
    for name in names:
        assert getattr(nominal, name) == values[name], name
