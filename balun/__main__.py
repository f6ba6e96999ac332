# ----------------------------------------------------------------------------
# __main__.py   command line of the transformer tool
# ----------------------------------------------------------------------------

import argparse
import sys

from .transformer import (BalunError, check_coupling, check_frequency, check_positive, design,
                          extract, number, read_touchstone)


class Parser(argparse.ArgumentParser):
    """Argument parser whose usage errors end as 'balun: error: ...' with exit code 1."""

    def error(self, message):
        raise BalunError(f"{message} (see {self.prog} --help)")


def option(check):
    """argparse type that turns a refusal of check into a usage error."""
    def convert(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
        try:
            return check(value)
        except BalunError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return convert


def not_negative(name):
    def check(value):
        value = number(name, value)
        if value < 0:
            raise BalunError(f"{name} must not be negative, got {value:g}")
        return value
    return check


def positive(name):
    return lambda value: check_positive(name, value)


def join_negative_values(argv):
    """'--cload -1e-15' as '--cload=-1e-15', so that argparse reads the value as a value
    (it takes '-1e-15' for an option) and the check of the value refuses it plainly."""
    joined = []
    for argument in argv:
        if (joined and joined[-1].startswith("--") and "=" not in joined[-1]
                and argument.startswith("-") and not argument.startswith("--")):
            try:
                float(argument)
            except ValueError:
                pass
            else:
                joined[-1] += "=" + argument
                continue
        joined.append(argument)
    return joined


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def analyse(argv):
    parser = Parser(
        prog="python -m balun",
        description="Extract R1 L1 R2 L2 k from a two-port Touchstone file and print the "
                    "conjugate match (the design sub-command is 'python -m balun design').")
    parser.add_argument("file", help="two-port Touchstone file (.s2p, .z2p, .y2p)")
    parser.add_argument("--freq", type=option(check_frequency), default=2.44e9,
                        help="frequency in Hz, 1e6 to 100e9")
    parser.add_argument("--reciprocity-tol", type=option(not_negative("reciprocity tolerance")),
                        default=1e-3, help="largest |z12 - z21| relative to |z12|")
    options = parser.parse_args(argv)

    z = read_touchstone(options.file, options.freq)
    try:
        transformer = extract(z, options.freq, options.reciprocity_tol)
    except BalunError as error:
        raise BalunError(f"{options.file} at {options.freq:g} Hz: {error}") from None
    print_figures(transformer.figures())


def design_command(argv):
    parser = Parser(
        prog="python -m balun design",
        description="Size the secondary so that the optimum parallel load equals the mixer "
                    "resistance, and print the tuning capacitance left after the mixer's own.")
    parser.add_argument("--k", type=option(check_coupling), default=0.75,
                        help="coupling coefficient, between 0 and 1")
    parser.add_argument("--q1", type=option(positive("q1")), default=10.0, help="primary Q")
    parser.add_argument("--q2", type=option(positive("q2")), default=10.0, help="secondary Q")
    parser.add_argument("--rload", type=option(positive("rload")), default=200.0,
                        help="mixer resistance in ohm")
    parser.add_argument("--cload", type=option(not_negative("cload")), default=100e-15,
                        help="mixer capacitance in F (0 or more)")
    parser.add_argument("--l1", type=option(positive("l1")), default=4e-9,
                        help="primary inductance in H")
    parser.add_argument("--freq", type=option(check_frequency), default=2.44e9,
                        help="frequency in Hz, 1e6 to 100e9")
    options = parser.parse_args(argv)

    transformer = design(options.k, options.q1, options.q2, options.rload, options.freq, options.l1)
    figures = transformer.figures()
    figures["ct_ff"] = figures["ctopt_ff"] - options.cload * 1e15
    if figures["ct_ff"] <= 0:
        raise BalunError(f"the mixer's {options.cload * 1e15:g} fF exceed C_topt "
                         f"{figures['ctopt_ff']:.1f} fF, so no tuning capacitor fits")
    print_figures(figures)


def main(argv=None):
    argv = join_negative_values(sys.argv[1:] if argv is None else list(argv))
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
