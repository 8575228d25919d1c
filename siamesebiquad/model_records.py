"""Model records too long for CI: the mismatch yield of image attenuation, IIP3 and the whole code range."""

import os
import statistics
import sys
from dataclasses import replace
from pathlib import Path

from . import model
from .errors import MeasurementError, NetlistError, SimulationError, TrimError
from .model_bench import corner_model
from .spice import spiceinit

SAMPLES = 1000
FIRST_SEED = 1
LIMITS_DB = (27.0, 30.0)
BLOCK_CODE = model.NOMINAL_CODE


def polyphase_load(sample, polyphase):
    """The sample with the opamp figures measured under the polyphase load."""
    return replace(sample, dc_gain=polyphase.dc_gain, gbw_hz=polyphase.gbw_hz, pole2_hz=polyphase.pole2_hz)


def mismatch_yield(lowpass, polyphase):
    """Each sample is trimmed by the tester's search on itself, then judged on its image figure."""
    images, failures = [], []
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        sample = model.draw_mismatch(lowpass, seed)
        try:
            code = model.trim(sample).code
            images.append((seed, code, model.image_db(polyphase_load(sample, polyphase), code)))
        except (MeasurementError, TrimError, model.ModelError) as error:
            failures.append((seed, str(error)))
    return images, failures


def offset_spread(lowpass):
    """Three sigma of each channel's output offset over the samples, from their drawn opamp offsets."""
    offsets = {channel: [] for channel in model.CHANNELS}
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        for channel, value in model.drawn_offset_mv(model.draw_mismatch(lowpass, seed)).items():
            offsets[channel].append(value)
    return {channel: 3.0 * statistics.pstdev(values) for channel, values in offsets.items()}


def intercepts(lowpass, polyphase, code):
    """IIP3 of every tone plan in dBV rms per tone at the pins, each with its mode's load."""
    parameters = {model.LOWPASS: lowpass, model.POLYPHASE: polyphase}
    return {plan.name: model.iip3_dbv(parameters[plan.mode], plan, code) for plan in model.TONE_PLANS}


def intercept_spread(lowpass, polyphase):
    """Each tone plan's IIP3 over the samples, each at the code that its own search finds."""
    values = {plan.name: [] for plan in model.TONE_PLANS}
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        sample = model.draw_mismatch(lowpass, seed)
        code = model.trim(sample).code
        for name, value in intercepts(sample, polyphase_load(sample, polyphase), code).items():
            values[name].append(value)
    return values


def code_range(lowpass, polyphase):
    rows = []
    for code in range(2 ** len(lowpass.bit_units)):
        rows.append((code, model.image_db(polyphase, code), model.lp_f3db_mhz(lowpass, code), model.lag_deg(lowpass, code),
                     intercepts(lowpass, polyphase, code)))
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    try:
        lowpass, polyphase = corner_model(folder, header, netlist, BLOCK_CODE, temperature_c)
        rows = code_range(lowpass, polyphase)
        images = failures = spread = linearity = None
        if corner == "tt":
            images, failures = mismatch_yield(lowpass, polyphase)
            spread = offset_spread(lowpass)
            linearity = intercept_spread(lowpass, polyphase)
        analytic = model.offset_per_channel_mv(lowpass)
    except (MeasurementError, NetlistError, SimulationError, TrimError, model.ModelError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    lines = [f"### {corner}", "",
             f"Block figures at code {BLOCK_CODE} from `benches/model_blocks.sp` at {corner}, then the model.", ""]
    if images is not None:
        values = sorted(image for _, _, image in images)
        lines.append(f"{SAMPLES} mismatch samples (seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}), each trimmed by the"
                     " tester's search on itself:")
        lines.append("")
        lines.append("| Figure | Value |")
        lines.append("|---|---|")
        lines.append(f"| samples judged | {len(images)} |")
        lines.append(f"| samples whose search failed | {len(failures)} |")
        if values:
            lines.append(f"| worst image attenuation | {values[0]:.2f} dB |")
            lines.append(f"| median image attenuation | {values[len(values) // 2]:.2f} dB |")
        for limit in LIMITS_DB:
            passed = sum(1 for value in values if value >= limit)
            share = 100.0 * passed / SAMPLES
            lines.append(f"| yield against {limit:g} dB | {passed} of {SAMPLES} ({share:.1f}%) |")
            print(f"yield_{limit:g}db_pct = {share:.2f}")
        for seed, reason in failures:
            lines.append(f"| seed {seed} failed | {reason} |")
        for channel in model.CHANNELS:
            lines.append(f"| output offset {channel.upper()}, 3 sigma of the samples | {spread[channel]:.2f} mV |")
        for name, sample_dbv in linearity.items():
            lines.append(f"| IIP3 {name}, lowest and median of the samples | {min(sample_dbv):.2f} and"
                         f" {statistics.median(sample_dbv):.2f} dBV |")
            print(f"iip3_{name}_samples_min_dbv = {min(sample_dbv):.3f}")
        lines.append("")
        print(f"samples_failed = {len(failures)}")
        if values:
            print(f"image_worst_db = {values[0]:.3f}")

    lines.append(f"Output offset at 3 sigma from the opamp's input offset sigma of {1e3 * lowpass.offset_sigma_v:.3f} mV:"
                 f" {analytic['i']:.2f} mV on I and {analytic['q']:.2f} mV on Q.")
    lines.append("")
    names = [plan.name for plan in model.TONE_PLANS]
    lines += ["Over the whole code range (IIP3 in dBV rms per tone at the pins):", "",
              "| Code | Image (dB) | Lowpass -3 dB (MHz) | Lag at 7.5 MHz (deg) | " + " | ".join(f"IIP3 {name}" for name in names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for code, image, corner_mhz, lag, linear in rows:
        lines.append(f"| {code} | {image:.2f} | {corner_mhz:.3f} | {lag:.2f} | "
                     + " | ".join(f"{linear[name]:.2f}" for name in names) + " |")
    lines.append("")
    (folder / "records.md").write_text("\n".join(lines))
    print(f"image_min_over_codes_db = {min(row[1] for row in rows):.3f}")
    print(f"lp_f3db_code0_mhz = {rows[0][2]:.3f}")
    print(f"lp_f3db_code31_mhz = {rows[-1][2]:.3f}")
    for name in names:
        print(f"iip3_{name}_min_over_codes_dbv = {min(row[4][name] for row in rows):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
