"""Two-tone intermodulation of the transistors at the corner's trim code, beside the model's."""

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import model
from .distortion import bin_of, line_spectrum
from .errors import CaptureError, MeasurementError, NetlistError, SimulationError, TrimError
from .measure import check_capture
from .model_bench import corner_model
from .spice import bench_setup, nodeset_text, read_nodes, read_wrdata, run_steady, spiceinit
from .swing import QUADRATURE_AC, TOLERANCES, deck_head
from .trimmed import trim_search


@dataclass(frozen=True)
class Case:
    name: str
    plan: str
    mode: int
    base_hz: float
    periods: int
    settle_s: float
    top_hz: float
    peak_v: float
    step_s: float


# The window holds whole periods of the tones' common frequency: 100 kHz in band, 2 MHz for
# 10 and 22 MHz. Polyphase settles with the 500 kHz prototype's poles (0.45 us), lowpass with
# the 7.5 MHz ones. Above top_hz the outputs carry nothing that the fit would miss.
#
# The upper level puts the largest opamp output at peak_v differential with both tones in phase,
# inside the 1.0 V swing, and the lower one is 10 dB below it. Out of band the pair's input
# reaches 0.17 of int1's output at 22 MHz, so at 0.9 V there it nears the pair's tanh scale and
# fifth-order terms bend the slope; that case runs 6 dB lower.
#
# The step is fixed, and every step of the window must take it. Where the solver's truncation
# control sets the step instead, the step follows the signal and its error becomes
# intermodulation: at 1 ns the lowpass case stepped 0.3 to 0.7 ns and read IIP3 1 dB high, and
# outI and outQ disagreed by 0.25 dB.
CASES = (
    Case("pp", "inband_pp", 1, 100e3, 1, 6e-6, 40e6, 0.9, 1e-9),
    Case("lp", "outband_lp", 0, 2e6, 2, 1e-6, 120e6, 0.45, 0.25e-9),
)
LEVELS_DB = (0.0, -10.0)
# no case may step coarser than this
MAX_STEP_S = 1e-9
# steps within this fraction of the set one count as taking it
STEP_TOLERANCE = 0.01

# A settled capture gives the same products over a window ending this much earlier.
DRIFT_SHIFT_S = 0.5e-6
MAX_DRIFT = 0.05

# IM3 must rise 3 dB per dB of tone between the levels, or the figure is not a third-order one.
MAX_SLOPE_ERROR = 0.3

CHANNELS = model.CHANNELS
NODES = {
    "i": {"src": ("inip_s", "inin_s"), "pin": ("inip", "inin"), "out": ("outip", "outin"),
          "o1": ("xdut.o1ip", "xdut.o1in"), "s1": ("xdut.s1ip", "xdut.s1in"), "s2": ("xdut.s2ip", "xdut.s2in")},
    "q": {"src": ("inqp_s", "inqn_s"), "pin": ("inqp", "inqn"), "out": ("outqp", "outqn"),
          "o1": ("xdut.o1qp", "xdut.o1qn"), "s1": ("xdut.s1qp", "xdut.s1qn"), "s2": ("xdut.s2qp", "xdut.s2qn")},
}


def quarter_delays(freq_hz):
    """Delay of Q's sine against I's: a quarter cycle late for a positive tone, three quarters for a negative one."""
    period = 1.0 / abs(freq_hz)
    return period / 4 if freq_hz > 0 else 3 * period / 4


def node_vectors():
    """(name, expression) of every differential node that the runs read, per channel."""
    return [(f"{key}_{channel}", f"v({p}) - v({n})") for channel in CHANNELS for key, (p, n) in NODES[channel].items()]


def gain_deck(case, plan, frequencies, header, netlist, code):
    """Each node's phasor per volt of source at the tones and the products, and the operating point."""
    vectors = node_vectors()
    analyses = []
    for index, freq in enumerate(frequencies):
        phase = -90 if freq > 0 else 90
        analyses.append(f"""alter @vqp[acphase] = {phase}
alter @vqn[acphase] = {phase + 180}
ac lin 1 {abs(freq):.9g} {abs(freq):.9g}
{chr(10).join(f"let {name} = {expression}" for name, expression in vectors)}
wrdata gain{index} {' '.join(name for name, _ in vectors)}""")
    saved = " ".join(node for channel in CHANNELS for pair in NODES[channel].values() for node in pair)
    return deck_head(f"two-tone gain: {plan.name}", header, netlist, case.mode, code) + f"""
{QUADRATURE_AC}
.control
set wr_singlescale
set wr_vecnames
op
wrnodev op.ic
save {saved}
{chr(10).join(analyses)}
.endc
.end
"""


