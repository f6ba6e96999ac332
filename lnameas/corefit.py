# ----------------------------------------------------------------------------
# corefit.py   model parameters of the LNA core from block runs
# ----------------------------------------------------------------------------
#
# The core is driven at one frequency from each signal port in turn (GIN, SRC,
# DRN, OUTP, OUTN), the other ports held at AC ground, and the current into
# every port and the voltage of M1's gate are read. The elements of the
# model's input network, the input device and the cascode follow in closed
# form, as below.

import math
import numpy as np

from .wrdata import MeasureError

PORTS = ("gin", "src", "drn", "outp", "outn")

# least values taken as zero; anything below them is an extraction fault
FLOOR = {"capacitance": -1e-15, "conductance": -1e-5, "time": -0.5e-12}


class ExtractError(MeasureError):
    pass


def _finite(name, value):
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ExtractError(f"{name} is not a number ({value})")
    return value


def _clip(name, value, kind):
    """Small negative values of a parasitic read as zero; larger ones are an error."""
    if value < 0:
        if value < FLOOR[kind]:
            raise ExtractError(f"{name} = {value:.4g} is negative")
        return 0.0
    return value


def _measured(drives, drive, port):
    try:
        return _finite(f"{port} with {drive} driven", complex(drives[drive][port]))
    except KeyError:
        raise ExtractError(f"no {port} reading with {drive} driven") from None


# ---- one range ------------------------------------------------------------------

def range_parameters(frequency, drives, drain_noise):
    """Elements of one range from the port currents and gate voltage of each drive,
    and the noise density (A^2/Hz) of the current into DRN with GIN and SRC grounded."""
    if not frequency > 0:
        raise ExtractError(f"frequency {frequency} is not positive")
    if not (math.isfinite(drain_noise) and drain_noise >= 0):
        raise ExtractError(f"drain noise {drain_noise} is not a density")
    omega = 2 * math.pi * frequency

    def y(drive, port):
        return _measured(drives, drive, port)

    gate_in = y("gin", "gate")
    gate_src = y("src", "gate")
    if abs(gate_src) == 0 or abs(gate_in) == 0:
        raise ExtractError("the gate does not move with GIN or SRC driven")

    # feedthrough and DC block
    cfb = -y("drn", "gin").imag / omega
    y_block = -y("src", "gin") / gate_src
    y_input = y("gin", "gin") - y_block * (1 - gate_in) - 1j * omega * cfb

    # gate node: KCL with GIN driven, then with SRC driven
    matrix = np.array([[-gate_in, -gate_in], [1 - gate_src, -gate_src]])
    target = np.array([-y_block * (1 - gate_in), y_block * gate_src])
    y_gs, y_gate = np.linalg.solve(matrix, target)

    # input device
    channel = -y("gin", "src") - y_gs * gate_in
    gm = channel / gate_in
    y_source = y("src", "src") - y_gs * (1 - gate_src) + gm * (gate_src - 1)

    # cascode and steering
    transfer = (y("gin", "drn") + 1j * omega * cfb) / channel
    tau = math.tan(-np.angle(transfer)) / omega
    share = abs(transfer) * math.sqrt(1 + (omega * tau) ** 2)
    y_drain = y("drn", "drn")

    # tuning capacitor
    ct = -(y("outp", "outn") + y("outn", "outp")).imag / (2 * omega)
    gt = -(y("outp", "outn") + y("outn", "outp")).real / 2
    cpo = (y("outp", "outp") + y("outp", "outn")).imag / omega
    cno = (y("outn", "outn") + y("outn", "outp")).imag / omega

    parameters = {
        "cb":    _clip("cb", y_block.imag / omega, "capacitance"),
        "cin":   _clip("cin", y_input.imag / omega, "capacitance"),
        "cfb":   _clip("cfb", cfb, "capacitance"),
        "cgs":   _clip("cgs", y_gs.imag / omega, "capacitance"),
        "ggs":   _clip("ggs", y_gs.real, "conductance"),
        "cg":    _clip("cg", y_gate.imag / omega, "capacitance"),
        "gg":    _clip("gg", y_gate.real, "conductance"),
        "csb":   _clip("csb", y_source.imag / omega, "capacitance"),
        "gm":    abs(gm),
        "gmb":   _clip("gmb", y_source.real, "conductance"),
        "share": share,
        "tau":   _clip("tau", tau, "time"),
        "cd":    _clip("cd", y_drain.imag / omega - cfb, "capacitance"),
        "gd":    _clip("gd", y_drain.real, "conductance"),
        "ct":    _clip("ct", ct, "capacitance"),
        "gt":    _clip("gt", gt, "conductance"),
        "cpo":   _clip("cpo", cpo, "capacitance"),
        "cno":   _clip("cno", cno, "capacitance"),
        "sid":   drain_noise / abs(transfer) ** 2,
    }
    for name in ("cb", "cgs", "gm"):
        if not parameters[name] > 0:
            raise ExtractError(f"{name} = {parameters[name]:.4g} must be positive")
    if abs(np.angle(gm, deg=True)) > 30:
        raise ExtractError(f"gm {gm:.4g} is far from a transconductance (phase "
                           f"{np.angle(gm, deg=True):.1f} degrees)")
    return parameters


