"""Nodal model of the I/Q pair, giving the figures that the transistor benches measure."""

import math
import numbers
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field, fields, replace

import numpy as np

from . import response
from .figures import CENTRE_TARGET_HZ, LOWPASS_TARGET_HZ
from .trim import search

LOWPASS = "lowpass"
POLYPHASE = "polyphase"
CHANNELS = ("i", "q")
INTEGRATORS = (1, 2)
NOMINAL_CODE = 14
CNOM_F = 2.5e-12
BOLTZMANN = 1.380649e-23

# a noise sweep keeps a point up to reltol of one step past its stop frequency
RELTOL = 1e-3

# ngspice noise integration floors (noisedef.h)
N_MINLOG = 1e-38
N_MINGAIN = 1e-20
N_INTFTHRESH = 1e-10
N_INTUSELOG = 1e-10

# Kit mismatch, from $PDK_ROOT/sky130A/libs.tech/combined/continuous. models_resistors.spice scales
# the res_high_po body sheet resistance by sw_mm_sky130_fd_pr__res_high_po/sqrt(w l), and
# models_capacitors.spice the MIM area by sw_mm_cmim/sqrt(wc lc) with wc = w + sw_cap_mim_dw.
# The values are those of models_global.spice and parameters_cap_nom.spice.
RES_HIGH_PO_MISMATCH = 2.060e-02
CAP_MIM_MISMATCH = 4.700e-03
CAP_MIM_EDGE_UM = 0.15

# res_high_po as drawn: w = 1.41 um, head 221 Ohm, body 230.7 Ohm/um, 0.247 um added to l; the
# kit draws each contact head 0.1558 um wider than the body
RES_WIDTH_UM = 1.41
RES_HEAD_OHM = 221.0
RES_BODY_OHM_PER_UM = 230.7
RES_LENGTH_ADD_UM = 0.247
RES_HEAD_WIDTH_ADD_UM = 0.1558

# The kit puts a res_high_po unit's poly capacitance half at each end, over l + 2.08 um.
RES_CAP_LENGTH_ADD_UM = 2.08

# wire to the bus in the integrator, outside trim_cap
INTEGRATOR_BUS_WIRE_F = 15e-15

CAP_FIXED_SIDE_UM = 21.5
CAP_FIXED_PLATES = 2
CAP_UNIT_SIDE_UM = 4.56

# element: (parameter, switch group, parallel instances a side)
RESISTORS = {
    "ri_lp": ("ri_lp", "ri_lp", 2),
    "rq_lp": ("rq_lp", "rq_lp", 3),
    "rw1_lp": ("rw1_lp", "rw1_lp", 2),
    "rw2_lp": ("rw2_lp", "rw2_lp", 2),
    "ri_pp": ("ri_pp", "ri_pp", 1),
    "rq_pp": ("rq_pp", "rq_pp", 1),
    "rw1_pp": ("rw_pp", "rw_pp", 1),
    "rw2_pp": ("rw_pp", "rw_pp", 1),
    "rc1": ("rc", "rc", 1),
    "rc2": ("rc", "rc", 1),
    "rz1": ("rz", None, 24),
    "rz2": ("rz", None, 24),
}
SWITCH_GROUPS = ("ri_lp", "rq_lp", "rw1_lp", "rw2_lp", "ri_pp", "rq_pp", "rw_pp", "rc")

# elements switched onto each integrator's summing node, and the mode in which each conducts
SUMMING_NODE = {
    1: {"ri_lp": LOWPASS, "rq_lp": LOWPASS, "rw1_lp": LOWPASS,
        "ri_pp": POLYPHASE, "rq_pp": POLYPHASE, "rw1_pp": POLYPHASE, "rc1": POLYPHASE},
    2: {"rw2_lp": LOWPASS, "rw2_pp": POLYPHASE, "rc2": POLYPHASE},
}
OPAMPS = tuple(f"{channel}{integrator}" for channel in CHANNELS for integrator in INTEGRATORS)

# unknowns of one channel: node voltages, then the Rz and opamp output currents
UNKNOWNS = ("s1", "x1", "o1", "s2", "x2", "o2", "iz1", "iz2", "io1", "io2")


class ModelError(ValueError):
    """Parameters or arguments that the model cannot evaluate."""


POSITIVE = (
    "ri_lp", "rq_lp", "rw1_lp", "rw2_lp", "ri_pp", "rq_pp", "rw_pp", "rc", "r_scale",
    "cf_fixed_f", "cf_unit_f", "dc_gain", "gbw_hz", "temperature_k", "pair_scale_v",
)
NON_NEGATIVE = (
    "rz", "tgate_ohm", "source_ohm", "cin_f", "offset_sigma_v", "noise_v_rthz", "output_ohm",
    "sum_wire_f", "bus_wire_f", "out_wire_f", "load_f", "tgate_on_f", "tgate_off_f", "res_end_f_per_um",
)


