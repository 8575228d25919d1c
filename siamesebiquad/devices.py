"""Device check of the circuit netlists: the kit's four devices and our own subcircuits only."""

import re
from pathlib import Path

from siamesebiquad.errors import MeasurementError

KIT_DEVICES = frozenset({
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__res_high_po",
    "sky130_fd_pr__cap_mim_m3_1",
})

# Ideal capacitors stand for estimated wire loads and are the only primitive allowed.
WIRE_LOAD = "c"


def statements(text):
    """Netlist lines with comments dropped and continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuit_names(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}


def instance_model(line):
    """The subcircuit an X line instantiates: its last word that is not a parameter."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise MeasurementError(f"instance without nodes or subcircuit: {line!r}")
    return names[-1].lower()


def foreign_devices(netlists):
    """Every (file, instance, device) that is neither ours nor one of the kit's four devices.

    netlists maps a name to the netlist's text; the subcircuits of all of them count as ours.
    """
    parsed = {name: statements(text) for name, text in netlists.items()}
    ours = set().union(*(subcircuit_names(lines) for lines in parsed.values()))
    found = []
    for name, lines in parsed.items():
        for line in lines:
            first = line[0].lower()
            if first == ".":
                continue
            instance = line.split()[0]
            if first == "x":
                model = instance_model(line)
                if model not in ours and model not in KIT_DEVICES:
                    found.append((name, instance, model))
            elif first != WIRE_LOAD:
                found.append((name, instance, f"primitive {first.upper()}"))
    return found


def read_netlists(folder):
    paths = sorted(Path(folder).glob("*.spice"))
    if not paths:
        raise MeasurementError(f"no netlists in {folder}")
    return {path.name: path.read_text() for path in paths}
