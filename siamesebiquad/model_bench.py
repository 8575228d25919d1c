"""Model bench: block figures at the corner feed the model, which is compared with the transistors after trim."""

import math
import os
import re
import sys
from pathlib import Path

from . import kit, model
from .errors import MeasurementError, NetlistError, SimulationError, TrimError
from .spice import ROOT, run, run_steady, spiceinit
from .trimmed import bench_deck, trim_and_sweep

BLOCK_FIGURES = (
    "r_unit_ohm", "ron_ohm", "dc_gain", "gain_10meg", "phase_10meg", "cin_f", "cf_code0_f", "cf_code31_f",
    "dc_gain_pp", "gain_10meg_pp", "phase_10meg_pp", "noise_v_rthz", "bus_code0_f", "tgate_on_f", "tgate_off_f",
    "res_end_f",
)

# the unit resistor of model_blocks.sp and its drawn value at tt
UNIT_LENGTH_UM = 52.85
UNIT_TT_OHM = model.RES_BODY_OHM_PER_UM * (UNIT_LENGTH_UM + model.RES_LENGTH_ADD_UM) + model.RES_HEAD_OHM

# The groups that carry the opamp's offset (make offset-split), one side each. The operating point
# is the schematic opamp's: the drawn one has the same devices and differs only in capacitance.
OFFSET_DECK = "benches/offset_op.sp"
OFFSET_FIGURES = ("gm_pair", "gds_pair", "id_pair", "gm_load", "id_load", "v_deg")
OPAMP_NETLIST = "spice/opamp.spice"
PAIR, CASCODE, LOAD = "xminp", "xmcasp", "xmloadp"
DEGENERATION = ("xrdegp0", "xrdegp1", "xrdegp2")

# excess phase below this is taken as none
PHASE_FLOOR_DEG = 0.01
PROBE_HZ = 10e6