@dataclass(frozen=True)
class Parameters:
    # filter resistors, drawn values at tt (Ohm)
    ri_lp: float = None
    rq_lp: float = None
    rw1_lp: float = None
    rw2_lp: float = None
    ri_pp: float = None
    rq_pp: float = None
    rw_pp: float = None
    rc: float = None
    rz: float = None

    # corner and switches
    r_scale: float = None
    tgate_ohm: float = None
    switches: Mapping = None
    source_ohm: float = None

    # trimmed feedback capacitor
    cf_fixed_f: float = None
    cf_unit_f: float = None
    bit_units: Sequence = None

    # opamp, GBW measured at code_ref
    dc_gain: float = None
    gbw_hz: float = None
    # A negative second pole stands for the net phase lead that the opamp's nulling zero leaves
    # near the integrators' frequencies.
    pole2_hz: float = None
    cin_f: float = None
    offset_sigma_v: float = None
    noise_v_rthz: float = None
    output_ohm: float = None
    code_ref: int = None
    # The input pair's differential current is I tanh(vd / pair_scale_v) with pair_scale_v = 2 n Ut,
    # taken as 2 Id / gm of one pair device at the corner.
    pair_scale_v: float = None

    # wiring and bench load, per side; the bus is trim_cap's own at code 0 and the integrator's wire
    sum_wire_f: float = None
    bus_wire_f: float = None
    out_wire_f: float = None
    plate_wire_f: Sequence = None
    load_f: float = None

    # a switch seen from its summing-node end, on and off, and the poly capacitance at one end of
    # a w = 1.41 um resistor unit per um of its l + 2.08 um
    tgate_on_f: float = None
    tgate_off_f: float = None
    res_end_f_per_um: float = None

    temperature_k: float = None
    rc_sign: int = None

    # mismatch: factor per "channel.element", offset per opamp
    spread: Mapping = field(default_factory=dict)
    offsets_v: Mapping = field(default_factory=dict)

    def __post_init__(self):
        for item in fields(self):
            if getattr(self, item.name) is None:
                raise ModelError(f"parameter {item.name} is missing")

        for name in POSITIVE + NON_NEGATIVE:
            value = _number(name, getattr(self, name))
            if name in POSITIVE and value <= 0:
                raise ModelError(f"parameter {name} must be positive, got {value!r}")
            if value < 0:
                raise ModelError(f"parameter {name} must not be negative, got {value!r}")

        if _number("pole2_hz", self.pole2_hz) == 0:
            raise ModelError("parameter pole2_hz must not be zero")

        units = _sequence("bit_units", self.bit_units)
        if not units or not all(_whole(count) and count >= 0 for count in units):
            raise ModelError(f"parameter bit_units must list whole unit counts a bit, got {self.bit_units!r}")
        object.__setattr__(self, "bit_units", units)

        plates = _sequence("plate_wire_f", self.plate_wire_f)
        if len(plates) != len(units):
            raise ModelError(f"parameter plate_wire_f needs one value a bit ({len(units)}), got {len(plates)}")
        for value in plates:
            if _number("plate_wire_f", value) < 0:
                raise ModelError(f"parameter plate_wire_f must not be negative, got {value!r}")
        object.__setattr__(self, "plate_wire_f", plates)

        if not isinstance(self.switches, Mapping) or set(self.switches) != set(SWITCH_GROUPS):
            raise ModelError(f"parameter switches must give a tgate count for each of {', '.join(SWITCH_GROUPS)}")
        for group, count in self.switches.items():
            if not _whole(count) or count < 1:
                raise ModelError(f"parameter switches[{group!r}] must be a whole number of at least 1, got {count!r}")

        if not _whole(self.code_ref) or not 0 <= self.code_ref < 2 ** len(units):
            raise ModelError(f"parameter code_ref must be a code from 0 to {2 ** len(units) - 1}, got {self.code_ref!r}")
        if self.rc_sign not in (1, -1) or isinstance(self.rc_sign, bool):
            raise ModelError(f"parameter rc_sign must be +1 or -1, got {self.rc_sign!r}")

        for name in ("spread", "offsets_v"):
            if not isinstance(getattr(self, name), Mapping):
                raise ModelError(f"parameter {name} must be a dict, got {getattr(self, name)!r}")
        known = set(_element_keys(len(units)))
        for key, value in self.spread.items():
            if key not in known:
                raise ModelError(f"parameter spread names an unknown element {key!r}")
            if _number(f"spread[{key!r}]", value) <= 0:
                raise ModelError(f"parameter spread[{key!r}] must be positive, got {value!r}")
        for key, value in self.offsets_v.items():
            if key not in OPAMPS:
                raise ModelError(f"parameter offsets_v names an unknown opamp {key!r}")
            _number(f"offsets_v[{key!r}]", value)


