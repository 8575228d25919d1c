"""Writes the loop-gain probe files of this folder from known loops: python3 tests/cases/loopgain/make_cases.py"""

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent))

from siamesebiquad.loopgain import POINTS_PER_DECADE, SWEEPS  # noqa: E402


def sweep(kind):
    # ngspice's dec sweep: whole steps per decade rounded down, the last point on the stop frequency
    start, stop = SWEEPS[kind]
    count = math.floor(POINTS_PER_DECADE * math.log10(stop / start)) + 1
    return np.geomspace(start, stop, count)


def probe_runs(loop, freq):
    """What the two Tian runs read on a unilateral two-port that has this loop gain."""
    s = 2j * np.pi * freq
    driver = 1 / 10.0 + s * 0.2e-12
    load = 1 / 2e3 + s * 1e-12
    total = driver + loop * (driver + load) + load
    return -driver / total, load / total - 1


def write(tag, kind, freq, loop):
    folder = HERE / tag
    folder.mkdir(exist_ok=True)
    vv, ii = probe_runs(loop, freq)
    for suffix, name, values in (("v", "vv", vv), ("i", "ii", ii)):
        lines = [f" {'frequency':<15} {name:<15} {name:<15}"]
        lines += [f" {f:.8e} {value.real: .8e} {value.imag: .8e}" for f, value in zip(freq, values)]
        (folder / f"{tag}_{kind}_{suffix}").write_text("\n".join(lines) + "\n")


def two_pole(freq, unity_hz, second_hz):
    s = 1j * freq
    return unity_hz / (s * (1 + s / second_hz))


# differential loop crossing near 150 MHz, well inside the sweep
dm = sweep("dm")
write("pp_c0_int1i", "dm", dm, two_pole(dm, 200e6, 300e6))

# differential loop crossing near 3 GHz, past the end of the sweep
write("pp_c0_int2i", "dm", dm, two_pole(dm, 4e9, 20e9))

# common-mode loop below 0 dB at the start of the sweep, so a crossover may lie below it
cm = sweep("cm")
write("lp_c31_int1q", "cm", cm, two_pole(cm, 0.5 * cm[0], 200e6))
