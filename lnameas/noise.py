# ----------------------------------------------------------------------------
# noise.py   noise figure from input-referred noise density
# ----------------------------------------------------------------------------

import argparse
import math

import numpy as np

from .wrdata import MeasureError, print_figure, read_table, run_command

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise, rs):
    """NF of a bench whose source resistor is noiseless, so the 290 K term is added here."""
    return 10 * np.log10(1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * rs))


def worst_in_band(table, rs, fmin, fmax, column="inoise_spectrum"):
    if rs <= 0:
        raise MeasureError(f"source resistance must be positive, got {rs}")
    if fmin > fmax:
        raise MeasureError(f"band {fmin:g} to {fmax:g} Hz is empty")

    frequency = table.scale
    inoise = table.column(column)
    if np.any(inoise < 0):
        raise MeasureError(f"{table.path}: negative noise density in {column}")

    slack = 1e-9 * fmax
    inside = (frequency >= fmin - slack) & (frequency <= fmax + slack)
    if not inside.any():
        raise MeasureError(f"{table.path}: no point between {fmin:g} and {fmax:g} Hz")
    return float(np.max(noise_figure_db(inoise[inside], rs)))


def main(argv):
    parser = argparse.ArgumentParser(
        prog="python -m lnameas.noise",
        description="Worst noise figure in a band, from input-referred noise of a bench "
                    "with a noiseless source resistor.")
    parser.add_argument("file", help="wrdata table: frequency, inoise_spectrum in V/sqrt(Hz)")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--name", default="nf_hg_db", help="name of the printed figure")
    parser.add_argument("--fmin", type=float, default=2.40e9, help="lower band edge in Hz")
    parser.add_argument("--fmax", type=float, default=2.4835e9, help="upper band edge in Hz")
    parser.add_argument("--column", default="inoise_spectrum", help="noise density column")
    options = parser.parse_args(argv)

    if not options.name.isidentifier():
        raise MeasureError(f"figure name {options.name!r} is not a single word")
    table = read_table(options.file, min_rows=1)
    value = worst_in_band(table, options.rs, options.fmin, options.fmax, options.column)
    if not math.isfinite(value):
        raise MeasureError(f"noise figure is not a number ({value})")
    print_figure(options.name, value)


if __name__ == "__main__":
    raise SystemExit(run_command(main))
