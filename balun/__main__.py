# ----------------------------------------------------------------------------
# __main__.py   command line of the transformer tool
# ----------------------------------------------------------------------------

import argparse
import sys

from .transformer import BalunError, design, extract, read_touchstone


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def analyse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m balun",
        description="Extract R1 L1 R2 L2 k from a two-port Touchstone file and print the "
                    "conjugate match (the design sub-command is 'python -m balun design').")
    parser.add_argument("file", help="two-port Touchstone file (.s2p, .z2p, .y2p)")
    parser.add_argument("--freq", type=float, default=2.44e9, help="frequency in Hz")
    parser.add_argument("--reciprocity-tol", type=float, default=1e-3,
                        help="largest |z12 - z21| relative to |z12|")
    options = parser.parse_args(argv)

    z = read_touchstone(options.file, options.freq)
    print_figures(extract(z, options.freq, options.reciprocity_tol).figures())


def design_command(argv):
    parser = argparse.ArgumentParser(
        prog="python -m balun design",
        description="Size the secondary so that the optimum parallel load equals the mixer "
                    "resistance, and print the tuning capacitance left after the mixer's own.")
    parser.add_argument("--k", type=float, default=0.75, help="coupling coefficient")
    parser.add_argument("--q1", type=float, default=10.0, help="primary Q")
    parser.add_argument("--q2", type=float, default=10.0, help="secondary Q")
    parser.add_argument("--rload", type=float, default=200.0, help="mixer resistance in ohm")
    parser.add_argument("--cload", type=float, default=100e-15, help="mixer capacitance in F")
    parser.add_argument("--l1", type=float, default=4e-9, help="primary inductance in H")
    parser.add_argument("--freq", type=float, default=2.44e9, help="frequency in Hz")
    options = parser.parse_args(argv)

    transformer = design(options.k, options.q1, options.q2, options.rload, options.freq, options.l1)
    figures = transformer.figures()
    figures["ct_ff"] = figures["ctopt_ff"] - options.cload * 1e15
    if figures["ct_ff"] <= 0:
        raise BalunError(f"the mixer's {options.cload * 1e15:g} fF exceed C_topt "
                         f"{figures['ctopt_ff']:.1f} fF, so no tuning capacitor fits")
    print_figures(figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if argv and argv[0] == "design":
            design_command(argv[1:])
        else:
            analyse(argv)
    except BalunError as error:
        print(f"balun: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