# ---- nonlinearity ---------------------------------------------------------------

def _transient(time, first, second, names, start):
    """Two waveforms of one run as arrays, checked, and the fit window from START."""
    time, first, second = (np.asarray(values, dtype=float) for values in (time, first, second))
    if time.ndim != 1 or time.shape != first.shape or time.shape != second.shape:
        raise ExtractError(f"time, {names[0]} and {names[1]} must be rows of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ExtractError(f"time, {names[0]} or {names[1]} is not a number")
    if np.any(np.diff(time) <= 0):
        raise ExtractError("time does not increase")
    window = time >= start
    if np.count_nonzero(window) < 50:
        raise ExtractError(f"{np.count_nonzero(window)} points from {start:g} s, need 50")
    return time, first, second, window


def nonlinearity(time, gate, current, start, bias_tolerance=1e-3):
    """k2 and k3 of i = g1 (v + k2 v^2 + k3 v^3) about the bias, the gate's value at
    the first point, by least squares over the run from START. A term in dv/dt takes
    up the capacitive current. The window must hold whole periods of the drive, and
    its mean gate voltage must lie within BIAS_TOLERANCE of the bias."""
    time, gate, current, window = _transient(time, gate, current, ("gate voltage", "current"), start)

    swing = gate - gate[0]
    if np.ptp(swing[window]) == 0:
        raise ExtractError("the gate does not move")

    # The cubic of a real device changes with the gate voltage, so a window
    # that sits off the bias gives the k3 of another operating point.
    inside, instants = swing[window], time[window]
    offset = np.sum(np.diff(instants) * (inside[1:] + inside[:-1]) / 2) / (instants[-1] - instants[0])
    if abs(offset) > bias_tolerance:
        raise ExtractError(f"the mean gate voltage in the window is {offset * 1e3:+.2f} mV from the "
                           f"bias, more than {bias_tolerance * 1e3:g} mV, so the fit would not be "
                           "taken at the bias")

    basis = np.column_stack([np.ones_like(swing), swing, swing ** 2, swing ** 3,
                             np.gradient(swing, time)])[window]
    # columns scaled to one, since dv/dt is some twelve decades above v^3
    norms = np.linalg.norm(basis, axis=0)
    solution, *_ = np.linalg.lstsq(basis / norms, current[window], rcond=None)
    _, g1, g2, g3, _ = solution / norms
    if not g1 > 0:
        raise ExtractError(f"small-signal transconductance {g1:.4g} is not positive")
    return g2 / g1, g3 / g1


def cascode_curve(time, drain, cascode, start):
    """kc2 and kc3 of the cascode node's curve, -v gmc = u + kc2 u^2 + kc3 u^3, where u
    is the current into DRN and v the cascode node's voltage, both about the bias at
    the first point, by least squares over the run from START. A term in du/dt
    takes up the node's capacitive current."""
    time, drain, cascode, window = _transient(time, drain, cascode, ("drain current", "cascode voltage"), start)

    current = drain - drain[0]
    if np.ptp(current[window]) == 0:
        raise ExtractError("the drain current does not move")
    basis = np.column_stack([np.ones_like(current), current, current ** 2, current ** 3,
                             np.gradient(current, time)])[window]
    norms = np.linalg.norm(basis, axis=0)
    solution, *_ = np.linalg.lstsq(basis / norms, (cascode - cascode[0])[window], rcond=None)
    _, r1, r2, r3, _ = solution / norms
    if not r1 < 0:
        raise ExtractError(f"the cascode node rises with the drain current ({r1:+.4g} ohm), "
                           "so the cascode does not conduct")
    return r2 / r1, r3 / r1


# ---- model card -----------------------------------------------------------------

SHARED = ("cb", "csb", "ct", "gt", "cpo", "cno")
RANGED = ("cin", "cfb", "cgs", "ggs", "cg", "gg", "gm", "gmb", "sid", "share", "tau", "cd", "gd")


def model_card(name, high, low, curves, idd_high, idd_low):
    """A .model line of lna_core_va: the passive elements from the high-gain range,
    the input device, cascode and output of each range, and the curves (k2, k3,
    kc2, kc3) from high gain."""
    values = {key: high[key] for key in SHARED}
    for key in RANGED:
        values[f"{key}_hg"] = high[key]
        values[f"{key}_lg"] = low[key]
    values.update(curves)
    values.update(idd_hg=idd_high, idd_lg=idd_low)
    for key, value in values.items():
        if not math.isfinite(value):
            raise ExtractError(f"{key} is not a number ({value})")
    lines = [f".model {name} lna_core_va"]
    lines += [f"+ {key:<9} = {value:.6e}" for key, value in values.items()]
    return "\n".join(lines) + "\n"
