# ----------------------------------------------------------------------------
# startup.py   bias start-up time after the supply ramp
# ----------------------------------------------------------------------------

import argparse

import numpy as np

from .wrdata import MeasureError, figure_name, print_figure, read_table, run_command


# ---- settling of one waveform --------------------------------------------------

def settling_time(time, values, band=0.05):
    """Last time the waveform leaves a band of +-band*|final| around its final value."""
    final = values[-1]
    tolerance = band * abs(final)
    deviation = values - final
    outside = np.nonzero(np.abs(deviation) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])

    last = outside[-1]
    edge = np.sign(deviation[last]) * tolerance
    step = deviation[last] - deviation[last + 1]
    fraction = (deviation[last] - edge) / step if step != 0 else 1.0
    return float(time[last] + fraction * (time[last + 1] - time[last]))


# ---- start-up figure ------------------------------------------------------------

def startup(table, ramp_us, vdd, current, design, ignore=(), band=0.05):
    """Figures in microseconds, keyed by name, and a note for a bias that did not start."""
    if ramp_us <= 0 or vdd <= 0:
        raise MeasureError(f"ramp ({ramp_us} us) and supply ({vdd} V) must be positive")
    if design == 0:
        raise MeasureError("the design value of the current column must not be zero")

    time_us = table.scale * 1e6
    t_162 = ramp_us * 1.62 / vdd
    t_end = float(time_us[-1])
    if t_end <= t_162:
        raise MeasureError(f"{table.path}: the run ends at {t_end:g} us, "
                           f"before the supply reaches 1.62 V at {t_162:g} us")

    current_index = table.index(current)
    skipped = {0} | {table.index(name) for name in ignore}
    if current_index in skipped:
        raise MeasureError(f"the current column {current!r} is also ignored")
    columns = [i for i in range(len(table.names)) if i not in skipped]

    figures = {}
    settled = []
    for i in columns:
        t_settled = settling_time(time_us, table.data[:, i], band)
        figures[f"settle_{figure_name(table.names[i])}_us"] = t_settled
        settled.append(t_settled)

    note = None
    ratio = table.data[-1, current_index] / design
    if ratio < 0.5:
        note = (f"bias did not start: final {table.names[current_index]} is {ratio * 100:.1f} percent "
                "of its design value, so the whole window after 1.62 V counts")
        figures["startup_us"] = t_end - t_162
    else:
        figures["startup_us"] = max(0.0, max(settled) - t_162)
    return figures, note


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python -m lnameas.startup",
        description="Start-up time of the bias after the supply ramp passes 1.62 V. "
                    "Settling times are printed from the start of the run.")
    parser.add_argument("file", help="wrdata table: time, then the bias columns")
    parser.add_argument("--ramp-us", type=float, required=True, help="supply ramp time in us")
    parser.add_argument("--vdd", type=float, required=True, help="final supply in V")
    parser.add_argument("--current", required=True,
                        help="column of the beta multiplier's branch current (or its resistor voltage)")
    parser.add_argument("--design", type=float, required=True, help="design value of that column")
    parser.add_argument("--ignore", action="append", default=[], metavar="NAME",
                        help="column left out, such as the supply itself (repeatable)")
    parser.add_argument("--band", type=float, default=0.05, help="settling band, share of final value")
    options = parser.parse_args(argv)

    table = read_table(options.file)
    figures, note = startup(table, options.ramp_us, options.vdd, options.current,
                            options.design, options.ignore, options.band)
    if note:
        print(note)
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    raise SystemExit(run_command(main))
