#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# characteristics.py   datasheet characteristics over the corners
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/lna.toml"
OUT     = ROOT / "build" / "characteristics"
REPORT  = ROOT / "doc" / "characteristics.rst"
SAMPLES = 30
CORES   = 2
LOGS    = ("run.log", "post.log", "command.log")

# the extracted core's own mark in a run's cells
EXTRACTED_MARK = "* lna_core, extracted by the project"


class CharacteristicsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    label: str
    bench: str
    name: str
    unit: str
    digits: int
    view: str = "extracted"
    run: str = ""
    count: int = 1


FIGURES = [
    Figure("Transducer gain, high gain, band",           "ac",          "gain_hg_db",      "dB",  2),
    Figure("Transducer gain, low gain, band",            "ac",          "gain_lg_db",      "dB",  2),
    Figure("Gain step, band",                            "ac",          "step_db",         "dB",  2, count=2),
    Figure("High-gain peak frequency",                   "ac",          "peak_hg_ghz",     "GHz", 3),
    Figure("Transducer gain, high gain, transient",      "function",    "gain_hg_db",      "dB",  2),
    Figure("Transducer gain, low gain, transient",       "function",    "gain_lg_db",      "dB",  2),
    Figure("Gain step, transient",                       "function",    "step_db",         "dB",  2),
    Figure("S11, high gain, band",                       "ac",          "s11_hg_db",       "dB",  1),
    Figure("S11, low gain, band",                        "ac",          "s11_lg_db",       "dB",  1),
    Figure("S12, high gain, band",                       "stability",   "s12_hg_db",       "dB",  1),
    Figure("S12, low gain, band",                        "stability",   "s12_lg_db",       "dB",  1),
    Figure("S22 against 200 ohm, high gain, band",       "stability",   "s22_hg_db",       "dB",  2),
    Figure("S22 against 200 ohm, low gain, band",        "stability",   "s22_lg_db",       "dB",  2),
    Figure("Noise figure, high gain, band",              "noise",       "nf_hg_db",        "dB",  2),
    Figure("Noise figure, low gain, band",               "noise",       "nf_lg_db",        "dB",  2),
    Figure("Least mu, 0.1 to 10 GHz, high gain",         "stability",   "mu_hg_min",       "",    3),
    Figure("Least mu, 0.1 to 10 GHz, low gain",          "stability",   "mu_lg_min",       "",    3),
    Figure("GSEL switching time, to low gain",           "function",    "settle_ns_edge1", "ns",  1),
    Figure("GSEL switching time, to high gain",          "function",    "settle_ns_edge2", "ns",  1),
    VIL := Figure("GSEL input threshold VIL",            "gsel",        "gsel_vil_v",      "V",   3),
    VIH := Figure("GSEL input threshold VIH",            "gsel",        "gsel_vih_v",      "V",   3),
    Figure("Supply current, high gain",                  "power",       "idd_hg_ma",       "mA",  2),
    Figure("Supply current, low gain",                   "power",       "idd_lg_ma",       "mA",  2),
    Figure("Supply power, high gain",                    "power",       "power_hg",        "mW",  2),
    Figure("Supply power, low gain",                     "power",       "power_lg",        "mW",  2),
    Figure("Bias start-up after 1.62 V, 1 us ramp",      "startup",     "startup_us",      "us",  2, run="ramp_us_1", count=2),
    Figure("Bias start-up after 1.62 V, 100 us ramp",    "startup",     "startup_us",      "us",  2, run="ramp_us_100", count=2),
    Figure("Transformer G_T less G_Tmax, 2.44 GHz",      "transformer", "gt_error_db",     "dB",  3),
]

MISMATCH = Figure("Gain step, band", "ac", "step_db", "dB", 2, count=2)


# ---- printed figures ------------------------------------------------------------

LINE   = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=(.*)$")
VALUE  = re.compile(r"\s*(\S+)(?:\s+(?:from|to|at)=.*)?\s*")


