import math
from pathlib import Path

import pytest

from siamesebiquad import offset_split
from siamesebiquad.errors import MeasurementError, NetlistError, SimulationError
from siamesebiquad.offset_split import Group, Sample

CASES = Path(__file__).parent / "cases" / "offset_split"
AMP = (CASES / "amp.spice").read_text()


def device_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"{name} "))


# mult rewrite

def test_group_mult_is_scaled_and_m_kept():
    scaled = offset_split.scale_mismatch(AMP, "amp", ("xpairp", "xpairn"))
    assert device_line(scaled, "xpairp") == ("xpairp outn inp tail vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 "
                                             "mult=8e+08 m=8 $ eight fingers")
    assert device_line(scaled, "xpairn").endswith(" mult=8e+08 m=8")
    for name in ("xtail", "xdeg", "xcomp", "xc1", "xs1"):
        assert device_line(scaled, name) == device_line(AMP, name)


def test_resistor_and_local_subckt_get_mult():
    scaled = offset_split.scale_mismatch(AMP, "amp", ("xdeg", "xcomp"))
    assert device_line(scaled, "xdeg") == "xdeg outp vss vss sky130_fd_pr__res_high_po w=1.41 l=14 mult=1e+08"
    assert device_line(scaled, "xc1").endswith(" w=4.07 l=4.07 mult=1e+08")
    assert device_line(scaled, "xs1").endswith(" w=1 l=0.15 mult=1e+08")
    assert device_line(scaled, "xcomp") == device_line(AMP, "xcomp")
    assert device_line(scaled, "xpairp") == device_line(AMP, "xpairp")


def test_unknown_instance_fails():
    with pytest.raises(NetlistError, match="no instance xpair in subckt amp"):
        offset_split.scale_mismatch(AMP, "amp", ("xpairp", "xpair"))
    with pytest.raises(NetlistError, match="no subckt nokit"):
        offset_split.scale_mismatch(AMP, "nokit", ("xpairp",))


def test_groups_must_cover_the_amplifier_once():
    pair = Group("pair", "pair", ("xpairp", "xpairn"))
    rest = Group("rest", "rest", ("xdeg", "xcomp"))
    offset_split.check_partition(AMP, "amp", (pair, rest, Group("tail", "tail", ("xtail",))))
    with pytest.raises(NetlistError, match="devices in no group: xtail in amp"):
        offset_split.check_partition(AMP, "amp", (pair, rest))
    with pytest.raises(NetlistError, match="xtail in amp is in both pair and tail"):
        offset_split.check_partition(AMP, "amp", (Group("pair", "pair", ("xpairp", "xpairn", "xtail")), rest,
                                                  Group("tail", "tail", ("xtail",))))


def test_model_must_divide_every_mismatch_term_by_mult():
    models = [(CASES / "models.spice").read_text()]
    offset_split.check_mismatch_scaling(models, "scaled_fet")
    with pytest.raises(NetlistError, match="mult used 2 times"):
        offset_split.check_mismatch_scaling(models, "shared_fet")
    with pytest.raises(NetlistError, match="1 mismatch terms, 0 of them"):
        offset_split.check_mismatch_scaling(models, "unscaled_res")
    with pytest.raises(NetlistError, match="defined 0 times"):
        offset_split.check_mismatch_scaling(models, "nokit_fet")


# statistics

def samples(pairs, seeds=None):
    seeds = seeds or range(1, len(pairs) + 1)
    return [Sample(number, seed, {"offset_i_mv": i, "offset_q_mv": q}, CASES)
            for number, (seed, (i, q)) in enumerate(zip(seeds, pairs), start=1)]


def test_three_sigma_is_three_sample_deviations():
    assert offset_split.three_sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(3 * math.sqrt(2.5))
    with pytest.raises(MeasurementError):
        offset_split.three_sigma([1.0])