def nominal_parameters(**changes):
    """The tt set from the spice files, with any field replaced by name."""
    nominal = Parameters(
        ri_lp=6235.0, rq_lp=4885.0, rw1_lp=7248.0, rw2_lp=7819.0,
        ri_pp=131480.0, rq_pp=91430.0, rw_pp=129322.0, rc=32004.0, rz=800.0,
        r_scale=1.0,
        tgate_ohm=170.0,
        switches={"ri_lp": 4, "rq_lp": 6, "rw1_lp": 4, "rw2_lp": 4, "ri_pp": 1, "rq_pp": 1, "rw_pp": 1, "rc": 1},
        source_ohm=1000.0,
        cf_fixed_f=0.75 * CNOM_F,
        cf_unit_f=0.55 * CNOM_F / 31,
        bit_units=(1, 2, 4, 8, 16),
        dc_gain=3000.0, gbw_hz=150e6, pole2_hz=600e6, cin_f=0.3e-12,
        offset_sigma_v=1.2e-3, noise_v_rthz=6e-9, output_ohm=0.0, code_ref=NOMINAL_CODE,
        pair_scale_v=0.070,
        # channel and integrator wires; the bus is trim_cap's at code 0 at tt and the integrator's wire
        sum_wire_f=20e-15, bus_wire_f=53.5e-15 + INTEGRATOR_BUS_WIRE_F, out_wire_f=70e-15,
        plate_wire_f=(3e-15, 4e-15, 6e-15, 10e-15, 20e-15),
        load_f=1e-12,
        tgate_on_f=33e-15, tgate_off_f=9.7e-15, res_end_f_per_um=0.0747e-15,
        temperature_k=300.15,
        rc_sign=1,
    )
    unknown = sorted(set(changes) - {item.name for item in fields(Parameters)})
    if unknown:
        raise ModelError(f"unknown parameter(s) {', '.join(unknown)}")
    return replace(nominal, **changes)


def ac_sweep(start, stop, per_decade):
    """Frequency points of an ngspice 45 'ac dec' sweep: whole steps, stretched to end on stop."""
    steps = max(int(math.floor(per_decade * math.log10(stop / start) + 1e-9)), 1)
    return start * (stop / start) ** (np.arange(steps + 1) / steps)


def noise_sweep(start, stop, per_decade):
    """Frequency points of an ngspice 'noise dec' sweep, which keeps a fixed ratio and stops short."""
    ratio = 10.0 ** (1.0 / per_decade)
    limit = stop + ratio * stop * RELTOL
    points = [float(start)]
    while points[-1] * ratio <= limit:
        points.append(points[-1] * ratio)
    return np.array(points)


SWEEP_HZ = ac_sweep(100e3, 30e6, 100)
NOISE_HZ = noise_sweep(10e3, 7.5e6, 20)


# element values

def feedback_capacitance(parameters, channel, integrator, code):
    _check_code(parameters, code)
    cf = parameters.cf_fixed_f * _spread(parameters, channel, f"cf{integrator}_fixed")
    for bit, on in enumerate(_bits(parameters, code)):
        if on:
            cf += parameters.cf_unit_f * parameters.bit_units[bit] * _spread(parameters, channel, f"cf{integrator}_bit{bit}")
    return cf


def gbw_at(parameters, code):
    # the Miller capacitors are replicas of Cf on the same code
    _check_code(parameters, code)
    reference = parameters.cf_fixed_f + parameters.cf_unit_f * parameters.code_ref
    return parameters.gbw_hz * reference / (parameters.cf_fixed_f + parameters.cf_unit_f * code)


def resistance(parameters, channel, element):
    """A filter resistor at the corner with its drawn mismatch, without its switch."""
    name, _, _ = RESISTORS[element]
    return getattr(parameters, name) * parameters.r_scale * _spread(parameters, channel, element)


def unit_length_um(parameters, element):
    """Drawn length of one of an element's parallel units."""
    name, _, count = RESISTORS[element]
    drawn = count * getattr(parameters, name)
    length = (drawn - RES_HEAD_OHM) / RES_BODY_OHM_PER_UM - RES_LENGTH_ADD_UM
    if length <= 0:
        raise ModelError(f"{element} of {getattr(parameters, name):g} Ohm is too short to draw")
    return length


def end_capacitance(parameters, element):
    """Poly capacitance at one end of an element, all its units together; a 0 Ohm element is a wire."""
    name, _, count = RESISTORS[element]
    if getattr(parameters, name) == 0:
        return 0.0
    return count * parameters.res_end_f_per_um * (unit_length_um(parameters, element) + RES_CAP_LENGTH_ADD_UM)


def switch_capacitance(parameters, mode, integrator):
    """What the switches put on a summing node.

    A switch that conducts brings its own capacitance and its resistor's near end; one that is
    open brings only its junction on the summing-node side.
    """
    total = 0.0
    for element, conducts in SUMMING_NODE[integrator].items():
        _, group, _ = RESISTORS[element]
        if conducts == mode:
            total += parameters.switches[group] * parameters.tgate_on_f + end_capacitance(parameters, element)
        else:
            total += parameters.switches[group] * parameters.tgate_off_f
    return total


# nodal equations

