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
    """The filter figures, and the reasons for any that could not be measured.

    A sweep that cannot be read fails the whole call. A figure whose feature is
    missing from a readable sweep (no passband inside it, say) is left out and
    its reason returned, so a broken filter still reports its image figure.
    """
    freq, positive = load_sweep(folder, "polyphase_pos")
    freq_neg, negative = load_sweep(folder, "polyphase_neg")
    freq_lp, lowpass = load_sweep(folder, "lowpass")
    if len(freq) != len(freq_neg) or (freq != freq_neg).any():
        raise MeasurementError("the two polyphase sweeps have different frequency points")

    figures = {}
    missing = {}

    def attempt(name, measure):
        try:
            figures.update(measure())
        except MeasurementError as error:
            missing[name] = str(error)

    def image():
        worst, per_channel = image_db(freq, positive, negative)
        return {"image_db": worst, "image_i_db": per_channel["i"], "image_q_db": per_channel["q"]}

    def corner():
        corners = {key: lowpass_f3db(freq_lp, h) for key, h in lowpass.items()}
        result = {"lp_f3db_mhz": farthest(corners, LOWPASS_TARGET_HZ)[1] / 1e6}
        result.update({f"lp_f3db_{key}_mhz": value / 1e6 for key, value in corners.items()})
        return result

    def centre():
        centres = {key: passband_centre(freq, h)[0] for key, h in positive.items()}
        result = {"pp_centre_mhz": farthest(centres, CENTRE_TARGET_HZ)[1] / 1e6}
        result.update({f"pp_centre_{key}_mhz": value / 1e6 for key, value in centres.items()})
        return result

    attempt("image_db", image)
    attempt("lp_f3db_mhz", corner)
    attempt("pp_centre_mhz", centre)
    return figures, missing


def report(figures, missing):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, reason in missing.items():
        print(f"{name} not measured: {reason}", file=sys.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, missing = filter_figures(folder)
    except MeasurementError as error:
        print(f"filter figures: {error}", file=sys.stderr)
        return 1
    report(figures, missing)
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main())