def test_shares_follow_their_group():
    # two uncorrelated parts, variances 4/3 and 16/3; I is their sum, Q has the first part three times
    first = [1.0, -1.0, 1.0, -1.0]
    second = [2.0, 2.0, -2.0, -2.0]
    pair, cascodes = offset_split.GROUPS[:2]
    results = {
        offset_split.BASELINE: samples([(a + b, 3 * a + b) for a, b in zip(first, second)]),
        pair: samples([(b, b) for b in second]),
        cascodes: samples([(a, 3 * a) for a in first]),
        offset_split.ALL_OPAMP: samples([(0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0)]),
    }
    rows = {row[0]: row[1:] for row in offset_split.split_rows(results)}
    baseline = rows["baseline, every device's mismatch"]
    assert baseline[:2] == pytest.approx([3 * math.sqrt(20 / 3), 3 * math.sqrt(52 / 3)])
    assert baseline[2:] == [None, None]
    assert rows["input pair off"][2:] == pytest.approx([0.2, 36 / 52])
    assert rows["pair cascodes off"][2:] == pytest.approx([0.8, 16 / 52])
    assert rows["all opamp mismatch off"] == pytest.approx([0.0, 0.0, 1.0, 1.0])


def test_pairing_and_repeat_are_checked():
    baseline = samples([(1.0, 2.0), (3.0, 4.0)])
    offset_split.check_pairing(baseline, samples([(0.5, 0.5), (0.5, 0.5)]), "input pair")
    offset_split.check_repeat(baseline, samples([(1.0, 2.0), (3.0, 4.0)]))
    with pytest.raises(MeasurementError, match="sample 2 ran seed 7"):
        offset_split.check_pairing(baseline, samples([(0.5, 0.5), (0.5, 0.5)], seeds=[1, 7]), "input pair")
    with pytest.raises(MeasurementError, match="sample 2 gave"):
        offset_split.check_repeat(baseline, samples([(1.0, 2.0), (3.0, 4.5)]))


# per-sample figures

def test_samples_are_read_with_their_seeds():
    read = offset_split.read_run(CASES / "run", count=2)
    assert [sample.seed for sample in read] == [1, 2]
    assert read[0].figures == {"offset_i_mv": pytest.approx(1.135489304), "offset_q_mv": pytest.approx(3.3794349945)}
    assert read[1].figures == {"offset_i_mv": pytest.approx(-2.5), "offset_q_mv": pytest.approx(0.4)}


def test_missing_sample_fails():
    with pytest.raises(MeasurementError, match=r"samples missing \[3\]"):
        offset_split.read_run(CASES / "run", count=3)
    with pytest.raises(MeasurementError, match=r"unexpected \[2\]"):
        offset_split.read_run(CASES / "run", count=1)
    with pytest.raises(MeasurementError, match="samples missing"):
        offset_split.read_run(CASES / "nokit", count=1)


@pytest.mark.parametrize("log, error, message", [
    ("missing.log", MeasurementError, "no offset_q_mv"),
    ("garbled.log", MeasurementError, "offset_i_mv is not a number"),
    ("unparsed.log", MeasurementError, "unparsed line"),
    ("failed.log", SimulationError, "no such vector"),
])
def test_bad_sample_log_fails(log, error, message):
    with pytest.raises(error, match=message):
        offset_split.read_figures((CASES / log).read_text(), log)


# configuration of the copies

def test_offset_figures_are_declared_as_printed():
    config = (CASES / "config.toml").read_text()
    marked = offset_split.mark_as_printed(config)
    assert marked == config.replace('deck = "benches/offset.sp"\n', 'deck = "benches/offset.sp"\n'
                                    'as_printed = ["offset_i_mv", "offset_q_mv"]\n')
    with pytest.raises(NetlistError, match="0 \\[\\[bench\\]\\] blocks named offset"):
        offset_split.mark_as_printed(config.replace('name = "offset"', 'name = "noise"'))
