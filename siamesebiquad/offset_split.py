"""Lowpass output offset split by opamp device group, with the kit's mismatch scaled away from one group at a time."""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError, NetlistError, SimulationError
from .spice import LOG_FAULTS

CONFIG = "signoff/siamesebiquad.toml"
BENCH = "offset"
CORNER = "tt"
SAMPLES = 30
FIGURES = ("offset_i_mv", "offset_q_mv")
OPAMP_FILE = "spice/opamp.spice"
OPAMP = "opamp"
SCALE = 1e8
PARALLEL_RUNS = 3
CORES_PER_RUN = 2


@dataclass(frozen=True)
class Group:
    folder: str
    label: str
    instances: tuple


GROUPS = (
    Group("input-pair", "input pair", ("xminp", "xminn")),
    Group("cascodes", "pair cascodes", ("xmcasp", "xmcasn")),
    Group("loads", "stage-1 loads and their degeneration",
          ("xmloadp", "xmloadn", "xrdegp0", "xrdegp1", "xrdegp2", "xrdegn0", "xrdegn1", "xrdegn2")),
    Group("tail-bias", "main tail and its bias", ("xmtail", "xmpb", "xmnm", "xmnb", "xmw", "xmbias", "xrw")),
    Group("cm-amplifier", "common-mode error amplifier",
          ("xmcma", "xmcmb", "xmcmtaila", "xmcmtailb", "xmcmdiode", "xmcmdummy", "xrcma", "xrcmb", "xrdegd", "xrdegu")),
    Group("output-stage", "output stage", ("xmoutp", "xmoutn", "xmsrcp", "xmsrcn")),
    Group("miller-rest", "Miller arrays and the rest",
          ("xccp", "xccn", "xrzp", "xrzn", "xravgp", "xravgn", "xccmp", "xccmn", "xmbleedp", "xmbleedn")),
)

BASELINE = Group("baseline", "baseline, every device's mismatch", ())
REPEAT = Group("baseline-repeat", "baseline run again", ())
ALL_OPAMP = Group("all-opamp", "all opamp mismatch off", tuple(name for group in GROUPS for name in group.instances))


# Netlist rewrite

@dataclass(frozen=True)
class Device:
    subckt: str
    name: str
    model: str
    index: int


def split_comment(line):
    code, mark, comment = line.partition("$")
    return code.rstrip(), mark + comment


def normalized(line):
    return " ".join(split_comment(line)[0].split())


