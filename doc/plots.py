#!/usr/bin/env python3
"""Datasheet plots from one finished signoff run of the macro."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import DatasheetError, load_configuration, read_report
from siamesebiquad.errors import MeasurementError
from siamesebiquad.figures import CENTRE_TARGET_HZ, LOWPASS_TARGET_HZ, load_sweep
from siamesebiquad.loopgain import loop_gain, phase_margin
from siamesebiquad.model_bench import read_figures

SIZE_INCHES = (8, 5)
DPI = 100
LAG_LINE = re.compile(r"^# code (\d+): lag I ([-+\d.eE]+) deg, Q ([-+\d.eE]+) deg$")
CODE_LINE = re.compile(r"^trim_code = (\d+)$")
MARGIN_LINE = re.compile(r"^pm_(dm|cm)_(\w+?)_(lp|pp)_c(\d+)_deg = ([-+\d.eE]+)$")

# printed margins have three decimals
MARGIN_TOLERANCE_DEG = 0.002


class PlotError(Exception):
    pass


def level_db(h):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(h))


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} does not exist, so the run has no {bench} result at {corner}")
    return folder


# Responses

def polyphase(run, corners, source, path):
    figure, (axis,) = new_figure()
    for corner, colour in zip(corners, colours(corners)):
        sweep = corner_folder(run, "trimmed", corner) / "sweep"
        freq, wanted = load_sweep(sweep, "polyphase_pos")
        freq_image, image = load_sweep(sweep, "polyphase_neg")
        if len(freq) != len(freq_image) or (freq != freq_image).any():
            raise PlotError(f"{sweep}: the two polyphase sweeps have different frequency points")
        axis.semilogx(freq, level_db(wanted["i"]), color=colour, label=f"{corner}, wanted (+f)")
        axis.semilogx(freq, level_db(image["i"]), color=colour, linestyle="--", label=f"{corner}, image (-f)")
    axis.axvline(CENTRE_TARGET_HZ, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outI (dB)")
    axis.set_ylim(-80, 5)
    axis.set_title(f"Polyphase mode after trim, {source}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    save(figure, path)


def lowpass(run, corners, source, path):
    figure, (axis,) = new_figure()
    for corner, colour in zip(corners, colours(corners)):
        freq, response = load_sweep(corner_folder(run, "trimmed", corner) / "sweep", "lowpass")
        axis.semilogx(freq, level_db(response["i"]), color=colour, label=corner)
    axis.axvline(LOWPASS_TARGET_HZ, color="grey", linewidth=0.8, linestyle=":")
    axis.axhline(-3, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outI (dB)")
    axis.set_title(f"Lowpass mode after trim, {source}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


# Trim search

def read_search(log):
    if not log.is_file():
        raise PlotError(f"{log} does not exist")
    lags, found = {}, None
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        if line.startswith("# code"):
            match = LAG_LINE.match(line.strip())
            if not match:
                raise PlotError(f"{log} line {number} is not a lag line: {line.strip()!r}")
            lags[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
        elif line.startswith("trim_code"):
            match = CODE_LINE.match(line.strip())
            if not match:
                raise PlotError(f"{log} line {number} is not a code line: {line.strip()!r}")
            found = int(match.group(1))
    if not lags or found is None:
        raise PlotError(f"{log} holds no lag lines or no trim_code")
    if found not in lags:
        raise PlotError(f"{log}: trim_code {found} was never measured")
    return lags, found


def trim(run, corners, source, path):
    figure, (axis,) = new_figure()
    for corner, colour in zip(corners, colours(corners)):
        lags, found = read_search(corner_folder(run, "trimmed", corner) / "command.log")
        codes = sorted(lags)
        mean = [sum(lags[code]) / 2 for code in codes]
        axis.plot(codes, mean, color=colour, marker="o", markersize=4, label=f"{corner}, code {found}")
        axis.plot([found], [sum(lags[found]) / 2], color=colour, marker="o", markersize=11, fillstyle="none")
    axis.axhline(90, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(-1, 32)
    axis.set_xlabel("Cf code")
    axis.set_ylabel("lag at 7.5 MHz, mean of I and Q (deg)")
    axis.set_title(f"Trim search in lowpass mode, {source} (circled: code found)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


# Loop gain

def printed_margins(log):
    if not log.is_file():
        raise PlotError(f"{log} does not exist")
    margins = {}
    for line in log.read_text().splitlines():
        match = MARGIN_LINE.match(line.strip())
        if match:
            kind, position, mode, code, value = match.groups()
            margins[(kind, position, mode, int(code))] = float(value)
    if not margins:
        raise PlotError(f"{log} holds no per-probe margins")
    return margins


def loop(run, corners, source, path):
    # loopgain names each probe file after its mode and code, so the worst case of each
    # kind is read back from the folder of the corner where it sits
    worst = {}
    for corner in corners:
        folder = corner_folder(run, "loopgain", corner)
        margins = printed_margins(folder / "command.log")
        for kind in ("dm", "cm"):
            key = min((key for key in margins if key[0] == kind), key=margins.get)
            if kind not in worst or margins[key] < worst[kind][0]:
                worst[kind] = (margins[key], corner, key)
    for kind, (margin, corner, key) in worst.items():
        _, position, mode, code = key
        folder = corner_folder(run, "loopgain", corner)
        freq, gain = loop_gain(folder, f"{mode}_c{code}_{position}", kind)
        if abs(min(phase_margin(freq, gain)[0]) - margin) > MARGIN_TOLERANCE_DEG:
            raise PlotError(f"{folder}: the {kind} probe files of {position} {mode} code {code} do not give the printed margin")
        worst[kind] = (margin, corner, key, (freq, gain))

    figure, (magnitude, phase) = new_figure(rows=2)
    for kind, label in (("dm", "differential"), ("cm", "common mode")):
        margin, corner, key, (freq, gain) = worst[kind]
        text = f"{label}, {key[1]} {key[2]} code {key[3]} at {corner}, {margin:.1f} deg"
        magnitude.semilogx(freq, level_db(gain), label=text)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=text)
    magnitude.axhline(0, color="grey", linewidth=0.8, linestyle=":")
    phase.axhline(-180, color="grey", linewidth=0.8, linestyle=":")
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Worst loop gains, {source}")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    save(figure, path)


# Model against transistors

MODEL_FIGURES = (("image_db", "image (dB)"), ("lp_f3db_mhz", "lowpass -3 dB (MHz)"), ("pp_centre_mhz", "polyphase centre (MHz)"))


def read_model(log):
    if not log.is_file():
        raise PlotError(f"{log} does not exist")
    names = [key for name, _ in MODEL_FIGURES for key in (name, "model_" + name)]
    return read_figures(log.read_text(), names)


def model_plot(run, corners, source, path):
    figure, axes = plt.subplots(1, len(MODEL_FIGURES), figsize=SIZE_INCHES, dpi=DPI)
    values = {corner: read_model(corner_folder(run, "model", corner) / "command.log") for corner in corners}
    positions = np.arange(len(corners))
    for axis, (name, label) in zip(axes, MODEL_FIGURES):
        axis.bar(positions - 0.2, [values[corner][name] for corner in corners], 0.4, label="transistors")
        axis.bar(positions + 0.2, [values[corner]["model_" + name] for corner in corners], 0.4, label="model")
        low = min(min(values[corner][name], values[corner]["model_" + name]) for corner in corners)
        high = max(max(values[corner][name], values[corner]["model_" + name]) for corner in corners)
        axis.set_ylim(low - 0.1 * (high - low) - 0.02 * abs(low), high + 0.1 * (high - low) + 0.02 * abs(high))
        axis.set_xticks(positions, corners, fontsize=8)
        axis.set_title(label, fontsize=9)
        axis.grid(True, axis="y", alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"Model against transistors at the transistors' trim code, {source}", fontsize=10)
    save(figure, path)


# Two-tone intermodulation

IM3_CASES = (("pp", "inband_pp", "polyphase, +1.9 and +2.1 MHz"), ("lp", "outband_lp", "lowpass, 10 and 22 MHz"))
TWOTONE_CORNER = "tt"


def read_twotone(log):
    if not log.is_file():
        raise PlotError(f"{log} does not exist")
    names = []
    for case, plan, _ in IM3_CASES:
        names += [f"iip3_{plan}_dbv", f"model_iip3_{plan}_dbv"]
        names += [f"{kind}_{case}_{level}_dbv" for kind in ("tone", "im3_pins") for level in (0, 1)]
    return read_figures(log.read_text(), names)


def im3_plot(run, source, path):
    """Tone and IM3 at the pins against the tone level, model lines and transistor points."""
    values = read_twotone(corner_folder(run, "twotone", TWOTONE_CORNER) / "command.log")
    figure, axes = plt.subplots(1, len(IM3_CASES), figsize=SIZE_INCHES, dpi=DPI)
    for axis, (case, plan, label) in zip(axes, IM3_CASES):
        model_iip3 = values[f"model_iip3_{plan}_dbv"]
        measured = values[f"iip3_{plan}_dbv"]
        level = np.linspace(-40.0, max(model_iip3, measured) + 5.0, 50)
        axis.plot(level, level, color="black", linewidth=1, label="tone")
        axis.plot(level, 3 * level - 2 * model_iip3, color="tab:blue", label=f"IM3, model ({model_iip3:.1f} dBV)")
        axis.plot(level, 3 * level - 2 * measured, color="tab:orange", linestyle="--", linewidth=1,
                  label=f"IM3, transistors ({measured:.1f} dBV)")
        tones = [values[f"tone_{case}_{index}_dbv"] for index in (0, 1)]
        products = [values[f"im3_pins_{case}_{index}_dbv"] for index in (0, 1)]
        axis.plot(tones, products, "o", color="tab:orange", label="transistor runs")
        axis.plot([model_iip3], [model_iip3], "s", color="tab:blue")
        axis.set_ylim(-140, max(model_iip3, measured) + 10)
        axis.set_xlabel("tone at the pins (dBV rms)")
        axis.set_title(label, fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("referred to the pins (dBV rms)")
    figure.suptitle(f"Two-tone intermodulation at {TWOTONE_CORNER}, per tone, worse product and channel, {source}",
                    fontsize=10)
    save(figure, path)


def colours(corners):
    return [plt.get_cmap("tab10")(index) for index in range(len(corners))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from one signoff run of the macro.")
    parser.add_argument("run", metavar="RUN_FOLDER")
    parser.add_argument("--out", required=True, help="folder for the plot_*.png files")
    parser.add_argument("--root", default=str(ROOT), help="project folder holding signoff/")
    arguments = parser.parse_args(argv)
    run, out = Path(arguments.run), Path(arguments.out)

    try:
        if not run.is_dir():
            raise PlotError(f"run folder {run} does not exist")
        if not out.is_dir():
            raise PlotError(f"output folder {out} does not exist")
        config = load_configuration(Path(arguments.root), read_report(run / "report.json")["name"])
        corners = config["corners"]
        cells = list(config["extracted"])
        source = "extracted " + " and ".join(cells) if cells else "schematic"
        polyphase(run, corners, source, out / "plot_polyphase.png")
        lowpass(run, corners, source, out / "plot_lowpass.png")
        trim(run, corners, source, out / "plot_trim.png")
        loop(run, corners, source, out / "plot_loopgain.png")
        model_plot(run, corners, source, out / "plot_model.png")
        im3_plot(run, source, out / "plot_im3.png")
    except (PlotError, DatasheetError, MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