# The circuit is fully differential and we solve its differential half. Every node voltage is
# p minus n, every element takes its per-side value, and crossed wiring becomes a sign inversion.
class _Network:
    """Modified nodal equations of both channels over a set of frequencies."""

    def __init__(self, parameters, mode, code, freq):
        if mode not in (LOWPASS, POLYPHASE):
            raise ModelError(f"mode must be {LOWPASS!r} or {POLYPHASE!r}, got {mode!r}")
        _check_code(parameters, code)
        self.parameters = parameters
        self.freq = np.asarray(freq, dtype=float)
        self.s = 2j * math.pi * self.freq
        size = len(CHANNELS) * len(UNKNOWNS)
        self.matrix = np.zeros((self.freq.size, size, size), dtype=complex)
        self.drive = np.zeros((size, len(CHANNELS)), dtype=complex)
        self.noise = []
        self.four_kt = 4.0 * BOLTZMANN * parameters.temperature_k
        self.input_total = {}

        for channel in CHANNELS:
            for integrator in INTEGRATORS:
                self._integrator(channel, integrator, code, mode)
            if mode == LOWPASS:
                self._lowpass(channel)
            else:
                self._polyphase(channel)

    def index(self, channel, name):
        return CHANNELS.index(channel) * len(UNKNOWNS) + UNKNOWNS.index(name)

    # stamps

    def admittance(self, a, b, y, sign=1):
        """y from node a to node b (None for ground); sign -1 when b is wired crossed."""
        self.matrix[:, a, a] += y
        if b is not None:
            self.matrix[:, b, b] += y
            self.matrix[:, a, b] -= sign * y
            self.matrix[:, b, a] -= sign * y

    def resistor(self, channel, element, a, b, sign=1, source=False):
        p = self.parameters
        _, group, _ = RESISTORS[element]
        parts = {f"{channel}.{element}": resistance(p, channel, element),
                 f"{channel}.{element}_tgate": p.tgate_ohm / p.switches[group]}
        if source:
            parts[f"{channel}.source"] = p.source_ohm
        total = sum(parts.values())
        self.admittance(a, b, 1.0 / total, sign)

        # thermal noise of each part as a current across the whole branch, both sides
        terms = [(a, 1.0)] if b is None else [(a, 1.0), (b, -sign)]
        for name, value in parts.items():
            self.add_noise(name, terms, 2.0 * self.four_kt * value / total ** 2)
        return total

    def add_noise(self, name, terms, psd):
        if np.any(psd > 0):
            self.noise.append((name, terms, psd))

    # blocks

    def _integrator(self, channel, integrator, code, mode):
        p = self.parameters
        node = {name: self.index(channel, f"{name}{integrator}") for name in ("s", "x", "o", "iz", "io")}
        s = self.s

        # feedback Cf from the output to the bus, plates of off bits shorted to the output
        bits = _bits(p, code)
        on_plates = sum(wire for wire, on in zip(p.plate_wire_f, bits) if on)
        off_plates = sum(wire for wire, on in zip(p.plate_wire_f, bits) if not on)
        self.admittance(node["o"], node["x"], s * feedback_capacitance(p, channel, integrator, code))
        rz_ends = end_capacitance(p, f"rz{integrator}")
        self.admittance(node["x"], None, s * (p.bus_wire_f + on_plates + rz_ends))

        # summing node and output loads
        summing = p.cin_f + p.sum_wire_f + rz_ends + switch_capacitance(p, mode, integrator)
        self.admittance(node["s"], None, s * summing)
        load = p.out_wire_f + off_plates + (p.load_f if integrator == 2 else 0.0)
        self.admittance(node["o"], None, s * load)

        # Rz from the bus to the summing node, by its branch current
        rz = resistance(p, channel, f"rz{integrator}")
        self.matrix[:, node["x"], node["iz"]] += 1.0
        self.matrix[:, node["s"], node["iz"]] -= 1.0
        self.matrix[:, node["iz"], node["x"]] = 1.0
        self.matrix[:, node["iz"], node["s"]] = -1.0
        self.matrix[:, node["iz"], node["iz"]] = -rz
        self.add_noise(f"{channel}.rz{integrator}", [(node["iz"], 1.0)], 2.0 * self.four_kt * rz)

        # inverting opamp: vo = -A (vs - vos) - rout io, written divided by A
        omega1 = 2.0 * math.pi * gbw_at(p, code) / p.dc_gain
        omega2 = 2.0 * math.pi * p.pole2_hz
        inverse_gain = (1.0 + s / omega1) * (1.0 + s / omega2) / p.dc_gain
        self.matrix[:, node["o"], node["io"]] -= 1.0
        self.matrix[:, node["io"], node["o"]] = inverse_gain
        self.matrix[:, node["io"], node["s"]] = 1.0
        self.matrix[:, node["io"], node["io"]] = p.output_ohm * inverse_gain
        self.add_noise(f"{channel}.opamp{integrator}", [(node["io"], 1.0)],
                       np.full(self.freq.size, p.noise_v_rthz ** 2))

    def _lowpass(self, channel):
        at = lambda name: self.index(channel, name)
        total = self.resistor(channel, "ri_lp", at("s1"), None, source=True)
        self.input_total[channel] = total
        self.drive[at("s1"), CHANNELS.index(channel)] += 1.0 / total
        self.resistor(channel, "rq_lp", at("s1"), at("o1"))
        self.resistor(channel, "rw1_lp", at("s1"), at("o2"), sign=-1)
        self.resistor(channel, "rw2_lp", at("s2"), at("o1"))

    def _polyphase(self, channel):
        at = lambda name: self.index(channel, name)
        total = self.resistor(channel, "ri_pp", at("s1"), None, source=True)
        self.input_total[channel] = total
        self.drive[at("s1"), CHANNELS.index(channel)] += 1.0 / total
        self.resistor(channel, "rq_pp", at("s1"), at("o1"))
        self.resistor(channel, "rw1_pp", at("s1"), at("o2"), sign=-1)
        self.resistor(channel, "rw2_pp", at("s2"), at("o1"))

        # I takes +Q, Q takes -I (for rc_sign +1)
        other = CHANNELS[1 - CHANNELS.index(channel)]
        sign = self.parameters.rc_sign * (1 if channel == "i" else -1)
        self.resistor(channel, "rc1", at("s1"), self.index(other, "o1"), sign=sign)
        self.resistor(channel, "rc2", at("s2"), self.index(other, "o2"), sign=sign)

    # solutions

    def excitation(self, inputs):
        """Right-hand side for source phasors {'i': vi, 'q': vq}, the same or one a frequency."""
        sources = np.array([np.broadcast_to(np.asarray(inputs[channel], dtype=complex), self.freq.shape)
                            for channel in CHANNELS])
        return (self.drive @ sources).T

    def solve(self, rhs):
        """Every unknown at every frequency, for a right-hand side a frequency."""
        return np.linalg.solve(self.matrix, np.asarray(rhs, dtype=complex)[..., None])[..., 0]

    def outputs(self, inputs):
        """Channel outputs for input phasors {'i': vi, 'q': vq}."""
        solution = self.solve(self.excitation(inputs))
        return {channel: solution[:, self.index(channel, "o2")] for channel in CHANNELS}

    def pins(self, inputs, solution):
        """Differential voltage at each channel's input pins, behind the source resistance."""
        p = self.parameters
        result = {}
        for channel in CHANNELS:
            source = np.broadcast_to(np.asarray(inputs[channel], dtype=complex), self.freq.shape)
            current = (source - solution[:, self.index(channel, "s1")]) / self.input_total[channel]
            result[channel] = source - p.source_ohm * current
        return result

    def adjoint(self, channel):
        """Transfer from every unknown's row to the channel output, by the transposed system."""
        selector = np.zeros(self.matrix.shape[1], dtype=complex)
        selector[self.index(channel, "o2")] = 1.0
        rhs = np.broadcast_to(selector, (self.freq.size, selector.size))[..., None]
        return np.linalg.solve(np.swapaxes(self.matrix, 1, 2), rhs)[..., 0]