def read_subckts(lines):
    subckts = {}
    current = None
    for index, line in enumerate(lines):
        tokens = split_comment(line)[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword.startswith("+"):
            raise NetlistError(f"line {index + 1}: continuation lines are not rewritten")
        if keyword == ".subckt":
            current = tokens[1]
            subckts[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            model = [token for token in tokens[1:] if "=" not in token][-1]
            subckts[current].append(Device(current, tokens[0], model, index))
    return subckts


def kit_devices(subckts, subckt):
    devices = []
    for device in subckts[subckt]:
        if device.model in subckts:
            devices.extend(kit_devices(subckts, device.model))
        else:
            devices.append(device)
    return devices


def group_devices(subckts, top, instances):
    """Kit devices of the named instances of top; a local subckt stands for every device in it."""
    if top not in subckts:
        raise NetlistError(f"no subckt {top}")
    by_name = {device.name: device for device in subckts[top]}
    unknown = [name for name in instances if name not in by_name]
    if unknown:
        raise NetlistError(f"no instance {', '.join(unknown)} in subckt {top}")

    devices = {}
    for name in instances:
        device = by_name[name]
        if device.model not in subckts:
            devices[device] = None
            continue
        users = {(user.subckt, user.name) for body in subckts.values() for user in body if user.model == device.model}
        outside = sorted(user for user in users if user not in {(top, other) for other in instances})
        if outside:
            raise NetlistError(f"subckt {device.model} is also placed outside the group, as {outside[0][1]} in {outside[0][0]}")
        for inner in kit_devices(subckts, device.model):
            devices[inner] = None
    return list(devices)


def check_partition(text, top, groups):
    """Every kit device under top must be in exactly one group."""
    subckts = read_subckts(text.splitlines())
    owner = {}
    for group in groups:
        for device in group_devices(subckts, top, group.instances):
            if device in owner:
                raise NetlistError(f"{device.name} in {device.subckt} is in both {owner[device]} and {group.label}")
            owner[device] = group.label
    missing = [f"{device.name} in {device.subckt}" for device in kit_devices(subckts, top) if device not in owner]
    if missing:
        raise NetlistError(f"devices in no group: {', '.join(missing)}")


def scale_line(line, factor):
    code, comment = split_comment(line)
    tokens = code.split()
    positions = [index for index, token in enumerate(tokens) if token.lower().startswith("mult=")]
    if len(positions) > 1:
        raise NetlistError(f"{tokens[0]}: more than one mult")
    if positions:
        position = positions[0]
        try:
            count = float(tokens[position][len("mult="):])
        except ValueError:
            raise NetlistError(f"{tokens[0]}: {tokens[position]} is not a number") from None
        tokens[position] = f"mult={count * factor:g}"
    else:
        tokens.append(f"mult={factor:g}")
    return " ".join(tokens) + (f" {comment}" if comment else "")


def scale_mismatch(text, top, instances, factor=SCALE):
    """The netlist with the named instances' mult multiplied by factor; m and every other device untouched."""
    lines = text.splitlines()
    subckts = read_subckts(lines)
    for device in group_devices(subckts, top, instances):
        lines[device.index] = scale_line(lines[device.index], factor)
    return "\n".join(lines) + "\n"


# Configuration

def mark_as_printed(config_text):
    """The configuration with the bench's figures declared as printed in their unit."""
    block = re.compile(rf'^\[\[bench\]\]\nname = "{BENCH}"\n(deck = .*\n)', re.M)
    figures = ", ".join(f'"{figure}"' for figure in FIGURES)
    marked, count = block.subn(lambda match: f"{match.group(0)}as_printed = [{figures}]\n", config_text)
    if count != 1:
        raise NetlistError(f"{count} [[bench]] blocks named {BENCH} with a deck, one expected")
    return marked


# Kit models

AGAUSS = re.compile(r"\bAGAUSS\(", re.I)
SCALED_TERM = re.compile(r"\bAGAUSS\(0,\s*1\.0,\s*1\)[^/{}]*/sqrt\([^()]*\bmult\)", re.I)
MULT = re.compile(r"\bmult\b", re.I)


def kit_subckt(text, model):
    body = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = stripped.split()
        if not body and tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == model:
            body.append(stripped)
        elif body:
            body.append(stripped)
            if tokens[0].lower() == ".ends":
                return body
    return None


def check_mismatch_scaling(model_texts, model):
    """mult must divide every mismatch term of the model and appear nowhere else."""
    bodies = [body for body in (kit_subckt(text, model) for text in model_texts) if body]
    if len(bodies) != 1:
        raise NetlistError(f"{model} is defined {len(bodies)} times in the kit's model files")
    header, *rest = bodies[0]
    if not re.search(r"\bmult\s*=\s*1\b", header):
        raise NetlistError(f"{model} has no mult=1 parameter")
    body = "\n".join(rest)
    terms = len(AGAUSS.findall(body))
    scaled = len(SCALED_TERM.findall(body))
    uses = len(MULT.findall(body))
    if terms == 0 or not terms == scaled == uses:
        raise NetlistError(f"{model}: {terms} mismatch terms, {scaled} of them divided by sqrt(... mult), "
                           f"mult used {uses} times, so scaling mult would not remove exactly its mismatch")


def model_files(run_deck):
    paths = []
    for line in Path(run_deck).read_text(errors="replace").splitlines():
        tokens = line.split()
        if len(tokens) == 2 and tokens[0].lower() == ".include" and tokens[1].startswith("/"):
            paths.append(Path(tokens[1]))
    if not paths:
        raise NetlistError(f"{run_deck} includes no model file")
    return paths


# Per-sample figures

@dataclass
class Sample:
    number: int
    seed: int
    figures: dict
    folder: Path


def read_figures(text, source, figures=FIGURES):
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        lowered = stripped.lower()
        if "error" in lowered or any(fault in lowered for fault in LOG_FAULTS):
            raise SimulationError(f"{source}:{number}: {stripped}")
        name = next((figure for figure in figures if stripped.startswith(figure)), None)
        if name is None:
            continue
        match = re.fullmatch(rf"{name}\s*=\s*(\S+)", stripped)
        if not match:
            raise MeasurementError(f"{source}:{number}: unparsed line {stripped!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MeasurementError(f"{source}:{number}: {name} is not a number ({match.group(1)})") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source}:{number}: {name} is non-finite")
        if name in values:
            raise MeasurementError(f"{source}:{number}: {name} printed twice")
        values[name] = value
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return values


def read_seed(run_deck):
    seeds = re.findall(r"^\.option\s+seed\s*=\s*(\d+)\s*$", Path(run_deck).read_text(errors="replace"), re.I | re.M)
    if len(seeds) != 1:
        raise MeasurementError(f"{run_deck}: {len(seeds)} seed options, one expected")
    return int(seeds[0])


def read_run(run_folder, count=SAMPLES):
    """Each sample's figures from signoff's run folders, spec/<bench>/<corner>_sample_<n>."""
    bench_folder = Path(run_folder) / "spec" / BENCH
    found = {}
    if bench_folder.is_dir():
        for path in bench_folder.iterdir():
            match = re.fullmatch(rf"{CORNER}_sample_(\d+)", path.name)
            if match:
                found[int(match.group(1))] = path
    expected = range(1, count + 1)
    missing = [number for number in expected if number not in found]
    extra = sorted(set(found) - set(expected))
    if missing or extra:
        raise MeasurementError(f"{bench_folder}: samples missing {missing}, unexpected {extra}")

    samples = []
    for number in expected:
        folder = found[number]
        log = folder / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log} does not exist")
        figures = read_figures(log.read_text(errors="replace"), str(log))
        samples.append(Sample(number, read_seed(folder / "run.sp"), figures, folder))
    return samples


def check_netlist(samples, opamp_text):
    """Every sample must have simulated the variant's own opamp lines."""
    expected = [normalized(line) for line in opamp_text.splitlines() if normalized(line).lower().startswith("x")]
    for sample in samples:
        simulated = {normalized(line) for line in (sample.folder / "cells.spice").read_text(errors="replace").splitlines()}
        absent = [line for line in expected if line not in simulated]
        if absent:
            raise MeasurementError(f"{sample.folder}: the simulated netlist lacks {absent[0]!r}")


# Statistics

def values_of(samples, figure):
    return [sample.figures[figure] for sample in samples]


def three_sigma(values):
    if len(values) < 2:
        raise MeasurementError("a spread needs two samples or more")
    return 3 * statistics.stdev(values)


def variance_share(baseline, without):
    """Share of the baseline variance that goes away with one group's mismatch."""
    if len(baseline) != len(without):
        raise MeasurementError(f"{len(baseline)} baseline samples against {len(without)}")
    total = statistics.variance(baseline)
    if total == 0:
        raise MeasurementError("the baseline has no spread")
    return (total - statistics.variance(without)) / total


def check_pairing(baseline, other, label):
    for mine, theirs in zip(baseline, other, strict=True):
        if mine.seed != theirs.seed:
            raise MeasurementError(f"{label}: sample {theirs.number} ran seed {theirs.seed}, the baseline {mine.seed}")


def check_repeat(baseline, repeat):
    for mine, theirs in zip(baseline, repeat, strict=True):
        if mine.figures != theirs.figures:
            raise MeasurementError(f"sample {mine.number} gave {mine.figures} and then {theirs.figures}, "
                                   "so the draw is not repeatable and the variants cannot be paired")


def row_label(group):
    return group.label if group in (BASELINE, ALL_OPAMP) else f"{group.label} off"


def split_rows(results):
    """Rows of label, 3 sigma and variance share of each figure; results maps each group to its samples."""
    baseline = results[BASELINE]
    rows = []
    for group, samples in results.items():
        if group == REPEAT:
            continue
        row = [row_label(group)]
        row += [three_sigma(values_of(samples, figure)) for figure in FIGURES]
        if group == BASELINE:
            row += [None] * len(FIGURES)
        else:
            row += [variance_share(values_of(baseline, figure), values_of(samples, figure)) for figure in FIGURES]
        rows.append(row)
    return rows


# Runs

def signoff_command(out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(SAMPLES), "--schematic",
            "-j", str(CORES_PER_RUN), "--out", str(out)]


def copy_tree(root, tree, files):
    if tree.exists():
        shutil.rmtree(tree)
    for name in files:
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)


