"""Full-swing THD of outI and outQ at the corner's own trim code, polyphase at +2 MHz and lowpass at 1 MHz."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .devices import instance_model, statements
from .distortion import COUNTED, thd
from .errors import MeasurementError, SimulationError, TrimError
from .measure import check_capture
from .spice import bench_setup, nodeset_text, read_nodes, read_wrdata, run_steady, spiceinit
from .trimmed import trim_search


@dataclass(frozen=True)
class Case:
    name: str
    mode: int
    freq: float
    settle_s: float


# Polyphase settles with the 500 kHz prototype's poles (0.45 us), lowpass with the 7.5 MHz ones.
CASES = (Case("pp", 1, 2e6, 6e-6), Case("lp", 0, 1e6, 2e-6))
CYCLES = 8
TARGET_V = 1.0
LIMIT_DB = -70.0

# The drive is set from the small-signal gain, 2% over the target, so that
# compression at full swing still leaves each output at 1.0 V or more.
DRIVE_MARGIN = 1.02

MAX_STEP_S = 1e-9
TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15"
CHANNELS = ("i", "q")
VECTORS = ["in_i", "out_i", "outp_i", "outn_i", "in_q", "out_q", "outp_q", "outn_q"]
SIDES = ("p", "n")
# the int2 opamp of each channel drives the macro's outputs
INT2 = {"i": "xdut.xchi.xint2.xamp", "q": "xdut.xchq.xint2.xamp"}
NFET = "sky130_fd_pr__nfet_01v8"


def output_devices(netlist):
    """Instance names of the opamp's output NMOS, the nfet with drain out[pn] and gate d1[pn].

    Read from the netlist the bench simulates, schematic or extracted, so that the swing run can
    save their Vds and Vdsat. Each side must have exactly one.
    """
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"netlist {path} does not exist")
    inside, found = False, {side: [] for side in SIDES}
    for line in statements(path.read_text(errors="replace")):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == "opamp"
        elif tokens[0] == ".ends":
            inside = False
        elif inside and tokens[0].startswith("x") and instance_model(line) == NFET:
            for side in SIDES:
                if tokens[1:4] == [f"out{side}", f"d1{side}", "vss"]:
                    found[side].append(tokens[0])
    for side, names in found.items():
        if len(names) != 1:
            raise MeasurementError(
                f"netlist {path}: the opamp has {len(names)} nfet instances with drain out{side}, gate d1{side}"
                f" and source vss, where the output device should be one"
            )
    return {side: names[0] for side, names in found.items()}


def output_device(channel, side, devices):
    """ngspice's name for the kit model inside one int2 output device."""
    return f"@m.{INT2[channel]}.{devices[side]}.m{NFET}"


def headroom_vectors(devices):
    """(name, expression) of Vds - Vdsat of the four output devices that drive outI and outQ."""
    vectors = []
    for channel in CHANNELS:
        for side in SIDES:
            device = output_device(channel, side, devices)
            vectors.append((f"room{side}_{channel}", f"{device}[vds] - {device}[vdsat]"))
    return vectors


def max_step():
    """The fixed maximum step, or a finer one from SWING_MAX_STEP_NS for a convergence check."""
    text = os.environ.get("SWING_MAX_STEP_NS")
    if text is None:
        return MAX_STEP_S
    try:
        value = float(text) * 1e-9
    except ValueError:
        raise MeasurementError(f"SWING_MAX_STEP_NS={text!r} is not a number of nanoseconds") from None
    if not (math.isfinite(value) and 0 < value <= MAX_STEP_S):
        raise MeasurementError(f"SWING_MAX_STEP_NS={text!r} must lie above 0 and at most {MAX_STEP_S * 1e9:g} ns")
    return value


def deck_head(title, header, netlist, mode, code):
    return f"""* {title}
.include {header}
.include {netlist}
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode={mode} code={code}
.include benches/fixture.spice
vdd vdd 0 {{vdd}}
"""


# unit differential AC drive at the sources, Q lagging I
QUADRATURE_AC = """* quadrature drive, Q lags I
vip inip_s cm dc 0 ac 0.5 0
vin inin_s cm dc 0 ac 0.5 180
vqp inqp_s cm dc 0 ac 0.5 -90
vqn inqn_s cm dc 0 ac 0.5 90
"""


def gain_deck(case, header, netlist, code):
    """Small-signal gain at the tone, and the operating point as a start for the tight run."""
    return deck_head(f"swing gain: mode {case.mode} at {case.freq:g} Hz", header, netlist, case.mode, code) + f"""
{QUADRATURE_AC}
.control
set wr_singlescale
set wr_vecnames
op
wrnodev op.ic
save outip outin outqp outqn
ac lin 1 {case.freq:g} {case.freq:g}
let hi = v(outip) - v(outin)
let hq = v(outqp) - v(outqn)
wrdata gain hi hq
.endc
.end
"""