def tone_deck(case, plan, header, netlist, code, drive, step, nodeset):
    """Two tones of drive V peak differential each at the sources, tight tolerances."""
    stop = case.settle_s + DRIFT_SHIFT_S + case.periods / case.base_hz
    sources = []
    for index, freq in enumerate((plan.f1_hz, plan.f2_hz), start=1):
        delay = quarter_delays(freq)
        f = abs(freq)
        sources += [
            f"vip{index} inip_{index} {'cm' if index == 1 else 'inip_1'} dc 0 sin(0 {{drive/2}} {f:.9g})",
            f"vin{index} inin_{index} {'cm' if index == 1 else 'inin_1'} dc 0 sin(0 {{-drive/2}} {f:.9g})",
            f"vqp{index} inqp_{index} {'cm' if index == 1 else 'inqp_1'} dc 0 sin(0 {{drive/2}} {f:.9g} {delay:.9g})",
            f"vqn{index} inqn_{index} {'cm' if index == 1 else 'inqn_1'} dc 0 sin(0 {{-drive/2}} {f:.9g} {delay:.9g})",
        ]
    vectors, lets = [], []
    for channel in CHANNELS:
        for key, (p, n) in NODES[channel].items():
            vectors.append(f"{key}_{channel}")
            lets.append(f"let {key}_{channel} = v({p}) - v({n})")
        for side, node in zip(("p", "n"), NODES[channel]["out"]):
            vectors.append(f"out{side}_{channel}")
            lets.append(f"let out{side}_{channel} = v({node})")
    saved = " ".join(node for channel in CHANNELS for pair in NODES[channel].values() for node in pair)
    return deck_head(f"two-tone: {plan.name}", header, netlist, case.mode, code) + f"""
* Each tone's Q sine starts a quarter (or three quarters) of its cycle late and from zero, so
* the tight operating point sees the same quiet inputs as the gain run's.
.param drive={drive:.9g}
{chr(10).join(sources)}
vips inip_s inip_2 0
vins inin_s inin_2 0
vqps inqp_s inqp_2 0
vqns inqn_s inqn_2 0

.options {TOLERANCES}
.include {nodeset}

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.6g} {stop:.9g} 0 {step:.6g}
{chr(10).join(lets)}
wrdata tones {' '.join(vectors)}
.endc
.end
"""


def frequencies_of(plan):
    products = [model.im3_frequency(plan, product) for product in plan.products]
    return [plan.f1_hz, plan.f2_hz] + products


def read_gains(work, count):
    """Per unit source: {channel: {node: [phasor per frequency]}}."""
    names = [name for name, _ in node_vectors()]
    gains = {channel: {key: [] for key in NODES[channel]} for channel in CHANNELS}
    for index in range(count):
        data = read_wrdata(work / f"gain{index}", names, complex_data=True)
        if data["scale"].size != 1:
            raise MeasurementError(f"gain{index} holds {data['scale'].size} frequencies, expected one")
        for name in names:
            key, channel = name.split("_")
            gains[channel][key].append(complex(data[name][0]))
    return gains


def spectrum_figures(case, plan, data, end=None):
    """Pin tones and output products of each channel over one window."""
    figures = {}
    for channel in CHANNELS:
        pins = line_spectrum(data["scale"], data[f"pin_{channel}"], case.base_hz, case.top_hz, case.periods, end)
        outs = line_spectrum(data["scale"], data[f"out_{channel}"], case.base_hz, case.top_hz, case.periods, end)
        item = {"pin1": pins[bin_of(plan.f1_hz, case.base_hz)], "pin2": pins[bin_of(plan.f2_hz, case.base_hz)],
                "products": {}}
        for product in plan.products:
            freq = model.im3_frequency(plan, product)
            item["products"][product] = outs[bin_of(freq, case.base_hz)]
        figures[channel] = item
    return figures


