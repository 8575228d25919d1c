"""The kit's mismatch coefficients and the drawn sizes of the opamp's devices, for the model's offset."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .devices import instance_model, statements
from .errors import NetlistError

GLOBAL_MODELS = "models_global.spice"
COEFFICIENTS = {
    "sky130_fd_pr__nfet_01v8": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "res_body": "sw_mm_sky130_fd_pr__res_high_po",
    "res_head": "sw_mm_sky130_fd_pr__res_generic_po_head",
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_um: float
    l_um: float
    mult: float


def global_models(header):
    """The kit's models_global.spice that a signoff header includes."""
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).name == GLOBAL_MODELS:
            path = Path(words[1])
            if not path.is_file():
                raise NetlistError(f"the header includes {path}, which does not exist")
            return path
    raise NetlistError(f"{header} includes no {GLOBAL_MODELS}")


def mismatch_coefficients(path):
    """The mismatch coefficients the model uses, by device or resistor part, from the kit's file."""
    text = Path(path).read_text()
    found = {}
    for key, name in COEFFICIENTS.items():
        values = re.findall(rf"^\+\s*{name}\s*=\s*(\S+)", text, flags=re.M)
        if len(values) != 1:
            raise NetlistError(f"{path} sets {name} {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise NetlistError(f"{path} sets {name} to {values[0]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise NetlistError(f"{path} sets {name} to {value!r}")
        found[key] = value
    return found


def drawn_devices(path, subckt, names):
    """The named kit devices of one subcircuit, with their drawn w, l and mult (1 if not given)."""
    lines = statements(Path(path).read_text())
    inside, found = False, {}
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in names:
            parameters = dict(re.findall(r"(\w+)\s*=\s*([^\s=]+)", line))
            try:
                w, l = float(parameters["w"]), float(parameters["l"])
                mult = float(parameters.get("mult", 1))
            except (KeyError, ValueError):
                raise NetlistError(f"{path}: {words[0]} has no numeric w and l: {line!r}") from None
            found[keyword] = Device(keyword, instance_model(line), w, l, mult)
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"{path} has no {', '.join(missing)} in {subckt}")
    return [found[name] for name in names]
