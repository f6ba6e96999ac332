# ----------------------------------------------------------------------------
# tone.py   tone gain and range settling of the transient
# ----------------------------------------------------------------------------

import argparse
import math

import numpy as np

from .wrdata import MeasureError, print_all, read_table, run_command

POINTS_PER_PERIOD = 64
SETTLE_PERIODS = 10
SETTLE_BAND_DB = 0.5


# ---- fundamental on a uniform grid ----------------------------------------------

def fundamental(time, values, freq, start, stop):
    """Phasor (peak) at freq over the whole periods that fit between start and stop."""
    periods = math.floor((stop - start) * freq + 1e-6)
    if periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period at {freq:g} Hz")
    if start < time[0] or start + periods / freq > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")

    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * freq)
    samples = np.interp(grid, time, values)
    return 2.0 / count * np.sum(samples * np.exp(-2j * math.pi * freq * grid))


def load_power(table, columns, freq, start, stop):
    """P_L = 0.5 Re(V conj(I)) summed over both outputs, currents positive into the load."""
    time = table.scale
    total = 0.0
    for voltage, current in ((columns["voutp"], columns["ioutp"]), (columns["voutn"], columns["ioutn"])):
        v = fundamental(time, table.column(voltage), freq, start, stop)
        i = fundamental(time, table.column(current), freq, start, stop)
        total += 0.5 * (v * np.conj(i)).real
    return total


def gain_db(table, columns, freq, start, stop, source_dbm):
    power = load_power(table, columns, freq, start, stop)
    if not power > 0:
        raise MeasureError(f"load power {power:.4g} W in {start:g} to {stop:g} s is not positive; "
                           "the load currents must be positive into the load")
    available = 1e-3 * 10 ** (source_dbm / 10)
    return 10 * math.log10(power / available)


# ---- settling after a range change ---------------------------------------------

def settling_time(time, values, freq, edge, end):
    """Time from edge until the amplitude, in sliding windows of ten periods, stays
    within 0.5 dB of its value in the last window before end. Each window is read
    at its end, so a clean step reads about ten periods."""
    period = 1.0 / freq
    before = SETTLE_PERIODS * period
    if edge - before < time[0]:
        raise MeasureError(f"edge at {edge:g} s is less than {SETTLE_PERIODS} periods into the run")
    if end - edge < before:
        raise MeasureError(f"segment after the edge at {edge:g} s is shorter than {SETTLE_PERIODS} periods")

    periods = math.floor((end - edge) * freq + 1e-6)
    count = (periods + SETTLE_PERIODS) * POINTS_PER_PERIOD
    grid = edge - before + np.arange(count) / (POINTS_PER_PERIOD * freq)
    products = np.interp(grid, time, values) * np.exp(-2j * math.pi * freq * grid)
    sums = np.concatenate(([0], np.cumsum(products)))
    width = SETTLE_PERIODS * POINTS_PER_PERIOD
    ends = np.arange(1, periods + 1) * POINTS_PER_PERIOD + width
    amplitude = np.abs(sums[ends] - sums[ends - width]) * 2.0 / width

    final = abs(fundamental(time, values, freq, end - before, end))
    if final == 0:
        raise MeasureError(f"no output at {freq:g} Hz before {end:g} s")
    error_db = np.abs(20 * np.log10(np.maximum(amplitude, 1e-300) / final))
    outside = np.nonzero(error_db > SETTLE_BAND_DB)[0]
    if len(outside) == 0:
        return period
    if outside[-1] == len(amplitude) - 1:
        return end - edge
    return (outside[-1] + 2) * period


# ---- whole measurement ------------------------------------------------------------

