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


def probe_opamp(netlist_text):
    """Copy of the opamp with a Tian probe that opens the CMFB loop at net cmfb.

    The probe sits between the error amplifier output and the gates of the
    first-stage loads, so the averaging resistors stay inside the loop.
    """
    match = re.search(r"^\.subckt\s+opamp\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise SimulationError("the netlist has no opamp subcircuit")
    ports, body = match.group(1), match.group(2)
    lines = []
    moved = 0
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and len(fields) > 5 and "fet" in line:
            drain, gate = fields[1], fields[2]
            if gate == "cmfb" and drain != "cmfb":
                fields[2] = "cmfb_load"
                line = " ".join(fields)
                moved += 1
        lines.append(line)
    if moved == 0:
        raise SimulationError("no transistor gate on net cmfb to open the common-mode loop at")
    probe = (
        "vprobec cmfb cmfb_load dc 0 ac 0\n"
        "iprobec 0 cmfb_load dc 0 ac 0\n")
    return f".subckt opamp_probe {ports}\n" + "\n".join(lines) + "\n" + probe + ".ends opamp_probe\n"


def probe_levels():
    """Copy of the integrator whose opamp outputs pass through a differential probe."""
    integrator, count = re.subn(
        r"^xamp sn sp outp outn vcm ib vdd vss opamp$",
        "xamp sn sp ap an vcm ib vdd vss opamp_probe\n"
        "vprobep ap outp dc 0 ac 0\n"
        "vproben an outn dc 0 ac 0 180\n"
        "iprobep 0 outp dc 0 ac 0\n"
        "iproben 0 outn dc 0 ac 0 180",
        (ROOT / "spice/integrator.spice").read_text(), flags=re.M)
    if count != 1:
        raise SimulationError("the integrator no longer has the opamp line the probe copy edits")
    return integrator


def deck_text(header, netlist, mode, code):
    return f"""* loop gain probes, mode {mode}, code {code}
.include {header}
.include {netlist}
.include opamp_probe.spice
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
{control_text()}
.endc
.end
"""


def control_text():
    """Each probe run switches the injections with alter, so the netlist is parsed once."""
    lines = []
    sources = []
    for name, path in POSITIONS.items():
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
            lines.append(f"wrdata {name}_{suffix} {column}")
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    spiceinit(folder)
    figures = {}
    try:
        (folder / "opamp_probe.spice").write_text(probe_opamp(netlist_path.read_text()))
        (folder / "levels_probe.spice").write_text(probe_levels())
        for mode in MODES:
            for code in CODES:
                deck = folder / f"loop_{mode}_{code}.sp"
                deck.write_text(deck_text(header, netlist_path, mode, code))
                run(deck, folder)
                for name in POSITIONS:
                    for kind in ("dm", "cm"):
                        freq, gain = loop_gain(folder, name, kind)
                        margins, rises = phase_margin(freq, gain)
                        label = f"{name}_{mode}_c{code}"
                        figures[f"pm_{kind}_{label}_deg"] = min(margins)
                        figures[f"crossings_{kind}_{label}"] = len(margins) + rises
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    differential = [value for key, value in figures.items() if key.startswith("pm_dm_")]
    common = [value for key, value in figures.items() if key.startswith("pm_cm_")]
    print(f"pm_deg = {min(differential):.3f}")
    print(f"pm_cm_deg = {min(common):.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