# responses

def transfer(parameters, mode, code=NOMINAL_CODE, q_phase_deg=-90.0, freq=SWEEP_HZ):
    """Differential outputs for I driven at 1 V and Q at 1 V with q_phase_deg against I."""
    network = _Network(parameters, mode, code, freq)
    return network.outputs({"i": 1.0, "q": np.exp(1j * math.radians(q_phase_deg))})


def image_per_channel(parameters, code=NOMINAL_CODE):
    positive = transfer(parameters, POLYPHASE, code, -90.0)
    negative = transfer(parameters, POLYPHASE, code, 90.0)
    return response.image_db(SWEEP_HZ, positive, negative, f_signal=CENTRE_TARGET_HZ)


def image_db(parameters, code=NOMINAL_CODE):
    return image_per_channel(parameters, code)[0]


def lp_f3db_per_channel(parameters, code=NOMINAL_CODE):
    outputs = transfer(parameters, LOWPASS, code)
    return {channel: response.lowpass_f3db(SWEEP_HZ, h) for channel, h in outputs.items()}


def lp_f3db_mhz(parameters, code=NOMINAL_CODE):
    return response.farthest(lp_f3db_per_channel(parameters, code), LOWPASS_TARGET_HZ)[1] / 1e6


def pp_centre_per_channel(parameters, code=NOMINAL_CODE):
    outputs = transfer(parameters, POLYPHASE, code)
    return {channel: response.passband_centre(SWEEP_HZ, h)[0] for channel, h in outputs.items()}


def pp_centre_mhz(parameters, code=NOMINAL_CODE):
    return response.farthest(pp_centre_per_channel(parameters, code), CENTRE_TARGET_HZ)[1] / 1e6


# offset

def threshold_sigma_v(coefficient, w_um, l_um, mult=1.0):
    """The kit's threshold mismatch of one instance, coefficient / sqrt(w l mult)."""
    return coefficient / math.sqrt(w_um * l_um * mult)


def resistor_sigma(body_coefficient, head_coefficient, w_um, l_um, units):
    """Relative sigma of equal res_high_po units in parallel, body and contact heads apart."""
    length = l_um + RES_LENGTH_ADD_UM
    body = RES_BODY_OHM_PER_UM * length
    body_sigma = body * body_coefficient / math.sqrt(w_um * length)
    head_sigma = RES_HEAD_OHM * head_coefficient / math.sqrt(w_um + RES_HEAD_WIDTH_ADD_UM)
    return math.hypot(body_sigma, head_sigma) / (body + RES_HEAD_OHM) / math.sqrt(units)


def input_offset_sigma_v(pair_v, cascode_v, load_v, degeneration, operating_point):
    """Differential input offset sigma of one opamp from the sigma of each side's group.

    A load's threshold and its degeneration move the load current by gm_eff (dVth + Vdeg dR/R)
    with gm_eff = gm / (1 + gm Rdeg). A cascode's threshold moves the pair's drain, and so its
    current by gds dVth. Both are referred to the input through the pair's gm.
    """
    op = operating_point
    for name in ("gm_pair", "gds_pair", "gm_load", "id_load", "v_deg"):
        if _number(name, op[name]) <= 0:
            raise ModelError(f"operating point {name} must be positive, got {op[name]!r}")
    r_deg = op["v_deg"] / op["id_load"]
    gm_load = op["gm_load"] / (1.0 + op["gm_load"] * r_deg)
    side = math.hypot(
        pair_v,
        cascode_v * op["gds_pair"] / op["gm_pair"],
        load_v * gm_load / op["gm_pair"],
        op["v_deg"] * degeneration * gm_load / op["gm_pair"],
    )
    return math.sqrt(2.0) * side