def intercepts(plan, figures, gains, frequencies):
    """Intercept per channel and product, V peak per tone at the pins, with the IM3 output level."""
    result = {}
    for channel in CHANNELS:
        item = figures[channel]
        for index, product in enumerate(plan.products, start=2):
            gain = abs(gains[channel]["out"][index] / gains[channel]["pin"][index])
            near, far = (item["pin1"], item["pin2"]) if product == (2, -1) else (item["pin2"], item["pin1"])
            output = abs(item["products"][product])
            if not output > 0:
                raise MeasurementError(f"{plan.name}: out{channel.upper()} holds no product {product}")
            referred = output / gain
            result[(channel, product)] = {
                "iip3_v": math.sqrt(abs(near) ** 2 * abs(far) / referred),
                "im3_dbv": model.dbv_rms(output),
                "im3_pins_dbv": model.dbv_rms(referred),
                "tone_dbv": model.dbv_rms(math.sqrt(abs(near) * abs(far))),
            }
    return result


def check_steps(time, settle_s, step):
    """Refuse a capture whose steps after settling are not all the set step.

    The last step may be shorter: the solver shortens it to land on the stop time.
    """
    window = np.asarray(time) >= settle_s
    steps = np.diff(np.asarray(time)[window])
    if steps.size < 2:
        raise CaptureError(f"the capture holds {steps.size + 1} points after {settle_s:g} s")
    if steps[-1] > (1 + STEP_TOLERANCE) * step:
        raise CaptureError(f"the last step of {steps[-1]:.4g} s exceeds the set {step:.3g} s")
    steps = steps[:-1]
    uneven = np.flatnonzero(np.abs(steps - step) > STEP_TOLERANCE * step)
    if uneven.size:
        raise CaptureError(
            f"{uneven.size} of the {steps.size} steps after settling depart from the set {step:.3g} s"
            f" (the first is {steps[uneven[0]]:.4g} s), so the solver's truncation control shaped the capture"
        )


def run_level(case, plan, work, header, netlist, vdd, code, drive, step):
    work.mkdir(exist_ok=True)
    spiceinit(work)
    started = time.monotonic()
    deck = work / "tones.sp"
    deck.write_text(tone_deck(case, plan, header, netlist, code, drive, step, work.parent / "nodeset.spice"))
    run_steady(deck, work)
    names = [f"{key}_{channel}" for channel in CHANNELS for key in list(NODES[channel]) + ["outp", "outn"]]
    data = read_wrdata(work / "tones", names)
    for channel in CHANNELS:
        signals = {"in": data[f"src_{channel}"], "out": data[f"out_{channel}"],
                   "outp": data[f"outp_{channel}"], "outn": data[f"outn_{channel}"]}
        check_capture(data["scale"], signals, case.base_hz, vdd, case.periods, settle_s=case.settle_s)
    check_steps(data["scale"], case.settle_s, step)
    figures = spectrum_figures(case, plan, data)

    # settling: the products of a window ending DRIFT_SHIFT_S earlier
    earlier = spectrum_figures(case, plan, data, end=float(data["scale"][-1]) - DRIFT_SHIFT_S)
    drift = 0.0
    for channel in CHANNELS:
        for product, later in figures[channel]["products"].items():
            before = earlier[channel]["products"][product]
            drift = max(drift, abs(abs(later) - abs(before)) / abs(later))
    if drift > MAX_DRIFT:
        raise CaptureError(
            f"{plan.name}: the products differ by {100 * drift:.1f}% between windows {DRIFT_SHIFT_S * 1e6:g} us apart,"
            f" above {100 * MAX_DRIFT:g}%: the capture is not settled"
        )
    window = data["scale"] >= case.settle_s
    peak = max(float(np.abs(data[f"{key}_{channel}"][window]).max()) for key in ("o1", "out") for channel in CHANNELS)
    return {"figures": figures, "drift": drift, "peak": peak, "seconds": time.monotonic() - started}


def run_case(case, folder, header, netlist, vdd, code, pool):
    plan = model.tone_plan(case.plan)
    frequencies = frequencies_of(plan)
    work = folder / case.name
    work.mkdir(exist_ok=True)
    spiceinit(work)

    # gains at the tones set the drive
    deck = work / "gain.sp"
    deck.write_text(gain_deck(case, plan, frequencies, header, netlist, code))
    run_steady(deck, work)
    gains = read_gains(work, len(frequencies))
    largest = max(abs(gains[channel][key][0]) + abs(gains[channel][key][1])
                  for channel in CHANNELS for key in ("o1", "out"))
    if not largest > 0:
        raise MeasurementError(f"{case.name}: the filter has no gain at the tones")
    top = case.peak_v / largest
    (work / "nodeset.spice").write_text(nodeset_text(read_nodes(work / "op.ic"), "operating point of the gain run"))

    # both levels side by side
    drives = [top * 10 ** (level / 20) for level in LEVELS_DB]
    futures = [pool.submit(run_level, case, plan, work / f"level{index}", header, netlist, vdd, code, drive, case.step_s)
               for index, drive in enumerate(drives)]
    levels = [future.result() for future in futures]
    for level in levels:
        level["intercepts"] = intercepts(plan, level["figures"], gains, frequencies)
    return {"plan": plan, "drives": drives, "levels": levels}