def run_group(root, out, files, group):
    folder = out / group.folder
    tree = folder / "tree"
    copy_tree(root, tree, files)
    opamp = tree / OPAMP_FILE
    opamp.write_text(scale_mismatch(opamp.read_text(), OPAMP, group.instances))

    # With all opamp mismatch off the rows' 3 sigma is about 0.015 mV, which signoff takes for a figure
    # that lacks its unit prefix and refuses. The copies declare the figures as printed, as its message
    # asks, in every variant alike; the per-sample figures are read from the logs in any case.
    config = tree / CONFIG
    config.write_text(mark_as_printed(config.read_text()))

    run_folder = folder / "run"
    log = folder / "signoff.log"
    with log.open("w") as stream:
        try:
            status = subprocess.run(signoff_command(run_folder), cwd=tree, stdout=stream, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise SimulationError("signoff is not installed") from None
    if status != 0:
        raise SimulationError(f"{group.label}: signoff exited with {status}, see {log}")

    samples = read_run(run_folder)
    check_netlist(samples, opamp.read_text())
    return samples


def run_all(root, out, files, groups):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_group, root, out, files, group) for group in groups]
        try:
            return {group: future.result() for group, future in zip(groups, futures)}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


def tracked_files(root):
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout
    return [name for name in listing.decode().split("\0") if name]