def offset_gains(parameters):
    """DC gain from each opamp's input offset to each channel's output, lowpass mode."""
    network = _Network(parameters, LOWPASS, parameters.code_ref, np.zeros(1))
    gains = {}
    for opamp in OPAMPS:
        rhs = np.zeros(network.matrix.shape[1], dtype=complex)
        rhs[network.index(opamp[0], f"io{opamp[1]}")] = 1.0
        solution = np.linalg.solve(network.matrix[0], rhs).real
        gains[opamp] = {channel: float(solution[network.index(channel, "o2")]) for channel in CHANNELS}
    return gains


def offset_per_channel_mv(parameters):
    """Three-sigma differential output offset of each channel."""
    gains = offset_gains(parameters)
    return {channel: 3e3 * parameters.offset_sigma_v * math.sqrt(sum(gains[opamp][channel] ** 2 for opamp in OPAMPS))
            for channel in CHANNELS}


def offset_mv(parameters):
    return max(offset_per_channel_mv(parameters).values())


def drawn_offset_mv(parameters):
    """Output offset of each channel from the drawn opamp offsets."""
    gains = offset_gains(parameters)
    return {channel: 1e3 * sum(gains[opamp][channel] * parameters.offsets_v.get(opamp, 0.0) for opamp in OPAMPS)
            for channel in CHANNELS}


# noise

def noise_contributions(parameters, code=NOMINAL_CODE, channel="i"):
    """Input-referred rms noise of every source (V), integrated as ngspice's inoise_total does."""
    if channel not in CHANNELS:
        raise ModelError(f"channel must be one of {CHANNELS}, got {channel!r}")
    network = _Network(parameters, LOWPASS, code, NOISE_HZ)
    drive = {name: (1.0 if name == channel else 0.0) for name in CHANNELS}
    gain_squared = np.abs(network.outputs(drive)[channel]) ** 2
    adjoint = network.adjoint(channel)

    contributions = {}
    for name, terms, psd in network.noise:
        gain = sum(weight * adjoint[:, row] for row, weight in terms)
        density = np.abs(gain) ** 2 * psd
        if np.any(density > 0):
            contributions[name] = math.sqrt(_ngspice_integral(NOISE_HZ, density, gain_squared))
    return contributions


def input_noise_uv(parameters, code=NOMINAL_CODE):
    contributions = noise_contributions(parameters, code)
    return 1e6 * math.sqrt(sum(value ** 2 for value in contributions.values()))


def _ngspice_integral(freq, output_density, gain_squared):
    # ngspice fits a power law to each source's output density over a step and refers the whole
    # step to the input with the gain at its upper end, so the slope is the output's, not the
    # input-referred one. We do the same, so the figure compares with the noise bench.
    ln_freq = np.log(np.maximum(freq, N_MINLOG))
    ln_density = np.log(np.maximum(output_density, N_MINLOG))
    inverse_gain = 1.0 / np.maximum(gain_squared, N_MINGAIN)
    total = 0.0
    for step in range(1, freq.size):
        upper = output_density[step] * inverse_gain[step]
        exponent = (ln_density[step] - ln_density[step - 1]) / (ln_freq[step] - ln_freq[step - 1])
        if abs(exponent) < N_INTFTHRESH:
            total += upper * (freq[step] - freq[step - 1])
            continue
        scale = math.exp(math.log(max(upper, N_MINLOG)) - exponent * ln_freq[step])
        exponent += 1.0
        if abs(exponent) < N_INTUSELOG:
            total += scale * (ln_freq[step] - ln_freq[step - 1])
        else:
            total += scale * (math.exp(exponent * ln_freq[step]) - math.exp(exponent * ln_freq[step - 1])) / exponent
    return total


# two-tone intermodulation

# the polyphase passband, 1 MHz wide about its centre
PP_BANDWIDTH_HZ = 1.0e6


@dataclass(frozen=True)
class TonePlan:
    """Two tones of equal source amplitude and the third-order products read from them.

    A tone's frequency is signed: a positive one drives Q a quarter cycle behind I, a negative one
    a quarter cycle ahead. A product (m1, m2) lies at m1 f1 + m2 f2.
    """
    name: str
    mode: str
    f1_hz: float
    f2_hz: float
    products: tuple


TONE_PLANS = (
    TonePlan("inband_pp", POLYPHASE, 1.9e6, 2.1e6, ((2, -1), (-1, 2))),
    TonePlan("inband_lp", LOWPASS, 1.9e6, 2.1e6, ((2, -1), (-1, 2))),
    # blockers on the image side, so that 2 f1 - f2 lands at +2 MHz in the passband
    TonePlan("outband_pp", POLYPHASE, -10e6, -22e6, ((2, -1),)),
    TonePlan("outband_lp", LOWPASS, 10e6, 22e6, ((2, -1),)),
)
THIRD_ORDER = ((2, -1), (-1, 2))


