"""Loop gain of every opamp in the macro by Tian probes, differential and common mode."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .errors import MeasurementError, SimulationError
from .spice import ROOT, nodeset_text, read_nodes, read_wrdata, run_steady, spiceinit

POSITIONS = {"int1i": "xdut.xchi.xint1", "int2i": "xdut.xchi.xint2",
             "int1q": "xdut.xchq.xint1", "int2q": "xdut.xchq.xint2"}
MODES = {"lp": 0, "pp": 1}
CODES = (0, 31)
KINDS = ("dm", "cm")
POINTS_PER_DECADE = 40
# Sweeps in Hz around the crossovers, which lie at 65 to 165 MHz differential and 3 to 23 MHz
# common mode over the locked corners and the crossings. A crossover at or past an end is refused.
# The differential sweep also keeps the dips that the filter's poles cut into the loop gain at
# 1 to 5 MHz in polyphase mode (17 dB at the lowest), so a dip through 0 dB counts as a crossing.
SWEEPS = {"dm": (1e6, 1e9), "cm": (300e3, 300e6)}
# decks at once, one ngspice thread each
JOBS = min(8, os.cpu_count() or 1)
# A converged operating point repeats within ngspice's reltol (1e-3) of a 1 V node, and wrnodev
# rounds to six digits; another solution of the loops moves nodes by far more.
OP_TOLERANCE_V = 1e-3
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


def circuit_text(header, netlist, probes, mode, code, includes=()):
    cells = "".join(f".include {include}\n" for include in includes)
    return f""".include {header}
.include {netlist}
{cells}.include {probes / 'opamp_probe.spice'}
.include {probes / 'levels_probe.spice'}
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode={MODES[mode]} code={code}
.include benches/fixture.spice
vdd vdd 0 {{vdd}}
vip inip_s cm 0
vin inin_s cm 0
vqp inqp_s cm 0
vqn inqn_s cm 0
"""


def op_deck_text(circuit, mode, code):
    return f"""* loop gain probes, operating point, mode {mode}, code {code}
{circuit}.control
op
wrnodev op.ic
.endc
.end
"""


def deck_text(circuit, nodeset, mode, code, name, path):
    return f"""* loop gain probes, mode {mode}, code {code}, {name}
{circuit}.include {nodeset}
.control
set wr_singlescale
set wr_vecnames
op
wrnodev op_check.ic
{control_text(path, f"{mode}_c{code}_{name}")}
.endc
.end
"""


def sweep_text(kind):
    start, stop = SWEEPS[kind]
    return f"dec {POINTS_PER_DECADE} {start:g} {stop:g}"


def control_text(path, tag):
    """The four probe runs of one position, switched by alter, so the netlist is parsed once."""
    # only the probe vectors are kept, because every node of four AC runs costs gigabytes
    saved = [f"{path}.ap", f"{path}.an", f"{path}.xamp.cmfb_load", f"v.{path}.vprobep#branch",
             f"v.{path}.vproben#branch", f"v.{path}.xamp.vprobec#branch"]
    lines = ["save " + " ".join(saved)]
    dm = f"v({path}.ap) - v({path}.an)"
    dm_current = f"(i(v.{path}.vprobep) - i(v.{path}.vproben))/2"
    runs = (
        ("dm_v", {f"v.{path}.vprobep": 0.5, f"v.{path}.vproben": 0.5}, f"let vv = {dm} - 1", "vv"),
        ("dm_i", {f"i.{path}.iprobep": 1, f"i.{path}.iproben": 1}, f"let ii = {dm_current}", "ii"),
        ("cm_v", {f"v.{path}.xamp.vprobec": 1}, f"let vv = v({path}.xamp.cmfb_load)", "vv"),
        ("cm_i", {f"i.{path}.xamp.iprobec": 1}, f"let ii = i(v.{path}.xamp.vprobec)", "ii"),
    )
    sources = []
    for suffix, injections, measure, column in runs:
        for source in sources:
            lines.append(f"alter @{source}[acmag] = 0")
        for source, magnitude in injections.items():
            lines.append(f"alter @{source}[acmag] = {magnitude}")
        sources = list(injections)
        lines.append(f"ac {sweep_text(suffix[:2])}")
        lines.append(measure)
        lines.append(f"wrdata {tag}_{suffix} {column}")
    return "\n".join(lines)


def loop_gain(folder, tag, kind):
    """Loop gain of one probe, read from the position's own folder under the bench's folder."""
    work = Path(folder) / tag
    voltage = read_wrdata(work / f"{tag}_{kind}_v", ["vv"], complex_data=True)
    current = read_wrdata(work / f"{tag}_{kind}_i", ["ii"], complex_data=True)
    freq = voltage["scale"]
    if len(freq) != len(current["scale"]) or not np.allclose(freq, current["scale"], rtol=1e-9, atol=0):
        raise MeasurementError(f"{tag} {kind}: the two probe runs have different sweeps")
    check_sweep(freq, kind, f"{tag} {kind}")
    vv, ii = voltage["vv"], current["ii"]
    if np.any(vv == 0) or np.any(ii == 0):
        raise MeasurementError(f"{tag} {kind}: the probe saw no signal")
    return freq, tian(vv, ii)


def check_sweep(freq, kind, label):
    """The file must hold the whole sweep of its loop kind, at its full density."""
    start, stop = SWEEPS[kind]
    points = POINTS_PER_DECADE * math.log10(stop / start)
    if len(freq) < points or not math.isclose(freq[0], start, rel_tol=1e-6) \
            or not math.isclose(freq[-1], stop, rel_tol=1e-6):
        raise MeasurementError(
            f"{label}: the sweep holds {len(freq)} points from {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
            f"not the {sweep_text(kind)} that the bench runs")


def tian(vv, ii):
    """Loop gain from the two probe runs, by Middlebrook's combination of the return ratios.

    vv is the load-side voltage with 1 V injected in series, ii the probe
    current (driver side to load side) with 1 A injected at the load side.
    """
    return_voltage = -(vv + 1) / vv
    return_current = -ii / (1 + ii)
    return (return_voltage * return_current - 1) / (return_voltage + return_current + 2)


def phase_margin(freq, gain):
    """Phase margin at each fall of |T| through 0 dB, in degrees, and the count of rises.

    The sweep must start above 0 dB and end below it, because a crossover at
    or past either end could hide the one that sets the margin.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise MeasurementError(f"the sweep holds {freq.size} frequencies and {gain.size} gains, not two or more of each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the sweep holds a value that is not finite")
    if not np.all(np.diff(freq) > 0):
        raise MeasurementError("the sweep's frequencies do not rise")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasurementError(
            f"|T| is {20 * np.log10(magnitude[0]):.2f} dB at {freq[0]:.4g} Hz, the start of the sweep, "
            "so a crossover may lie below it")
    if not magnitude[-1] < 1:
        raise MeasurementError(
            f"|T| is {20 * np.log10(magnitude[-1]):.2f} dB at {freq[-1]:.4g} Hz, the end of the sweep, "
            "so a crossover may lie above it")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    margins = []
    for k in range(len(freq) - 1):
        if magnitude[k] >= 1 > magnitude[k + 1]:
            share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
            at = phase[k] + share * (phase[k + 1] - phase[k])
            # measured from -180 degrees in [-180, 180), so a loop past -180 reads negative
            margins.append(at % 360 - 180)
    rises = sum(1 for k in range(len(freq) - 1) if magnitude[k] < 1 <= magnitude[k + 1])
    return margins, rises