def tone_deck(case, header, netlist, code, drive, step, devices):
    """Transient at full swing, tight tolerances, settling and then whole cycles of the tone."""
    period = 1.0 / case.freq
    rooms = headroom_vectors(devices)
    saved = " ".join(f"{output_device(channel, side, devices)}[{item}]"
                     for channel in CHANNELS for side in SIDES for item in ("vds", "vdsat"))
    stop = case.settle_s + CYCLES * period
    return deck_head(f"swing tone: mode {case.mode} at {case.freq:g} Hz", header, netlist, case.mode, code) + f"""
* Q lags I by a quarter cycle and starts from zero, so the tight operating point
* sees the same quiet inputs as the gain run's.
.param drive={drive:.9g}
vip inip_s cm dc 0 sin(0 {{drive/2}} {case.freq:g})
vin inin_s cm dc 0 sin(0 {{-drive/2}} {case.freq:g})
vqp inqp_s cm dc 0 sin(0 {{drive/2}} {case.freq:g} {period / 4:.9g})
vqn inqn_s cm dc 0 sin(0 {{-drive/2}} {case.freq:g} {period / 4:.9g})

.options {TOLERANCES}
.include nodeset.spice

.control
set wr_singlescale
set wr_vecnames
save inip_s inin_s inqp_s inqn_s outip outin outqp outqn {saved}
tran {step:.6g} {stop:.9g} 0 {step:.6g}
let in_i = v(inip_s) - v(inin_s)
let out_i = v(outip) - v(outin)
let in_q = v(inqp_s) - v(inqn_s)
let out_q = v(outqp) - v(outqn)
let outp_i = v(outip)
let outn_i = v(outin)
let outp_q = v(outqp)
let outn_q = v(outqn)
wrdata swing {' '.join(VECTORS)}
{chr(10).join(f"let {name} = {expression}" for name, expression in rooms)}
wrdata room {' '.join(name for name, _ in rooms)}
.endc
.end
"""


def run_case(case, folder, header, netlist, vdd, code, step, devices):
    work = folder / case.name
    work.mkdir(exist_ok=True)
    spiceinit(work)
    started = time.monotonic()

    # gain at the tone sets the drive
    deck = work / "gain.sp"
    deck.write_text(gain_deck(case, header, netlist, code))
    run_steady(deck, work)
    gains = read_wrdata(work / "gain", ["hi", "hq"], complex_data=True)
    smallest = min(abs(complex(gains["hi"][0])), abs(complex(gains["hq"][0])))
    if not smallest > 0:
        raise MeasurementError(f"{case.name}: the filter has no gain at {case.freq:g} Hz")
    drive = DRIVE_MARGIN * TARGET_V / smallest
    (work / "nodeset.spice").write_text(nodeset_text(read_nodes(work / "op.ic"), "operating point of the gain run"))
    middle = time.monotonic()

    # tone at full swing
    deck = work / "swing.sp"
    deck.write_text(tone_deck(case, header, netlist, code, drive, step, devices))
    run_steady(deck, work)
    data = read_wrdata(work / "swing", VECTORS)
    rooms = [name for name, _ in headroom_vectors(devices)]
    room = read_wrdata(work / "room", rooms)
    if len(room["scale"]) != len(data["scale"]) or not np.array_equal(room["scale"], data["scale"]):
        raise MeasurementError(f"{case.name}: the headroom capture does not share the swing capture's time points")
    result = {"drive": drive, "gain": smallest, "seconds": (middle - started, time.monotonic() - middle)}
    for channel in CHANNELS:
        signals = {key: data[f"{key}_{channel}"] for key in ("in", "out", "outp", "outn")}
        check_capture(data["scale"], signals, case.freq, vdd, CYCLES, settle_s=case.settle_s)
        figures = thd(data["scale"], signals["out"], case.freq, CYCLES)
        if figures["amplitude"] < TARGET_V:
            raise MeasurementError(
                f"{case.name}: out{channel.upper()} reaches {figures['amplitude']:.4f} V peak differential,"
                f" short of {TARGET_V:g} V, with {drive:.4f} V in"
            )
        result[channel] = figures
    window = data["scale"] >= case.settle_s
    result["low"] = min(float(data[f"{side}_{channel}"][window].min()) for side in ("outp", "outn") for channel in CHANNELS)
    values = np.concatenate([room[name][window] for name in rooms])
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{case.name}: the output devices' Vds - Vdsat is not finite")
    result["room"] = float(values.min())
    return result


def main():
    folder, header, netlist, vdd = bench_setup()
    try:
        step = max_step()
        devices = output_devices(netlist)
        trimmed = trim_search(folder, header, netlist, vdd)
        with ThreadPoolExecutor(len(CASES)) as pool:
            futures = {case.name: pool.submit(run_case, case, folder, header, netlist, vdd, trimmed.code, step, devices)
                       for case in CASES}
            results = {name: future.result() for name, future in futures.items()}
    except (MeasurementError, SimulationError, TrimError, OSError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {trimmed.code}")
    print(f"trim_saturated = {int(trimmed.saturated)}")
    print(f"max_step_ns = {step * 1e9:g}")
    worst = {}
    for case in CASES:
        result = results[case.name]
        worst[case.name] = max(result[channel]["thd_db"] for channel in CHANNELS)
        print(f"thd_{case.name}_db = {worst[case.name]:.2f}")
        print(f"drive_{case.name}_v = {result['drive']:.4f}")
        print(f"low_{case.name}_v = {result['low']:.4f}")
        print(f"room_{case.name}_mv = {1e3 * result['room']:.1f}")
        for channel in CHANNELS:
            figures = result[channel]
            label = f"{case.name}_{channel}"
            print(f"thd_{label}_db = {figures['thd_db']:.2f}")
            print(f"amp_{label}_v = {figures['amplitude']:.4f}")
            print(f"hd2_{label}_db = {figures['hd2_db']:.2f}")
            print(f"hd3_{label}_db = {figures['hd3_db']:.2f}")
            print(f"drift_{label}_db = {figures['drift_db']:.1f}")
        gain_s, tone_s = result["seconds"]
        print(f"# {case.name}: gain run {gain_s:.0f} s, tone run {tone_s:.0f} s, harmonics 2 to {COUNTED}")

    print(f"thd_db = {max(worst.values()):.2f}")

    failed = [name for name, value in worst.items() if value > LIMIT_DB]
    if failed:
        listed = ", ".join(f"{name} {worst[name]:.2f} dB" for name in failed)
        print(f"swing: THD above the {LIMIT_DB:g} dB budget ({listed})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
