"""Extracted opamp with its fingers merged: merge_fingers.py MAGIC_NETLIST MERGED_NETLIST.

Magic writes every finger and dummy of the drawn opamp as a device of its own, about 470 MOS and
600 capacitors a copy, and a trim transient of the macro then takes ten times as long as on the
schematic. Fingers of one width in parallel become one instance of that width with the
multiplier m (and the kit's mult, which scales its mismatch) set to their count, and their areas
and perimeters those of one finger; parallel capacitors become one. The finger width is kept
because the kit's models are binned and shift the threshold with width: one 16.5 um device in
place of six 2.75 um fingers carries 10% more current and moved the output common mode of the
extracted opamp by 40 mV (design notes, extracted common mode).
"""

import re
import sys
from collections import OrderedDict

NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "meg": 1e6}
SHARED = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def merge(text):
    lines = statements(text)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ValueError("the netlist must hold exactly one subcircuit")
    mos, capacitors, others = OrderedDict(), OrderedDict(), []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower().startswith((".subckt", ".ends")):
            continue
        if fields[0][0] in "xX" and "fet" in fields[5].lower():
            drain, gate, source, body, model = fields[1:6]
            parameters = dict(field.lower().split("=", 1) for field in fields[6:])
            numbers = {key: value(parameters.get(key, "0")) for key in SHARED}
            width, length = value(parameters["w"]), value(parameters["l"])
            if drain == source == gate:
                continue  # a dummy tied on itself adds nothing but junction area
            if source < drain:
                drain, source = source, drain
                numbers["ad"], numbers["as"] = numbers["as"], numbers["ad"]
                numbers["pd"], numbers["ps"] = numbers["ps"], numbers["pd"]
            key = (model, width, length, drain, gate, source, body)
            total = mos.setdefault(key, dict.fromkeys(SHARED + ("count",), 0.0))
            for name in SHARED:
                total[name] += numbers[name]
            total["count"] += 1
        elif fields[0][0] in "cC":
            a, b = sorted(fields[1:3])
            capacitors[(a, b)] = capacitors.get((a, b), 0.0) + value(fields[3])
        else:
            others.append(line)

    out = ["* opamp, extracted by Magic, fingers and parallel capacitors merged by layout/merge_fingers.py", header[0]]
    for index, ((model, width, length, drain, gate, source, body), total) in enumerate(mos.items()):
        count = int(total["count"])
        sizes = " ".join(f"{name}={total[name] / count:.6g}" for name in SHARED)
        out.append(f"xm{index} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} {sizes} mult={count} m={count}")
    out += others
    for index, ((a, b), farads) in enumerate(capacitors.items()):
        out.append(f"cw{index} {a} {b} {farads:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        merged = merge(handle.read())
    with open(target, "w") as handle:
        handle.write(merged)
