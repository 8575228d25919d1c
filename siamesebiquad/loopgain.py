"""Loop gain of every opamp in the macro by Tian probes, differential and common mode."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError, SimulationError
from .spice import ROOT, read_wrdata, run, spiceinit

POSITIONS = {"int1i": "xdut.xchi.xint1", "int2i": "xdut.xchi.xint2",
             "int1q": "xdut.xchq.xint1", "int2q": "xdut.xchq.xint2"}
MODES = {"lp": 0, "pp": 1}
CODES = (0, 31)
SWEEP = "dec 40 100k 5g"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


def opamp_subcircuit(text):
    match = re.search(r"^\.subckt\s+opamp\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return None
    return match.group(1).strip(), match.group(2).splitlines()[1:]


def statements(lines):
    """Line indices of each statement, with its + lines and without comments or blank lines."""
    groups = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            # a + line right after .subckt continues the port list, which is not a statement
            if groups:
                groups[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            groups.append([index])
    return groups


def split_comment(line):
    match = re.search(r"(^|\s)[$;]", line)
    if not match:
        return line, ""
    return line[:match.start()], line[match.end():].strip()


def mos_fields(code):
    """Fields of a kit MOS instance (x d g s b model params), or None for any other statement."""
    fields = re.sub(r"\s*=\s*", "=", code).split()
    if not fields or fields[0][0] not in "xX":
        return None
    positional = [field for field in fields if "=" not in field and field.lower() != "params:"]
    if len(positional) < 6 or "fet" not in positional[-1].lower():
        return None
    return fields


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1), bool(match.group(2))


def gate_width(fields):
    """Gate width in micrometres, times the instance multiplier m."""
    name = fields[0]
    parameters = {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            parameters[key.lower()] = value
    if "w" not in parameters:
        raise SimulationError(f"{name} has its gate on cmfb but no w= to check")
    width = spice_number(parameters["w"])
    multiplier = spice_number(parameters.get("m", "1"))
    if width is None or width[0] <= 0:
        raise SimulationError(f"{name}: cannot read w={parameters['w']} as a width")
    if multiplier is None or multiplier[0] <= 0:
        raise SimulationError(f"{name}: cannot read m={parameters['m']} as a multiplier")

    # A bare number is in micrometres (the kit's scale) unless it is small enough to be metres.
    # The kit's own mult only scales mismatch, so m is the only multiplier that counts.
    value, scaled = width
    micrometres = value * 1e6 if scaled or value < 1e-3 else value
    return micrometres * multiplier[0]


def cmfb_gates(lines):
    """MOS statements gated by cmfb, split into loads and diodes (drain or source on cmfb)."""
    loads, diodes = [], []
    for group in statements(lines):
        parts = [split_comment(lines[index].strip().lstrip("+")) for index in group]
        fields = mos_fields(" ".join(code for code, _ in parts))
        if fields is None or fields[2].lower() != "cmfb":
            continue
        comment = " ".join(text for _, text in parts if text)
        device = (group, fields, comment, gate_width(fields))
        if "cmfb" in (fields[1].lower(), fields[3].lower()):
            diodes.append(device)
        else:
            loads.append(device)
    return loads, diodes


def check_width(devices, expected, what, where):
    total = sum(device[3] for device in devices)
    if abs(total - expected) > 0.01 * expected:
        names = " ".join(device[1][0] for device in devices) or "none"
        raise SimulationError(
            f"the {what} gates total {total:g} um ({names}), but the schematic's {where} "
            f"total {expected:g} um")


def probe_opamp(netlist_text, schematic_text=None):
    """Copy of the opamp with a Tian probe that opens the CMFB loop at net cmfb.

    The probe sits between the error amplifier output and the gates of the
    first-stage loads, so the averaging resistors stay inside the loop.
    Extraction writes drain and source in either order, so a device whose
    drain or source is on cmfb is a diode and keeps its gate. The moved and
    kept gate widths must match the loads and the diode of the schematic
    (spice/opamp.spice unless schematic_text is given) within 1 %.
    """
    found = opamp_subcircuit(netlist_text)
    if found is None:
        raise SimulationError("the netlist has no opamp subcircuit")
    ports, lines = found
    loads, diodes = cmfb_gates(lines)
    if not loads:
        raise SimulationError("no transistor gate on net cmfb to open the common-mode loop at")

    # widths against the schematic
    if schematic_text is None:
        schematic_text = (ROOT / "spice/opamp.spice").read_text()
    schematic = opamp_subcircuit(schematic_text)
    if schematic is None:
        raise SimulationError("the opamp schematic has no opamp subcircuit")
    expected_loads, expected_diodes = cmfb_gates(schematic[1])
    check_width(loads, sum(device[3] for device in expected_loads), "moved cmfb", "first-stage loads")
    check_width(diodes, sum(device[3] for device in expected_diodes), "kept cmfb", "cmfb diodes")

    # move the load gates
    for group, fields, comment, _ in loads:
        fields[2] = "cmfb_load"
        lines[group[0]] = " ".join(fields) + (f" $ {comment}" if comment else "")
        for index in group[1:]:
            lines[index] = None
    body = "\n".join(line for line in lines if line is not None)
    probe = (
        "vprobec cmfb cmfb_load dc 0 ac 0\n"
        "iprobec 0 cmfb_load dc 0 ac 0\n")
    return f".subckt opamp_probe {ports}\n" + body + "\n" + probe + ".ends opamp_probe\n"


def probe_levels():
    """Copy of the integrator whose opamp outputs pass through a differential probe."""
    integrator, count = re.subn(
        r"^xamp sn sp outp outn vcm ib (b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b) vdd vss opamp$",
        r"xamp sn sp ap an vcm ib \1 vdd vss opamp_probe\n"
        "vprobep ap outp dc 0 ac 0\n"
        "vproben an outn dc 0 ac 0 180\n"
        "iprobep 0 outp dc 0 ac 0\n"
        "iproben 0 outn dc 0 ac 0 180",
        (ROOT / "spice/integrator.spice").read_text(), flags=re.M)
    if count != 1:
        raise SimulationError("the integrator no longer has the opamp line the probe copy edits")
    return integrator


def deck_text(header, netlist, mode, code, positions=POSITIONS, includes=(), tag=""):
    cells = "".join(f".include {name}\n" for name in includes)
    return f"""* loop gain probes, mode {mode}, code {code}