def tone_plan(name):
    for plan in TONE_PLANS:
        if plan.name == name:
            return plan
    raise ModelError(f"no tone plan {name!r}; the plans are {', '.join(plan.name for plan in TONE_PLANS)}")


def in_passband(mode, freq_hz):
    if mode == LOWPASS:
        return 0 < abs(freq_hz) <= LOWPASS_TARGET_HZ
    if mode == POLYPHASE:
        return abs(freq_hz - CENTRE_TARGET_HZ) <= PP_BANDWIDTH_HZ / 2
    raise ModelError(f"mode must be {LOWPASS!r} or {POLYPHASE!r}, got {mode!r}")


def im3_frequency(plan, product):
    """Signed frequency of a third-order product, refused unless it lies in the passband.

    A product outside the passband is attenuated by the filter after it is made, so it would
    read as a far better intercept than the one that a wanted signal meets.
    """
    if product not in THIRD_ORDER:
        raise ModelError(f"product {product!r} is not a third-order intermodulation product {THIRD_ORDER}")
    if plan.mode not in (LOWPASS, POLYPHASE):
        raise ModelError(f"mode must be {LOWPASS!r} or {POLYPHASE!r}, got {plan.mode!r}")
    if plan.f1_hz == plan.f2_hz or plan.f1_hz == 0 or plan.f2_hz == 0:
        raise ModelError(f"tone plan {plan.name}: the tones must differ and lie off DC")
    freq = product[0] * plan.f1_hz + product[1] * plan.f2_hz
    if not in_passband(plan.mode, freq):
        raise ModelError(
            f"tone plan {plan.name}: the product {product} lies at {freq / 1e6:+.3f} MHz, outside the"
            f" {plan.mode} passband"
        )
    return freq


def quadrature_inputs(freq_hz):
    """Source phasors of a tone at a signed frequency: Q lags I for a positive one."""
    return {"i": 1.0 + 0j, "q": complex(np.exp(-0.5j * math.pi * np.sign(freq_hz)))}


def _signed(phasor, freq_hz):
    # A real signal Re(a exp(j |w| t)) is Re(conj(a) exp(j w t)) at a negative w.
    return phasor if freq_hz > 0 else np.conj(phasor)


def intermodulation(parameters, plan, code=NOMINAL_CODE):
    """Pin tones, output products and pin-to-output gain of each product, for 1 V at each source.

    The opamp's input pair carries the cubic term of its tanh, -vd^3 / (3 pair_scale_v^2), which
    acts as a source in series with its input. The network is solved at f1 and f2, the cube's
    part at the product's frequency is formed at every opamp input, and the network is solved
    again there with those sources. Results are per channel: pin amplitudes at f1 and f2, and per
    product its frequency, output amplitude and the gain from the pins at that frequency.
    """
    products = {product: im3_frequency(plan, product) for product in plan.products}
    tones = (plan.f1_hz, plan.f2_hz)
    network = _Network(parameters, plan.mode, code, np.abs(tones))
    sources = [quadrature_inputs(freq) for freq in tones]
    inputs = {channel: np.array([source[channel] for source in sources]) for channel in CHANNELS}
    solution = network.solve(network.excitation(inputs))
    pins = network.pins(inputs, solution)
    signed = [_signed(solution[k], tones[k]) for k in range(2)]

    result = {channel: {"pin1": abs(pins[channel][0]), "pin2": abs(pins[channel][1]), "products": {}}
              for channel in CHANNELS}
    for product, freq in products.items():
        first, second = (signed[0], signed[1]) if product == (2, -1) else (signed[1], signed[0])
        cube = 0.75 * first ** 2 * np.conj(second)

        # the products as sources at each opamp input
        at_product = _Network(parameters, plan.mode, code, np.array([abs(freq)]))
        rhs = np.zeros((1, at_product.matrix.shape[1]), dtype=complex)
        for opamp in OPAMPS:
            channel, integrator = opamp[0], opamp[1]
            term = cube[network.index(channel, f"s{integrator}")] / (3.0 * parameters.pair_scale_v ** 2)
            rhs[0, at_product.index(channel, f"io{integrator}")] = _signed(term, freq)
        response_im3 = at_product.solve(rhs)

        # the gain from the pins that a wanted tone at the product's frequency meets
        wanted = quadrature_inputs(freq)
        linear = at_product.solve(at_product.excitation(wanted))
        wanted_pins = at_product.pins(wanted, linear)
        for channel in CHANNELS:
            row = at_product.index(channel, "o2")
            result[channel]["products"][product] = {
                "freq_hz": freq,
                "output": abs(response_im3[0, row]),
                "gain": abs(linear[0, row] / wanted_pins[channel][0]),
            }
    return result


def iip3_per_channel(parameters, plan, code=NOMINAL_CODE):
    """Input intercept of each channel, the worse of its products, per tone in V peak at the pins.

    The product is referred to the pins by the gain at its own frequency, and the intercept is
    where it would equal the tones: sqrt(a1^2 a2 / im3) for 2 f1 - f2.
    """
    result = intermodulation(parameters, plan, code)
    intercepts = {}
    for channel, figures in result.items():
        values = []
        for product, item in figures["products"].items():
            near, far = (figures["pin1"], figures["pin2"]) if product == (2, -1) else (figures["pin2"], figures["pin1"])
            referred = item["output"] / item["gain"]
            if not referred > 0:
                raise ModelError(f"tone plan {plan.name}: the product {product} vanishes on {channel.upper()}")
            values.append(math.sqrt(near ** 2 * far / referred))
        intercepts[channel] = min(values)
    return intercepts


