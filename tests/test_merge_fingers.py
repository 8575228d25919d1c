import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* test
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 s g d b sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=10 l=0.5
X2 s s s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=0.5
X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1
+ ps=4 w=5 l=1
X4 d s vss sky130_fd_pr__res_high_po_1p41 l=10
C0 d g 1f
C1 g d 2.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith(("xm", "cw", "X4"))]


def test_fingers_in_either_order_share_one_instance_with_a_multiplier():
    lines = devices(merge_fingers.merge(NETLIST))
    mos = [fields for fields in lines if fields[0].startswith("xm")]
    assert len(mos) == 2
    first = dict(field.split("=") for field in mos[0][6:])
    assert mos[0][1:5] == ["d", "g", "s", "b"]
    assert float(first["w"]) == 10 and float(first["l"]) == 0.5
    assert first["m"] == "2" and first["mult"] == "2"
    assert float(first["ad"]) == 1 and float(first["as"]) == 2
    assert float(first["pd"]) == 4 and float(first["ps"]) == 6
    second = dict(field.split("=") for field in mos[1][6:])
    assert float(second["w"]) == 5 and float(second["l"]) == 1 and second["m"] == "1"


def test_fingers_of_another_width_stay_apart():
    # the kit's models are binned by width, so a wider finger is not one more of the narrow ones
    text = NETLIST.replace("X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1\n+ ps=4 w=5 l=1",
                           "X3 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1\n+ ps=4 w=5 l=0.5")
    mos = [fields for fields in devices(merge_fingers.merge(text)) if fields[0].startswith("xm")]
    widths = sorted(float(dict(field.split("=") for field in fields[6:])["w"]) for fields in mos)
    assert widths == [5, 10]


def test_parallel_capacitors_add_and_other_devices_stay():
    lines = devices(merge_fingers.merge(NETLIST))
    capacitors = [fields for fields in lines if fields[0].startswith("cw")]
    assert len(capacitors) == 1 and capacitors[0][1:3] == ["d", "g"]
    assert float(capacitors[0][3]) == pytest.approx(3.5e-15)
    assert any(fields[0] == "X4" for fields in lines)


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=5 l=1", "w=5x l=1"))


def test_no_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")