# Table

def percent(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return "" if value is None else f"{round(100 * value, 1) + 0.0:.1f} %"


def table(results, models, wall_s):
    rows = split_rows(results)
    shares = {row[0]: row[3:] for row in rows}
    group_total = [sum(shares[row_label(group)][index] for group in GROUPS) for index in range(len(FIGURES))]
    all_opamp = shares[ALL_OPAMP.label]
    first_seed = results[BASELINE][0].seed
    last_seed = results[BASELINE][-1].seed

    lines = [
        "# Offset split by opamp device group",
        "",
        f"Lowpass differential output offset (offset_i_mv and offset_q_mv of the {BENCH} bench) at {CORNER}, "
        f"{SAMPLES} mismatch samples with seeds {first_seed} to {last_seed} in every variant, schematic netlists. "
        "The 3 sigma figure is three times the sample standard deviation over the samples, not the limit rows' "
        "mean plus 3 sigma. The share is the baseline variance less the variance with the group's mismatch off, "
        "over the baseline variance.",
        "",
        "| Variant | 3 sigma I (mV) | 3 sigma Q (mV) | Share of variance I | Share of variance Q |",
        "|---|---|---|---|---|",
    ]
    for label, sigma_i, sigma_q, share_i, share_q in rows:
        lines.append(f"| {label} | {sigma_i:.3g} | {sigma_q:.3g} | {percent(share_i)} | {percent(share_q)} |")
    lines += [
        "",
        f"The group shares add up to {percent(group_total[0])} (I) and {percent(group_total[1])} (Q), against "
        f"{percent(all_opamp[0])} and {percent(all_opamp[1])} with all opamp mismatch off. They need not add up, "
        "because each share also holds twice the group's sample covariance with the other groups, which is not "
        f"zero over {SAMPLES} samples. The same spread shows between I and Q, which have the same design and "
        "draws of their own. What the opamps leave "
        "is the mismatch of the integrator resistors, the Cf arrays, the switches and the bias and vcm blocks, "
        "which keep theirs in every variant.",
        "",
        "## Groups",
        "",
        "| Group | Instances in the opamp |",
        "|---|---|",
    ]
    for group in GROUPS:
        lines.append(f"| {group.label} | {', '.join(group.instances)} |")
    lines += [
        "",
        "The Miller arrays (xccp, xccn) stand for every capacitor and switch in their miller_cap subckt. "
        "Each resistor is placed with the devices it serves.",
        "",
        "## Method",
        "",
        "Every variant runs in its own copy of the tracked files, in which spice/opamp.spice is rewritten: each "
        f"device of the group has its mult multiplied by {SCALE:g}, or gets mult={SCALE:g} where it had none, "
        "and m is left as it is. In the kit's models every mismatch term is divided by sqrt(... mult), and mult "
        "is used nowhere else, so the circuit stays the same and the group's mismatch falls by a factor of "
        f"{math.sqrt(SCALE):g}. This was checked in the model files that signoff included, for "
        f"{', '.join(sorted(models))}.",
        "",
        "Resistors are scaled the same way. The high-resistance poly resistor (res_high_po) has no m in our "
        "netlists, but its model has a mult parameter that divides both of its mismatch terms (head by "
        "sqrt(w mult), body by sqrt(w l mult)) and nothing else, so adding mult removes its mismatch. "
        "The MIM capacitor's model divides its one mismatch term in the same way.",
        "",
        "The schematic netlists are simulated (--schematic) because the groups are named by the schematic's "
        "instances. The extracted opamp merges the fingers and renames its devices.",
        "",
        "Every variant ran the same seed for each sample, and the baseline, run twice, gave identical figures "
        f"in all {SAMPLES} samples, so the samples are paired.",
        "",
        "With all opamp mismatch off, signoff refuses the lp_offset rows, whose 3 sigma of about 0.015 mV it "
        "takes for a figure printed without its unit prefix, and exits with 1. The copies therefore list "
        f"{' and '.join(FIGURES)} as the {BENCH} bench's as_printed, in every variant alike, as its message "
        "suggests. The per-sample figures are read from each sample's ngspice log either way.",
        "",
        f"Each variant ran `{' '.join(signoff_command('<variant>/run'))}` from its own copy, "
        f"{PARALLEL_RUNS} at a time. Wall time {wall_s:.0f} s for {len(results)} runs.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/offset-split"))
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    root = Path.cwd()
    out = arguments.out.resolve()
    opamp_text = (root / OPAMP_FILE).read_text()
    groups = (BASELINE, REPEAT, *GROUPS, ALL_OPAMP)
    try:
        check_partition(opamp_text, OPAMP, GROUPS)
        results = run_all(root, out, tracked_files(root), groups)

        baseline = results[BASELINE]
        check_repeat(baseline, results[REPEAT])
        for group in groups:
            check_pairing(baseline, results[group], group.label)

        subckts = read_subckts(opamp_text.splitlines())
        models = {device.model for device in kit_devices(subckts, OPAMP)}
        texts = [path.read_text(errors="replace") for path in model_files(baseline[0].folder / "run.sp")]
        for model in models:
            check_mismatch_scaling(texts, model)

        text = table(results, models, time.monotonic() - start)
    except (MeasurementError, NetlistError, SimulationError) as error:
        print(f"offset_split: {error}", file=sys.stderr)
        return 1

    (out / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