def read_log(path, names):
    """Every value printed as `name = number` for the names given, in order.

    Lines of other names are left alone. A line of a wanted name must hold
    one finite number, optionally followed by the window of a meas."""
    found = {}
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        value = VALUE.fullmatch(match[2])
        try:
            parsed = float(value[1]) if value else math.nan
        except ValueError:
            parsed = math.nan
        if not math.isfinite(parsed):
            raise CharacteristicsError(f"{path}:{number}: figure line does not parse: {line.strip()!r}")
        found.setdefault(match[1], []).append(parsed)
    return found


def run_folder(out, bench, corner, run=""):
    return Path(out) / "spec" / bench / (f"{corner}_{run}" if run else corner)


def read_run(folder, names):
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise CharacteristicsError(f"{folder}: no run of this bench and corner (no {', '.join(LOGS)})")
    found = {}
    for log in logs:
        for name, values in read_log(log, names).items():
            found.setdefault(name, []).extend(values)
    return found


def check_view(folder, figure):
    """A figure labelled extracted must come from a run of the extracted core."""
    if figure.view != "extracted":
        return
    cells = folder / "cells.spice"
    if not cells.is_file() or EXTRACTED_MARK not in cells.read_text(errors="replace"):
        raise CharacteristicsError(f"{folder}: {figure.label} is labelled extracted, "
                                   "but the run did not simulate the extracted core")


def collect(out, figures, corners, check_views=True):
    """Values of every figure at every corner, {figure: {corner: [values]}}."""
    table = {}
    for figure in figures:
        table[figure] = {}
        for corner in corners:
            folder = run_folder(out, figure.bench, corner, figure.run)
            values = read_run(folder, {figure.name}).get(figure.name, [])
            if len(values) != figure.count:
                raise CharacteristicsError(f"{folder}: {figure.name} printed {len(values)} times, "
                                           f"{figure.count} expected")
            if check_views:
                check_view(folder, figure)
            table[figure][corner] = values
    return table


def collect_samples(out, figure, corner, samples):
    """Values of one figure for each mismatch seed, {seed: [values]}."""
    found = {}
    for sample in range(1, samples + 1):
        folder = run_folder(out, figure.bench, corner, f"sample_{sample}")
        deck = folder / "run.sp"
        if not deck.is_file():
            raise CharacteristicsError(f"{folder}: no deck of mismatch sample {sample}")
        seeds = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
        if len(seeds) != 1:
            raise CharacteristicsError(f"{deck}: {len(seeds)} seed lines, one expected")
        seed = int(seeds[0])
        if seed in found:
            raise CharacteristicsError(f"{deck}: seed {seed} repeats an earlier sample")
        values = read_run(folder, {figure.name}).get(figure.name, [])
        if len(values) != figure.count:
            raise CharacteristicsError(f"{folder}: {figure.name} printed {len(values)} times, "
                                       f"{figure.count} expected")
        found[seed] = values
    return found


# ---- summaries -------------------------------------------------------------------

def summarize(by_corner, corners, typical="tt"):
    """Least and greatest value with the first corner where each falls, and the typical values."""
    least = min(corners, key=lambda corner: min(by_corner[corner]))
    most = max(corners, key=lambda corner: max(by_corner[corner]))
    return {"min": min(by_corner[least]), "min_at": least,
            "typ": by_corner[typical],
            "max": max(by_corner[most]), "max_at": most}


def mismatch_rows(by_seed):
    """Mean, sample sigma and range of the band's least step and of its greatest, with their seeds."""
    rows = []
    for label, pick in (("least in band", min), ("greatest in band", max)):
        values = {seed: pick(found) for seed, found in by_seed.items()}
        if len(values) < 2:
            raise CharacteristicsError("mismatch statistics need two seeds or more")
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        rows.append({"label": label, "mean": statistics.mean(values.values()),
                     "sigma": statistics.stdev(values.values()),
                     "min": values[low], "min_seed": low, "max": values[high], "max_seed": high})
    return rows


# ---- the table ---------------------------------------------------------------------

