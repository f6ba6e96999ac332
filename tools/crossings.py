#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   short benches at the corner crossings, as a table
# ----------------------------------------------------------------------------

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "tools/crossings.toml"
BENCHES = ["ac", "noise", "stability", "startup", "transformer"]
OUT     = ROOT / "build" / "crossings"
REPORT  = ROOT / "doc" / "crossings.rst"

# The peak row is held at tt by its own reason, so at the crossings it is
# printed for information and counted apart.
TYPICAL_ONLY = {"peak_hg"}


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def rows():
    """Rows of the specification and the project's own, in file order, with their limits."""
    found = {}
    for path in ("signoff/lna.limits.toml", "signoff/lna.toml"):
        for spec in load(path).get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench in BENCHES and not spec.get("samples") and not spec.get("stretch"):
                found[spec["name"]] = spec
    return found


def worst(spec, values):
    """The value nearest its limit, or furthest past it."""
    def slack(value):
        slacks = []
        if "min" in spec:
            slacks.append(value - spec["min"])
        if "max" in spec:
            slacks.append(spec["max"] - value)
        return min(slacks)
    value = min(values, key=slack)
    return value, slack(value) >= 0


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"{spec['min']:g} or more" if "min" in spec else f"{spec['max']:g} or less"


def main():
    names = [corner["name"] for corner in load(CONFIG).get("corner", [])]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--samples", "0",
               "--corner", ",".join(names), "--out", str(OUT.relative_to(ROOT))]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT)

    values_path = OUT / "spec" / "values.csv"
    if not values_path.is_file():
        raise SystemExit(f"crossings: signoff sim wrote no {values_path} (exit {result.returncode})")
    values = {}
    with open(values_path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            values.setdefault((entry["row"], corner), []).append(float(entry["value"]))

    specs = rows()
    width = max(9, *(len(name) for name in names))
    rule = f"{'=' * 15} {'=' * 13} " + " ".join("=" * width for _ in names)
    lines = [".. " + "-" * 75,
             ".. crossings.rst   rows at the corner crossings, written by tools/crossings.py",
             ".. " + "-" * 75,
             "",
             "=" * 22, "Corner crossings", "=" * 22, "",
             "The crossings below combine the ends of the process, supply, temperature",
             "and passive ranges in ways that the five corners of the specification do",
             "not. Each was run once on the extracted core by ``make crossings`` with the",
             f"benches {', '.join(BENCHES)}.",
             "",
             "The crossings are defined as follows.",
             "",
             f"{'=' * 15} {'=' * 7} {'=' * 6} {'=' * 7} {'=' * 13}",
             f"{'Crossing':<15} {'Process':<7} {'VDD':>6} {'Temp':>7} {'R and C':<13}",
             f"{'=' * 15} {'=' * 7} {'=' * 6} {'=' * 7} {'=' * 13}"]
    for corner in load(CONFIG)["corner"]:
        lines.append(f"{corner['name']:<15} {corner['process']:<7} {corner['vdd']:>6.2f} "
                     f"{corner['temp']:>5} C {corner.get('res', 'typical'):<13}")
    lines += [f"{'=' * 15} {'=' * 7} {'=' * 6} {'=' * 7} {'=' * 13}", "",
              "The table gives each row's value nearest its limit at each crossing. A value",
              "marked with an asterisk misses the limit.", "",
              rule, f"{'Row':<15} {'Limit':<13} " + " ".join(f"{name:>{width}}" for name in names), rule]

    misses = []
    for name, spec in specs.items():
        cells = []
        for corner in names:
            if (name, corner) not in values:
                cells.append(f"{'none':>{width}}")
                misses.append(f"{name} at {corner}: no figure")
                continue
            value, met = worst(spec, values[(name, corner)])
            cells.append(f"{value:>{width - 1}.4g}{' ' if met else '*'}")
            if not met:
                misses.append(f"{name} at {corner}: {value:.4g} {spec.get('unit', '')}".rstrip()
                              + (" (held at tt only)" if name in TYPICAL_ONLY else ""))
        lines.append(f"{name:<15} {limit_text(spec):<13} " + " ".join(cells))
    lines += [rule, ""]
    if misses:
        lines += ["These values miss their limits:", ""] + [f"* {miss}" for miss in misses]
    else:
        lines.append("Every row is met at every crossing.")
    REPORT.write_text("\n".join(line.rstrip() for line in lines) + "\n")
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
