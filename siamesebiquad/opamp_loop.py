"""The drawn opamp alone in its worst integrator position: int2 of the I channel, polyphase mode."""

import sys

from .errors import MeasurementError, SimulationError
from .loopgain import POSITIONS, margins, report, worst

# the rest of the filter around it, from the schematics
CELLS = ("spice/bias.spice", "spice/vcm_ref.spice", "spice/trim_cap.spice", "spice/tgate.spice", "spice/ctrl.spice")
CASES = (("pp", 0), ("pp", 31))


def main():
    try:
        figures = margins(CASES, {"int2i": POSITIONS["int2i"]}, CELLS)
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"opamp_loop: {error}", file=sys.stderr)
        return 1

    differential, common = worst(figures, "dm"), worst(figures, "cm")
    print(f"pm_deg = {min(differential, common):.3f}")
    print(f"pm_dm_deg = {differential:.3f}")
    print(f"pm_cm_deg = {common:.3f}")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