def number(value, digits):
    return f"{value + 0.0:.{digits}f}"


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def render(table, corners, mismatch, commands):
    others = sorted({figure.view for figure in table} - {"extracted"})
    views = ("Every figure comes from runs of the extracted core." if not others else
             f"Every figure comes from runs of the extracted core but those marked {' or '.join(others)}.")
    lines = [".. " + "-" * 75,
             ".. characteristics.rst   generated by tools/characteristics.py, do not edit",
             ".. " + "-" * 75,
             "",
             "The figures below were written by ``make characteristics`` (``tools/characteristics.py``)",
             "from the runs below.",
             "",
             "::",
             "",
             *(f"   {command}" for command in commands),
             "",
             f"Min and Max are taken over the corners {', '.join(corners)}, and the corner where",
             "each falls is given beside it. Typ is the tt corner.",
             views,
             ""]
    header = ["Parameter", "Min", "At", "Typ", "Max", "At", "Unit", "View", "Bench"]
    rows = []
    for figure, by_corner in table.items():
        summary = summarize(by_corner, corners)
        typical = " to ".join(number(value, figure.digits) for value in sorted(set(summary["typ"])))
        rows.append([figure.label, number(summary["min"], figure.digits), summary["min_at"], typical,
                     number(summary["max"], figure.digits), summary["max_at"], figure.unit or "-",
                     figure.view, figure.bench])
    lines += simple_table(header, rows)

    # the levels are rounded outward, so that they still hold
    if VIL in table and VIH in table:
        low = summarize(table[VIL], corners)
        high = summarize(table[VIH], corners)
        lines += ["",
                  "The GSEL levels below select the range at every corner. VIL is the least and VIH the",
                  "greatest threshold of the sweeps up and down over the corners (gsel bench).",
                  ""]
        lines += simple_table(["GSEL input level", "Value", "At", "Unit"],
                              [["VIL, low gain at or below", number(math.floor(low["min"] * 100) / 100, 2),
                                low["min_at"], "V"],
                               ["VIH, high gain at or above", number(math.ceil(high["max"] * 100) / 100, 2),
                                high["max_at"], "V"]])

    seeds = sorted(mismatch)
    lines += ["",
              f"The gain step over {len(seeds)} mismatch seeds ({seeds[0]} to {seeds[-1]}) at tt is given below,",
              "from the ac bench on the extracted core. For each seed the least and the greatest",
              "step in the band are taken. Sigma is the sample standard deviation over the seeds.",
              ""]
    header = [f"Gain step, {len(seeds)} seeds", "Mean", "Sigma", "Min", "Seed", "Max", "Seed", "Unit"]
    rows = [[f"{row['label'].capitalize()}", number(row["mean"], 2), number(row["sigma"], 2),
             number(row["min"], 2), str(row["min_seed"]), number(row["max"], 2), str(row["max_seed"]), "dB"]
            for row in mismatch_rows(mismatch)]
    lines += simple_table(header, rows)
    return "\n".join(lines) + "\n"


# ---- the runs -----------------------------------------------------------------------

def corner_names():
    with open(ROOT / "signoff" / "lna.limits.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def simulate(command):
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the benches at every corner and over the mismatch "
                                                 "seeds, and write the datasheet's table.")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in build/characteristics instead of running them")
    options = parser.parse_args(argv)

    corners = corner_names()
    benches = list(dict.fromkeys(figure.bench for figure in FIGURES))
    corner_out = OUT / "corners"
    mismatch_out = OUT / "mismatch"
    commands = [["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0",
                 "-j", str(CORES), "--out", str(corner_out.relative_to(ROOT))],
                ["signoff", "sim", CONFIG, MISMATCH.bench, "--corner", "tt", "--samples", str(SAMPLES),
                 "-j", str(CORES), "--out", str(mismatch_out.relative_to(ROOT))]]
    if not options.reuse:
        for command in commands:
            # a row missed at a corner that it does not hold makes signoff sim exit 1, so
            # success is judged by the figures that the runs printed
            status = simulate(command)
            print(f"signoff sim exited {status}", flush=True)

    try:
        table = collect(corner_out, FIGURES, corners)
        mismatch = collect_samples(mismatch_out, MISMATCH, "tt", SAMPLES)
        text = render(table, corners, mismatch, [" ".join(command[:-2]) for command in commands])
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        print(f"characteristics: {REPORT.relative_to(ROOT)} is left as it was", file=sys.stderr)
        return 1
    REPORT.write_text(text)
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(table)} figures at {len(corners)} corners, "
          f"the step over {len(mismatch)} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