.include {header}
.include {netlist}
{cells}.include opamp_probe.spice
.include levels_probe.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode={MODES[mode]} code={code}
.include benches/fixture.spice
vdd vdd 0 {{vdd}}
vip inip_s cm 0
vin inin_s cm 0
vqp inqp_s cm 0
vqn inqn_s cm 0
.control
set wr_singlescale
set wr_vecnames
{control_text(positions, tag)}
.endc
.end
"""


def control_text(positions=POSITIONS, tag=""):
    """Each probe run switches the injections with alter, so the netlist is parsed once.

    The probe files start with tag, so that every case keeps its own files for the plots.
    """
    # Only the probe vectors are kept, because every node of four AC runs a position costs gigabytes.
    saved = []
    for path in positions.values():
        saved += [f"{path}.ap", f"{path}.an", f"{path}.xamp.cmfb_load", f"v.{path}.vprobep#branch",
                  f"v.{path}.vproben#branch", f"v.{path}.xamp.vprobec#branch"]
    lines = ["save " + " ".join(saved)]
    sources = []
    for name, path in positions.items():
        dm = f"v({path}.ap) - v({path}.an)"
        dm_current = f"(i(v.{path}.vprobep) - i(v.{path}.vproben))/2"
        runs = (
            ("dm_v", {f"v.{path}.vprobep": 0.5, f"v.{path}.vproben": 0.5}, f"let vv = {dm} - 1", "vv"),
            ("dm_i", {f"i.{path}.iprobep": 1, f"i.{path}.iproben": 1}, f"let ii = {dm_current}", "ii"),
            ("cm_v", {f"v.{path}.xamp.vprobec": 1}, f"let vv = v({path}.xamp.cmfb_load)", "vv"),
            ("cm_i", {f"i.{path}.xamp.iprobec": 1}, f"let ii = i(v.{path}.xamp.vprobec)", "ii"),
        )
        for suffix, injections, measure, column in runs:
            for source in sources:
                lines.append(f"alter @{source}[acmag] = 0")
            for source, magnitude in injections.items():
                lines.append(f"alter @{source}[acmag] = {magnitude}")
            sources = list(injections)
            lines.append(f"ac {SWEEP}")
            lines.append(measure)
            lines.append(f"wrdata {tag}{name}_{suffix} {column}")
    return "\n".join(lines)


def loop_gain(folder, name, kind):
    voltage = read_wrdata(folder / f"{name}_{kind}_v", ["vv"], complex_data=True)
    current = read_wrdata(folder / f"{name}_{kind}_i", ["ii"], complex_data=True)
    if len(voltage["scale"]) != len(current["scale"]):
        raise MeasurementError(f"{name} {kind}: the two probe runs have different sweeps")
    vv, ii = voltage["vv"], current["ii"]
    if np.any(vv == 0) or np.any(ii == 0):
        raise MeasurementError(f"{name} {kind}: the probe saw no signal")
    return voltage["scale"], tian(vv, ii)


def tian(vv, ii):
    """Loop gain from the two probe runs, by Middlebrook's combination of the return ratios.

    vv is the load-side voltage with 1 V injected in series, ii the probe
    current (driver side to load side) with 1 A injected at the load side.
    """
    return_voltage = -(vv + 1) / vv
    return_current = -ii / (1 + ii)
    return (return_voltage * return_current - 1) / (return_voltage + return_current + 2)


def phase_margin(freq, gain):
    """Phase margin at each fall of |T| through 0 dB, in degrees."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for k in range(len(freq) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
            at = phase[k] + share * (phase[k + 1] - phase[k])
            # measured from -180 degrees in [-180, 180), so a loop past -180 reads negative
            margins.append(at % 360 - 180)
    rises = sum(1 for k in range(len(freq) - 1) if magnitude[k] < 1 <= magnitude[k + 1])
    if not margins:
        raise MeasurementError("the loop gain never falls through 0 dB in the sweep")
    return margins, rises