def dbv_rms(peak_v):
    return 20.0 * math.log10(peak_v / math.sqrt(2.0))


def iip3_dbv(parameters, plan, code=NOMINAL_CODE):
    """The worse channel's intercept in dBV rms per tone at the pins."""
    return dbv_rms(min(iip3_per_channel(parameters, plan, code).values()))


# trim

def lag_deg(parameters, code):
    """Mean lowpass lag of outI and outQ behind their inputs at 7.5 MHz, as the tester measures it."""
    outputs = transfer(parameters, LOWPASS, code, -90.0, np.array([LOWPASS_TARGET_HZ]))
    inputs = {"i": 1.0, "q": np.exp(-0.5j * math.pi)}
    lags = []
    for channel in CHANNELS:
        lag = math.degrees(-np.angle(outputs[channel][0] / inputs[channel])) % 360.0
        lags.append(lag - 360.0 if lag > 270.0 else lag)
    return sum(lags) / len(lags)


def trim(parameters):
    return search(lambda code: lag_deg(parameters, code), bits=len(parameters.bit_units))


def figures(parameters, code=NOMINAL_CODE):
    worst, image = image_per_channel(parameters, code)
    corners = lp_f3db_per_channel(parameters, code)
    centres = pp_centre_per_channel(parameters, code)
    offsets = offset_per_channel_mv(parameters)
    result = {
        "image_db": worst,
        "image_i_db": image["i"],
        "image_q_db": image["q"],
        "lp_f3db_mhz": response.farthest(corners, LOWPASS_TARGET_HZ)[1] / 1e6,
        "pp_centre_mhz": response.farthest(centres, CENTRE_TARGET_HZ)[1] / 1e6,
        "offset_mv": max(offsets.values()),
        "input_noise_uv": input_noise_uv(parameters, code),
    }
    for channel in CHANNELS:
        result[f"lp_f3db_{channel}_mhz"] = corners[channel] / 1e6
        result[f"pp_centre_{channel}_mhz"] = centres[channel] / 1e6
        result[f"offset_{channel}_mv"] = offsets[channel]
    return result


# mismatch

def draw_mismatch(parameters, seed):
    """A copy with every resistor, capacitor plate and opamp offset drawn once, both sides."""
    rng = np.random.default_rng(seed)
    spread = dict(parameters.spread)

    for channel in CHANNELS:
        for element, (name, _, count) in RESISTORS.items():
            drawn = count * getattr(parameters, name)
            length = unit_length_um(parameters, element)
            body = (drawn - RES_HEAD_OHM) / drawn
            sigma = body * RES_HIGH_PO_MISMATCH / math.sqrt(RES_WIDTH_UM * length)

            # parallel instances of both sides; the half circuit sees their mean conductance
            conductance = np.mean(1.0 / (1.0 + sigma * rng.standard_normal(2 * count)))
            key = f"{channel}.{element}"
            spread[key] = spread.get(key, 1.0) / conductance

        for integrator in INTEGRATORS:
            plates = [(f"cf{integrator}_fixed", CAP_FIXED_PLATES, CAP_FIXED_SIDE_UM)]
            plates += [(f"cf{integrator}_bit{bit}", units, CAP_UNIT_SIDE_UM)
                       for bit, units in enumerate(parameters.bit_units)]
            for element, count, side in plates:
                if count == 0:
                    continue
                sigma = CAP_MIM_MISMATCH / (side + CAP_MIM_EDGE_UM)
                key = f"{channel}.{element}"
                spread[key] = spread.get(key, 1.0) * np.mean(1.0 + sigma * rng.standard_normal(2 * count))

    offsets = {opamp: parameters.offset_sigma_v * rng.standard_normal() for opamp in OPAMPS}
    return replace(parameters, spread={key: float(value) for key, value in spread.items()},
                   offsets_v={key: float(value) for key, value in offsets.items()})


# helpers

def _element_keys(bits):
    names = list(RESISTORS)
    for integrator in INTEGRATORS:
        names.append(f"cf{integrator}_fixed")
        names += [f"cf{integrator}_bit{bit}" for bit in range(bits)]
    return [f"{channel}.{name}" for channel in CHANNELS for name in names]


def _spread(parameters, channel, element):
    return parameters.spread.get(f"{channel}.{element}", 1.0)


def _bits(parameters, code):
    return [(code >> bit) & 1 for bit in range(len(parameters.bit_units))]


def _check_code(parameters, code):
    top = 2 ** len(parameters.bit_units) - 1
    if not _whole(code) or not 0 <= code <= top:
        raise ModelError(f"code must be a whole number from 0 to {top}, got {code!r}")


def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _sequence(name, value):
    if isinstance(value, (str, bytes, Mapping)) or not isinstance(value, Sequence):
        raise ModelError(f"parameter {name} must be a list with one entry a bit, got {value!r}")
    return tuple(value)


def _number(name, value):
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"parameter {name} must be a finite number, got {value!r}")
    return float(value)
