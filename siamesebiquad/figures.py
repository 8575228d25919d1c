"""Filter figures from the AC sweeps that the function and trimmed benches write."""

import os
import sys
from pathlib import Path

from .errors import MeasurementError
from .response import farthest, image_db, lowpass_f3db, passband_centre
from .spice import read_wrdata

LOWPASS_TARGET_HZ = 7.5e6
CENTRE_TARGET_HZ = 2.0e6


def load_sweep(folder, name):
    data = read_wrdata(Path(folder) / name, ["hi", "hq"], complex_data=True)
    return data["scale"], {"i": data["hi"], "q": data["hq"]}


def filter_figures(folder):
    freq, positive = load_sweep(folder, "polyphase_pos")
    freq_neg, negative = load_sweep(folder, "polyphase_neg")
    freq_lp, lowpass = load_sweep(folder, "lowpass")
    if len(freq) != len(freq_neg) or (freq != freq_neg).any():
        raise MeasurementError("the two polyphase sweeps have different frequency points")

    worst, per_channel = image_db(freq, positive, negative)
    corners = {key: lowpass_f3db(freq_lp, h) for key, h in lowpass.items()}
    centres = {key: passband_centre(freq, h)[0] for key, h in positive.items()}
    _, lp_f3db = farthest(corners, LOWPASS_TARGET_HZ)
    _, centre = farthest(centres, CENTRE_TARGET_HZ)

    figures = {
        "image_db": worst,
        "lp_f3db_mhz": lp_f3db / 1e6,
        "pp_centre_mhz": centre / 1e6,
    }
    for key in ("i", "q"):
        figures[f"image_{key}_db"] = per_channel[key]
        figures[f"lp_f3db_{key}_mhz"] = corners[key] / 1e6
        figures[f"pp_centre_{key}_mhz"] = centres[key] / 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = filter_figures(folder)
    except MeasurementError as error:
        print(f"filter figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