def margins(cases, positions=POSITIONS, includes=()):
    """Phase margin of each probe at each (mode, code) case, from one deck a case."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    spiceinit(folder)
    figures = {}
    (folder / "opamp_probe.spice").write_text(probe_opamp(netlist_path.read_text()))
    (folder / "levels_probe.spice").write_text(probe_levels())
    for mode, code in cases:
        deck = folder / f"loop_{mode}_{code}.sp"
        deck.write_text(deck_text(header, netlist_path, mode, code, positions, includes, tag=f"{mode}_c{code}_"))
        run(deck, folder)
        for name in positions:
            for kind in ("dm", "cm"):
                freq, gain = loop_gain(folder, f"{mode}_c{code}_{name}", kind)
                found, rises = phase_margin(freq, gain)
                label = f"{name}_{mode}_c{code}"
                figures[f"pm_{kind}_{label}_deg"] = min(found)
                figures[f"crossings_{kind}_{label}"] = len(found) + rises
    return figures


def worst(figures, kind):
    """Worst margin of one loop kind, dm or cm, over every probe and case."""
    return min(value for key, value in figures.items() if key.startswith(f"pm_{kind}_"))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        figures = margins([(mode, code) for mode in MODES for code in CODES])
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    print(f"pm_deg = {worst(figures, 'dm'):.3f}")
    print(f"pm_cm_deg = {worst(figures, 'cm'):.3f}")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