def check_timing(table, freq, hg_window, lg_window, edges, settle_limit, gsel):
    start, stop = table.scale[0], table.scale[-1]
    if list(edges) != sorted(edges):
        raise MeasureError("edges must be given in time order")
    for edge in edges:
        if not start < edge < stop:
            raise MeasureError(f"edge at {edge:g} s lies outside the run ({start:g} to {stop:g} s)")

    level = 0.5 * (gsel.min() + gsel.max())
    crossings = np.nonzero(np.diff(np.sign(gsel - level)) != 0)[0]
    crossing_times = table.scale[crossings]
    for edge in edges:
        if len(crossing_times) == 0 or np.min(np.abs(crossing_times - edge)) > 1e-9:
            raise MeasureError(f"GSEL does not change within 1 ns of the edge at {edge:g} s")

    for label, (first, last), high in (("high-gain", hg_window, True), ("low-gain", lg_window, False)):
        if not first < last:
            raise MeasureError(f"{label} window {first:g} to {last:g} s is empty")
        if (last - first) * freq < SETTLE_PERIODS:
            raise MeasureError(f"{label} window holds fewer than {SETTLE_PERIODS} periods")
        if any(first < edge < last for edge in edges):
            raise MeasureError(f"{label} window {first:g} to {last:g} s contains a GSEL edge")
        earlier = [edge for edge in edges if edge <= first]
        if earlier and first - earlier[-1] < settle_limit * (1 - 1e-9):
            raise MeasureError(f"{label} window starts {(first - earlier[-1]) * 1e9:.1f} ns after an edge, "
                               f"inside the settling limit of {settle_limit * 1e9:.1f} ns")
        inside = (table.scale >= first) & (table.scale <= last)
        if not inside.any():
            raise MeasureError(f"{label} window {first:g} to {last:g} s holds no point of the run")
        if (gsel[inside].mean() > level) != high:
            raise MeasureError(f"GSEL is {'low' if high else 'high'} in the {label} window")


def tone(table, columns, freq, source_dbm, hg_window, lg_window, edges, settle_limit, after=None):
    """Figures keyed by name, and the reasons why no gain is given, if any."""
    if freq <= 0 or settle_limit <= 0:
        raise MeasureError("frequency and settling limit must be positive")
    check_timing(table, freq, hg_window, lg_window, edges, settle_limit, table.column(columns["gsel"]))

    time = table.scale
    output = table.column(columns["voutp"]) - table.column(columns["voutn"])
    figures = {}
    reasons = []
    for number, edge in enumerate(edges, start=1):
        end = edges[number] if number < len(edges) else time[-1]
        settle = settling_time(time, output, freq, edge, end)
        figures[f"settle_ns_edge{number}"] = settle * 1e9
        if settle > settle_limit:
            reasons.append(f"output settles {settle * 1e9:.1f} ns after edge {number}, "
                           f"over the limit of {settle_limit * 1e9:.1f} ns, so no gain is given")

    since = edges[0] - 100e-9 if after is None else after
    vcas = table.column(columns["vcas"])[time >= since]
    if len(vcas) == 0:
        raise MeasureError(f"no VCAS point after {since:g} s")
    figures["vcas_min_v"] = float(vcas.min())

    if not reasons:
        high = gain_db(table, columns, freq, *hg_window, source_dbm)
        low = gain_db(table, columns, freq, *lg_window, source_dbm)
        figures = {"gain_hg_db": high, "gain_lg_db": low, "step_db": high - low, **figures}
    return figures, reasons


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python -m lnameas.tone",
        description="Gain in each range of a transient with a tone, the step between them, "
                    "the least VCAS and the output settling after each GSEL edge.")
    parser.add_argument("file", help="wrdata table of the transient")
    parser.add_argument("--freq", type=float, default=2.44e9, help="tone frequency in Hz")
    parser.add_argument("--source-dbm", type=float, default=-40.0, help="available source power")
    parser.add_argument("--hg-window", type=float, nargs=2, required=True, metavar=("T0", "T1"))
    parser.add_argument("--lg-window", type=float, nargs=2, required=True, metavar=("T2", "T3"))
    parser.add_argument("--edges", type=float, nargs="+", required=True, metavar="E",
                        help="times of the GSEL edges in s")
    parser.add_argument("--settle-limit", type=float, required=True,
                        help="settling allowed after an edge before a window starts, in s")
    parser.add_argument("--after", type=float, help="start of the VCAS minimum search in s")
    parser.add_argument("--voutp", default="outp", help="column of the OUTP voltage")
    parser.add_argument("--voutn", default="outn", help="column of the OUTN voltage")
    parser.add_argument("--ioutp", default="i(vloadp)", help="column of the current into the load at OUTP")
    parser.add_argument("--ioutn", default="i(vloadn)", help="column of the current into the load at OUTN")
    parser.add_argument("--vcas", default="vcas", help="column of VCAS")
    parser.add_argument("--gsel", default="gsel", help="column of GSEL")
    options = parser.parse_args(argv)

    columns = {key: getattr(options, key) for key in ("voutp", "voutn", "ioutp", "ioutn", "vcas", "gsel")}
    table = read_table(options.file)
    figures, reasons = tone(table, columns, options.freq, options.source_dbm, tuple(options.hg_window),
                            tuple(options.lg_window), options.edges, options.settle_limit, options.after)
    for reason in reasons:
        print(reason)
    print_all(figures)


if __name__ == "__main__":
    raise SystemExit(run_command(main))
