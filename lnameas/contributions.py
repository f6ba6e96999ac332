# ----------------------------------------------------------------------------
# contributions.py   per-device shares of the output noise
# ----------------------------------------------------------------------------

import argparse
import re

from .wrdata import MeasureError, read_table, run_command

DEVICE = re.compile(r"onoise_total[._](?:[mr]\.)?(.+)")
SOURCE = re.compile(r"(_1overf|_thermal)$|\.m[^.]*\.[a-z0-9]+$")


def instance(device):
    """The subcircuit instance that holds a noise source."""
    parts = device.split(".")[:-1]
    if parts and parts[-1] == "x0":
        parts.pop()
    return ".".join(parts) or device


def shares(table):
    """Share of the total output noise power for each instance, largest first."""
    values = dict(zip(table.names, table.data[-1]))
    if "onoise_total" not in values:
        raise MeasureError(f"{table.path}: no onoise_total column")
    total = values["onoise_total"] ** 2
    if total <= 0:
        raise MeasureError(f"{table.path}: total output noise is zero")

    power = {}
    for name, value in values.items():
        match = DEVICE.fullmatch(name)
        if not match or SOURCE.search(name):
            continue
        key = instance(match.group(1))
        power[key] = power.get(key, 0.0) + value ** 2

    covered = sum(power.values()) / total
    if abs(covered - 1) > 0.01:
        raise MeasureError(f"{table.path}: devices add up to {100 * covered:.1f} % of the total")
    return sorted(((p / total, key) for key, p in power.items()), reverse=True)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m lnameas.contributions",
                                     description="Per-device shares of the integrated output noise.")
    parser.add_argument("file", help="wrdata table of a noise summary plot")
    parser.add_argument("--most", type=int, default=10, help="instances to list")
    args = parser.parse_args(argv)

    for share, key in shares(read_table(args.file, min_rows=1))[:args.most]:
        print(f"noise share {100 * share:6.2f} %  {key}")


if __name__ == "__main__":
    raise SystemExit(run_command(main))
