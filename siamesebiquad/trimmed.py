"""Tester trim search by transient at one corner, then the filter figures at the found code."""

import math
import re
import sys

from .errors import MeasurementError, SimulationError, TrimError
from .figures import filter_figures, report
from .measure import tone_lag
from .spice import ROOT, bench_setup, read_wrdata, run, spiceinit
from .trim import search

TONE_HZ = 7.5e6
SETTLE_S = 0.3e-6
CYCLES = 4


# A res_high_po unit at 1 V whose value each deck prints when it runs at a temperature of its
# own, since a .temp line that silently lost would leave every figure at the corner's.
PROBE_LINES = """.temp {temperature}
vtemp_probe temp_probe 0 1
xtemp_probe temp_probe 0 0 sky130_fd_pr__res_high_po w=1.41 l=52.85
"""
PROBE_CONTROL = """op
let temp_probe_ohm = 1/abs(i(vtemp_probe))
print temp_probe_ohm
"""


def bench_deck(template, code, header, netlist, temperature_c=None):
    """A bench deck with the corner's header and cells, at one trim code.

    With temperature_c the deck runs there instead of at the corner's temperature, and
    prints temp_probe_ohm to show it.
    """
    lines = (ROOT / template).read_text().splitlines()
    body = "\n".join(lines[1:])
    body, count = re.subn(r"^(\.param (?:mode=\d )?code=)\d+$", rf"\g<1>{code}", body, flags=re.M)
    if count != 1:
        raise SimulationError(f"{template} has no single '.param [mode=M] code=N' line")
    probe = ""
    if temperature_c is not None:
        # the last .temp line wins, so ours goes after the header's
        probe = PROBE_LINES.format(temperature=f"{temperature_c:g}")
        body, count = re.subn(r"^\.control$", ".control\n" + PROBE_CONTROL.rstrip("\n"), body, flags=re.M)
        if count != 1:
            raise SimulationError(f"{template} has no single .control line")
    return f"{lines[0]}\n.include {header}\n{probe}.include {netlist}\n{body}\n"


def probe_ohm(log_text, deck_name):
    """The temperature probe's value that a deck printed."""
    found = re.findall(r"^temp_probe_ohm\s*=\s*(\S+)\s*$", log_text, flags=re.M)
    if len(found) != 1:
        raise MeasurementError(f"{deck_name} printed {len(found)} temperature probe values, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{deck_name} printed a temperature probe value {found[0]!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{deck_name} printed a temperature probe value of {value!r} Ohm")
    return value


def trim_search(folder, header, netlist, vdd, temperature_c=None, probes=None):
    """The tester's search on the transistors, one tone run a code in its own folder.

    With temperature_c each tone run adds its probe's value to the list probes.
    """
    if temperature_c is not None and probes is None:
        raise ValueError("a search at its own temperature needs a list for the probe values")

    def measure_lag(code):
        name = f"tone_code{code:02d}"
        work = folder / name
        work.mkdir(exist_ok=True)
        spiceinit(work)
        deck = work / "tone.sp"
        deck.write_text(bench_deck("benches/trim_tone.sp", code, header, netlist, temperature_c))
        log = run(deck, work)
        if temperature_c is not None:
            probes.append(probe_ohm(log, f"{name}/tone.sp"))
        names = ["in_i", "out_i", "outp_i", "outn_i", "in_q", "out_q", "outp_q", "outn_q"]
        data = read_wrdata(work / "tone", names)
        lags = []
        for channel in ("i", "q"):
            signals = {"in": data[f"in_{channel}"], "out": data[f"out_{channel}"],
                       "outp": data[f"outp_{channel}"], "outn": data[f"outn_{channel}"]}
            lags.append(tone_lag(data["scale"], signals, TONE_HZ, vdd, CYCLES, settle_s=SETTLE_S))
        print(f"# code {code}: lag I {lags[0]:.3f} deg, Q {lags[1]:.3f} deg")

        # one code serves both channels, so the search follows their mean lag
        return sum(lags) / len(lags)

    return search(measure_lag)


def sweep(work, header, netlist, code, temperature_c=None):
    """The function bench's sweeps at one code in their own folder, with the figures and the log."""
    work.mkdir(exist_ok=True)
    spiceinit(work)
    deck = work / "function.sp"
    deck.write_text(bench_deck("benches/function.sp", code, header, netlist, temperature_c))
    log = run(deck, work)
    figures, missing = filter_figures(work)
    return figures, missing, log


def trim_and_sweep(folder, header, netlist, vdd):
    """The tester's search on the transistors, then the filter figures at the found code."""
    result = trim_search(folder, header, netlist, vdd)
    figures, missing, _ = sweep(folder / "sweep", header, netlist, result.code)
    return result, figures, missing


def report_trim(result):
    print(f"trim_code = {result.code}")
    print(f"trim_error_lsb = {result.error_lsb:.4f}")
    print(f"trim_saturated = {int(result.saturated)}")


def main():
    folder, header, netlist, vdd = bench_setup()
    try:
        result, figures, missing = trim_and_sweep(folder, header, netlist, vdd)
    except (MeasurementError, SimulationError, TrimError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1

    report_trim(result)
    report(figures, missing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
