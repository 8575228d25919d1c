"""The tester's trim at 27 C at the corner's process, supply and passives, then the filter at -40 C and 85 C with that code."""

import sys
from concurrent.futures import ThreadPoolExecutor

from .errors import MeasurementError, SimulationError, TrimError
from .figures import CENTRE_TARGET_HZ, LOWPASS_TARGET_HZ
from .spice import bench_setup
from .trimmed import probe_ohm, report_trim, sweep, trim_search

TRIM_C = 27.0
EXTREMES_C = (-40.0, 85.0)

# res_high_po rises about 3% from -40 to 27 C and again to 85 C; a step under this means a
# temperature did not take effect
PROBE_STEP = 0.01

FIGURES = ("image_db", "lp_f3db_mhz", "pp_centre_mhz")


def label(temperature_c):
    return f"m{-temperature_c:g}" if temperature_c < 0 else f"{temperature_c:g}"


def sweep_at(folder, header, netlist, code, temperature_c):
    """The function bench's sweeps at one temperature, with the probe's value."""
    work = folder / f"sweep_{label(temperature_c)}"
    figures, missing, log = sweep(work, header, netlist, code, temperature_c)
    for name in FIGURES:
        if name not in figures:
            raise MeasurementError(f"no {name} at {temperature_c:g} C: {missing.get(name, 'not measured')}")
    return figures, probe_ohm(log, f"{work.name}/function.sp")


def check_probes(probes):
    """Each temperature must move the probe resistor as res_high_po moves, in order."""
    ordered = sorted(probes.items())
    for (cold, cold_ohm), (hot, hot_ohm) in zip(ordered, ordered[1:]):
        if not hot_ohm > cold_ohm * (1 + PROBE_STEP):
            raise MeasurementError(
                f"the probe reads {cold_ohm:.1f} Ohm at {cold:g} C and {hot_ohm:.1f} Ohm at {hot:g} C,"
                f" so a temperature setting did not take effect")


def room_trim(folder, header, netlist, vdd):
    trim_folder = folder / f"trim_{label(TRIM_C)}"
    trim_folder.mkdir(exist_ok=True)
    trim_probes = []
    result = trim_search(trim_folder, header, netlist, vdd, TRIM_C, trim_probes)
    if len(set(trim_probes)) != 1:
        raise MeasurementError(f"the tone runs at {TRIM_C:g} C read different probe values: {trim_probes}")

    # both sweeps side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=len(EXTREMES_C)) as pool:
        runs = {temperature: pool.submit(sweep_at, folder, header, netlist, result.code, temperature)
                for temperature in EXTREMES_C}
        swept = {temperature: run.result() for temperature, run in runs.items()}

    probes = {TRIM_C: trim_probes[0]}
    probes.update({temperature: probe for temperature, (_, probe) in swept.items()})
    check_probes(probes)
    return result, {temperature: figures for temperature, (figures, _) in swept.items()}, probes


def farthest_of(swept, name, target):
    return max((figures[name] for figures in swept.values()), key=lambda value: abs(value - target))


def main():
    folder, header, netlist, vdd = bench_setup()
    try:
        result, swept, probes = room_trim(folder, header, netlist, vdd)
    except (MeasurementError, SimulationError, TrimError) as error:
        print(f"room_trim: {error}", file=sys.stderr)
        return 1

    report_trim(result)
    for temperature, value in sorted(probes.items()):
        print(f"probe_ohm_{label(temperature)} = {value:.2f}")
    for temperature, figures in sorted(swept.items()):
        for name in FIGURES:
            print(f"{name}_{label(temperature)} = {figures[name]:.4f}")

    # the figure farther from its target of the two temperatures, the worse image
    print(f"lp_f3db_mhz = {farthest_of(swept, 'lp_f3db_mhz', LOWPASS_TARGET_HZ / 1e6):.4f}")
    print(f"pp_centre_mhz = {farthest_of(swept, 'pp_centre_mhz', CENTRE_TARGET_HZ / 1e6):.4f}")
    print(f"image_db = {min(figures['image_db'] for figures in swept.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
