"""Exceptions raised by the measurements, the trim search and the simulator wrapper."""


class MeasurementError(ValueError):
    """Data cannot give the requested figure."""


class CaptureError(MeasurementError):
    """A transient capture is unfit for a tone measurement."""


class TrimError(RuntimeError):
    """The trim search cannot give a trustworthy code."""


class SimulationError(RuntimeError):
    """ngspice failed or reported a problem in its log."""


class NetlistError(ValueError):
    """A netlist, model or configuration file cannot be read or rewritten as asked."""
