# ----------------------------------------------------------------------------
# thresholds.py   input thresholds of GSEL from DC sweeps
# ----------------------------------------------------------------------------

import argparse

import numpy as np

from .wrdata import MeasureError, print_all, read_table, run_command

SPAN_SLACK     = 0.01
END_POINTS     = 5
END_TOLERANCE  = 0.01


# ---- one sweep ------------------------------------------------------------------

def sweep_columns(table, input_column, signal_column, rising):
    """The input and range signal of one sweep, in sweep order, checked."""
    voltage = table.column(input_column)
    signal = table.column(signal_column)
    steps = np.diff(voltage)
    if rising and not np.all(steps > 0):
        raise MeasureError(f"{table.path}: {input_column} does not rise at every point of the up sweep")
    if not rising and not np.all(steps < 0):
        raise MeasureError(f"{table.path}: {input_column} does not fall at every point of the down sweep")
    return voltage, signal


def crossing(voltage, position, level, first, last):
    """Input voltage where position passes level between points first and last."""
    share = (level - position[first]) / (position[last] - position[first])
    return float(voltage[first] + share * (voltage[last] - voltage[first]))


def sweep_thresholds(voltage, signal, fraction, least_swing, label):
    """VIL and VIH of one sweep.

    The range signal is taken at its low-gain level at the lowest input and at
    its high-gain level at the highest. VIL is the lowest input at which it has
    moved by fraction of that swing, VIH the highest input above which it stays
    within fraction of its high-gain level."""
    order = np.argsort(voltage, kind="stable")
    voltage, signal = voltage[order], signal[order]
    low_level, high_level = signal[0], signal[-1]
    swing = high_level - low_level
    if abs(swing) < least_swing:
        raise MeasureError(f"{label}: the range signal moves {abs(swing):.4g} V over the sweep, "
                           f"less than {least_swing:g} V, so the range does not change")

    # a sweep that ends inside the transition would take a wrong level
    position = (signal - low_level) / swing
    if len(position) < 2 * END_POINTS + 1:
        raise MeasureError(f"{label}: {len(position)} points, too few for a sweep")
    if np.any(abs(position[:END_POINTS]) > END_TOLERANCE) or np.any(abs(position[-END_POINTS:] - 1) > END_TOLERANCE):
        raise MeasureError(f"{label}: the range signal is not steady at the ends of the sweep")

    low = np.nonzero(position >= fraction)[0][0]
    high = np.nonzero(position <= 1 - fraction)[0][-1]
    return (crossing(voltage, position, fraction, low - 1, low),
            crossing(voltage, position, 1 - fraction, high, high + 1))


# ---- both sweeps ---------------------------------------------------------------------

def thresholds(up, down, input_column, signal_column, vdd, fraction=0.1, least_swing=0.1):
    """VIL, the least of the sweeps' lower thresholds, and VIH, the greatest of their upper ones."""
    if not 0 < fraction < 0.5:
        raise MeasureError(f"fraction {fraction:g} must lie between 0 and 0.5")
    if not vdd > 0:
        raise MeasureError(f"supply {vdd:g} V must be positive")

    found = {}
    for label, table, rising in (("up sweep", up, True), ("down sweep", down, False)):
        voltage, signal = sweep_columns(table, input_column, signal_column, rising)
        if voltage.min() > SPAN_SLACK * vdd or voltage.max() < (1 - SPAN_SLACK) * vdd:
            raise MeasureError(f"{label}: {input_column} spans {voltage.min():.4g} to {voltage.max():.4g} V, "
                               f"not 0 to {vdd:g} V")
        found[label] = sweep_thresholds(voltage, signal, fraction, least_swing, label)

    vil = min(low for low, _ in found.values())
    vih = max(high for _, high in found.values())
    return {"gsel_vil_v": vil, "gsel_vih_v": vih}


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python -m lnameas.thresholds",
        description="VIL and VIH of the range select input from a DC sweep up and one down.")
    parser.add_argument("up", help="wrdata table of the rising sweep")
    parser.add_argument("down", help="wrdata table of the falling sweep")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--input", default="gsel", help="column of the input voltage")
    parser.add_argument("--signal", default="vsteer", help="column of the signal that follows the range")
    parser.add_argument("--fraction", type=float, default=0.1,
                        help="share of the signal's swing that counts as a change of range")
    parser.add_argument("--least-swing", type=float, default=0.1,
                        help="least swing of the signal over the sweep in V")
    options = parser.parse_args(argv)

    figures = thresholds(read_table(options.up), read_table(options.down), options.input, options.signal,
                         options.vdd, options.fraction, options.least_swing)
    print_all(figures)


if __name__ == "__main__":
    raise SystemExit(run_command(main))