def slope(case_result, key):
    upper, lower = (level["intercepts"][key] for level in case_result["levels"])
    return (upper["im3_dbv"] - lower["im3_dbv"]) / (upper["tone_dbv"] - lower["tone_dbv"])


def main():
    folder, header, netlist, vdd = bench_setup()
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        trimmed = trim_search(folder, header, netlist, vdd)
        with ThreadPoolExecutor(2 * len(CASES) + 1) as pool:
            blocks = pool.submit(corner_model, folder, header, netlist, trimmed.code, temperature_c)
            with ThreadPoolExecutor(len(CASES)) as cases:
                futures = {case.name: cases.submit(run_case, case, folder, header, netlist, vdd, trimmed.code, pool)
                           for case in CASES}
                results = {name: future.result() for name, future in futures.items()}
            lowpass, polyphase = blocks.result()
        parameters = {model.LOWPASS: lowpass, model.POLYPHASE: polyphase}
        model_figures = {}
        for case in CASES:
            plan = model.tone_plan(case.plan)
            model_figures[case.name] = model.iip3_dbv(parameters[plan.mode], plan, trimmed.code)
    except (MeasurementError, NetlistError, SimulationError, TrimError, model.ModelError, OSError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {trimmed.code}")
    print(f"pair_scale_mv = {1e3 * lowpass.pair_scale_v:.3f}")
    errors, slope_errors = [], []
    for case in CASES:
        result = results[case.name]
        plan = result["plan"]
        worst = []
        print(f"step_{case.name}_ns = {case.step_s * 1e9:g}")
        for index, level in enumerate(result["levels"]):
            worst.append(min(model.dbv_rms(item["iip3_v"]) for item in level["intercepts"].values()))
            print(f"drive_{case.name}_{index}_v = {result['drives'][index]:.5f}")
            print(f"peak_{case.name}_{index}_v = {level['peak']:.4f}")
            print(f"drift_{case.name}_{index}_pct = {100 * level['drift']:.3f}")
            for (channel, product), item in level["intercepts"].items():
                label = f"{case.name}_{index}_{channel}_{product[0]}{product[1]:+d}".replace("+", "p").replace("-", "m")
                print(f"tone_{label}_dbv = {item['tone_dbv']:.3f}")
                print(f"im3_{label}_dbv = {item['im3_dbv']:.3f}")
                print(f"iip3_{label}_dbv = {model.dbv_rms(item['iip3_v']):.3f}")
            print(f"# {case.name} level {index}: transient {level['seconds']:.0f} s")
        slopes = [slope(result, key) for key in result["levels"][0]["intercepts"]]
        print(f"im3_slope_{case.name}_min = {min(slopes):.3f}")
        print(f"im3_slope_{case.name}_max = {max(slopes):.3f}")
        slope_errors += [abs(value - 3.0) for value in slopes]

        # the intercept is the lower level's, where the cubic term alone acts; the product that
        # sets it is printed at both levels, referred to the pins, for the datasheet's plot
        lower = result["levels"][1]["intercepts"]
        key = min(lower, key=lambda item: lower[item]["iip3_v"])
        for index, level in enumerate(result["levels"]):
            print(f"tone_{case.name}_{index}_dbv = {level['intercepts'][key]['tone_dbv']:.3f}")
            print(f"im3_pins_{case.name}_{index}_dbv = {level['intercepts'][key]['im3_pins_dbv']:.3f}")
        print(f"iip3_{plan.name}_upper_dbv = {worst[0]:.3f}")
        print(f"iip3_{plan.name}_dbv = {worst[1]:.3f}")
        print(f"model_iip3_{plan.name}_dbv = {model_figures[case.name]:.3f}")
        errors.append(abs(model_figures[case.name] - worst[1]))
    print(f"im3_slope_error = {max(slope_errors):.3f}")
    print(f"iip3_model_error_db = {max(errors):.3f}")

    if max(slope_errors) > MAX_SLOPE_ERROR:
        print(f"twotone: IM3 moves {max(slope_errors):.2f} dB per dB away from 3 between the levels,"
              f" above {MAX_SLOPE_ERROR:g}: the intercept is not a third-order one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