def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if not found:
            raise MeasurementError(f"the run printed no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise MeasurementError(f"the run printed {name} = {found[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"the run printed a non-finite {name}")
        figures[name] = value
    return figures


def second_pole(gain_at_probe, phase_deg, dc_gain):
    """Second pole in Hz from the phase at the probe frequency; negative for a net lead."""
    first_pole = PROBE_HZ * gain_at_probe / dc_gain
    excess = -(phase_deg + math.degrees(math.atan(PROBE_HZ / first_pole)))
    if abs(excess) < PHASE_FLOOR_DEG:
        excess = math.copysign(PHASE_FLOOR_DEG, excess)
    return PROBE_HZ / math.tan(math.radians(excess))


def opamp_operating_point(folder, header):
    """Operating point of the schematic opamp at the corner (benches/offset_op.sp)."""
    work = folder / "offset"
    work.mkdir(exist_ok=True)
    spiceinit(work)
    lines = (ROOT / OFFSET_DECK).read_text().splitlines()
    deck = work / "offset_op.sp"
    deck.write_text(f"{lines[0]}\n.include {header}\n" + "\n".join(lines[1:]) + "\n")
    return read_figures(run_steady(deck, work), OFFSET_FIGURES)


def pair_scale_v(operating_point):
    """The pair's tanh scale 2 n Ut, as 2 Id / gm of one device."""
    gm, current = operating_point["gm_pair"], operating_point["id_pair"]
    if not (gm > 0 and current > 0):
        raise MeasurementError(f"the pair's operating point has gm {gm!r} and Id {current!r}")
    return 2.0 * current / gm


def opamp_offset_sigma(header, operating_point):
    """Input offset sigma of one opamp from the kit's coefficients, the drawn sizes and an operating point."""
    coefficients = kit.mismatch_coefficients(kit.global_models(header))
    pair, cascode, load, *degeneration = kit.drawn_devices(ROOT / OPAMP_NETLIST, "opamp", (PAIR, CASCODE, LOAD) + DEGENERATION)
    if len({(unit.model, unit.w_um, unit.l_um, unit.mult) for unit in degeneration}) != 1:
        raise NetlistError(f"the degeneration units {', '.join(DEGENERATION)} are not equal")

    def threshold(device):
        return model.threshold_sigma_v(coefficients[device.model], device.w_um, device.l_um, device.mult)

    unit = degeneration[0]
    resistor = model.resistor_sigma(coefficients["res_body"], coefficients["res_head"], unit.w_um, unit.l_um, len(degeneration))
    return model.input_offset_sigma_v(threshold(pair), threshold(cascode), threshold(load), resistor, operating_point)


def corner_model(folder, header, netlist, code, temperature_c):
    """Model parameters at the corner, lowpass-loaded and polyphase-loaded, from block runs at one code."""
    blocks_folder = folder / "blocks"
    blocks_folder.mkdir(exist_ok=True)
    spiceinit(blocks_folder)
    deck = blocks_folder / "blocks.sp"
    deck.write_text(bench_deck("benches/model_blocks.sp", code, header, netlist))
    blocks = read_figures(run(deck, blocks_folder), BLOCK_FIGURES)

    operating_point = opamp_operating_point(folder, header)
    offset_sigma_v = opamp_offset_sigma(header, operating_point)
    scale = pair_scale_v(operating_point)
    return tuple(model_parameters(blocks, code, temperature_c, load, offset_sigma_v, scale)
                 for load in ("lowpass", "polyphase"))


def model_parameters(blocks, code, temperature_c, load, offset_sigma_v, pair_scale_v):
    """Model parameters from the block figures, with the opamp loaded as in lowpass or polyphase mode."""
    suffix = "_pp" if load == "polyphase" else ""
    dc_gain = blocks["dc_gain" + suffix]
    gain = blocks["gain_10meg" + suffix]
    return model.nominal_parameters(
        r_scale=blocks["r_unit_ohm"] / UNIT_TT_OHM,
        tgate_ohm=blocks["ron_ohm"],
        cf_fixed_f=blocks["cf_code0_f"],
        cf_unit_f=(blocks["cf_code31_f"] - blocks["cf_code0_f"]) / 31,
        dc_gain=dc_gain,
        gbw_hz=gain * PROBE_HZ,
        pole2_hz=second_pole(gain, blocks["phase_10meg" + suffix], dc_gain),
        cin_f=blocks["cin_f"],
        bus_wire_f=blocks["bus_code0_f"] + model.INTEGRATOR_BUS_WIRE_F,
        tgate_on_f=blocks["tgate_on_f"],
        tgate_off_f=blocks["tgate_off_f"],
        res_end_f_per_um=blocks["res_end_f"] / (UNIT_LENGTH_UM + model.RES_CAP_LENGTH_ADD_UM),
        offset_sigma_v=offset_sigma_v,
        pair_scale_v=pair_scale_v,
        noise_v_rthz=blocks["noise_v_rthz"],
        code_ref=code,
        temperature_k=temperature_c + 273.15,
    )


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature_c = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(folder)

    try:
        # transistors: the tester's search, then the figures at the found code
        transistors = folder / "transistors"
        transistors.mkdir(exist_ok=True)
        spiceinit(transistors)
        result, figures, missing = trim_and_sweep(transistors, header, netlist, vdd)
        if "image_db" not in figures:
            raise MeasurementError(f"no transistor image figure: {missing.get('image_db', 'not measured')}")

        # blocks at that code, then the model with the lowpass load for lowpass figures and the
        # polyphase load for polyphase ones
        lowpass, polyphase = corner_model(folder, header, netlist, result.code, temperature_c)
        model_trim = model.trim(lowpass)
        model_figures = {
            "model_image_db": model.image_db(polyphase, result.code),
            "model_pp_centre_mhz": model.pp_centre_mhz(polyphase, result.code),
            "model_lp_f3db_mhz": model.lp_f3db_mhz(lowpass, result.code),
            "model_offset_mv": model.offset_mv(lowpass),
            "model_input_noise_uv": model.input_noise_uv(lowpass, result.code),
        }
        parameters = {model.LOWPASS: lowpass, model.POLYPHASE: polyphase}
        intercepts = {f"iip3_{plan.name}_dbv": model.iip3_dbv(parameters[plan.mode], plan, result.code)
                      for plan in model.TONE_PLANS}
    except (MeasurementError, NetlistError, SimulationError, TrimError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"r_scale = {lowpass.r_scale:.4f}")
    print(f"tgate_ohm = {lowpass.tgate_ohm:.1f}")
    print(f"cf_fixed_ff = {1e15 * lowpass.cf_fixed_f:.2f}")
    print(f"cf_unit_ff = {1e15 * lowpass.cf_unit_f:.3f}")
    for name, parameters in (("lp", lowpass), ("pp", polyphase)):
        print(f"opamp_dc_gain_db_{name} = {20 * math.log10(parameters.dc_gain):.2f}")
        print(f"opamp_gbw_mhz_{name} = {parameters.gbw_hz / 1e6:.2f}")
        print(f"opamp_pole2_mhz_{name} = {parameters.pole2_hz / 1e6:.1f}")
    print(f"opamp_cin_ff = {1e15 * lowpass.cin_f:.1f}")
    print(f"opamp_noise_nv = {1e9 * lowpass.noise_v_rthz:.3f}")
    print(f"opamp_offset_sigma_mv = {1e3 * lowpass.offset_sigma_v:.4f}")
    print(f"pair_scale_mv = {1e3 * lowpass.pair_scale_v:.3f}")
    print(f"trim_code = {result.code}")
    print(f"model_trim_code = {model_trim.code}")
    for name in ("image_db", "lp_f3db_mhz", "pp_centre_mhz"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    for name, value in model_figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in intercepts.items():
        print(f"{name} = {value:.3f}")
    print(f"image_error_db = {abs(model_figures['model_image_db'] - figures['image_db']):.4f}")
    for name in ("lp_f3db", "pp_centre"):
        if f"{name}_mhz" in figures:
            error = 100.0 * (model_figures[f"model_{name}_mhz"] / figures[f"{name}_mhz"] - 1.0)
            print(f"{name}_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