def check_operating_point(found, reference):
    """A probe deck must sit at the operating point that its case found from scratch."""
    if set(found) != set(reference):
        odd = sorted(set(found) ^ set(reference))
        raise MeasurementError(f"the operating point has other nodes than its case's ({', '.join(odd[:5])})")
    node = max(reference, key=lambda name: abs(found[name] - reference[name]))
    if abs(found[node] - reference[node]) > OP_TOLERANCE_V:
        raise MeasurementError(
            f"the operating point is {found[node]:.6g} V at {node} against the case's "
            f"{reference[node]:.6g} V, so the nodeset led to another solution")


def solve_operating_point(deck):
    """One case's operating point from scratch, written as the nodeset of its probe decks."""
    run_steady(deck, deck.parent)
    voltages = read_nodes(deck.parent / "op.ic")
    (deck.parent / "nodeset.spice").write_text(nodeset_text(voltages, "operating point of this case from scratch"))
    return voltages


def measure_position(deck, reference):
    run_steady(deck, deck.parent)
    check_operating_point(read_nodes(deck.parent / "op_check.ic"), reference)


def run_decks(operating, probes, jobs=JOBS):
    """Runs each case's operating point, then its probe decks, jobs at a time.

    operating maps a case to its deck, probes maps a case to {tag: deck}.
    Every deck that failed is named, and a case whose operating point failed
    runs no probe deck.
    """
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cases = {pool.submit(solve_operating_point, deck): case for case, deck in operating.items()}
        measured = {}
        for future in as_completed(cases):
            case = cases[future]
            error = future.exception()
            if error is not None:
                failures.append(f"{operating[case].parent.name}: {error}")
                continue
            for tag, deck in probes[case].items():
                measured[tag] = pool.submit(measure_position, deck, future.result())
        for tag, future in measured.items():
            error = future.exception()
            if error is not None:
                failures.append(f"{tag}: {error}")
    if failures:
        total = len(operating) + sum(len(decks) for decks in probes.values())
        raise SimulationError(f"{len(failures)} of {total} decks failed: " + "; ".join(failures))


def fresh_folder(path):
    """An empty folder with the project's .spiceinit, so no file of an earlier run can be read."""
    path.mkdir(exist_ok=True)
    for item in path.iterdir():
        if item.is_file():
            item.unlink()
    spiceinit(path)
    return path


def margins(cases, positions=POSITIONS, includes=()):
    """Phase margin of each probe at each (mode, code) case.

    Each case has one operating-point deck, and each of its positions one
    probe deck started from that point by .nodeset, every deck in its own
    folder.
    """
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    (folder / "opamp_probe.spice").write_text(probe_opamp(netlist_path.read_text()))
    (folder / "levels_probe.spice").write_text(probe_levels())

    # one folder a deck
    operating, probes = {}, {}
    for mode, code in cases:
        circuit = circuit_text(header, netlist_path, folder, mode, code, includes)
        work = fresh_folder(folder / f"{mode}_c{code}_op")
        operating[mode, code] = work / f"loop_{mode}_c{code}_op.sp"
        operating[mode, code].write_text(op_deck_text(circuit, mode, code))
        probes[mode, code] = {}
        for name, path in positions.items():
            tag = f"{mode}_c{code}_{name}"
            deck = fresh_folder(folder / tag) / f"loop_{tag}.sp"
            deck.write_text(deck_text(circuit, work / "nodeset.spice", mode, code, name, path))
            probes[mode, code][tag] = deck
    run_decks(operating, probes)

    # figures in the order of the cases
    figures = {}
    for mode, code in cases:
        for name in positions:
            tag = f"{mode}_c{code}_{name}"
            for kind in KINDS:
                freq, gain = loop_gain(folder, tag, kind)
                try:
                    found, rises = phase_margin(freq, gain)
                except MeasurementError as error:
                    raise MeasurementError(f"{tag} {kind}: {error}") from None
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
