#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py   datasheet plots from the benches at tt
# ----------------------------------------------------------------------------

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lnameas.noise import noise_figure_db
from lnameas.startup import startup
from lnameas.wrdata import MeasureError, read_table

SIGNOFF = Path("build/signoff")
LIMITS  = Path("signoff/lna.limits.toml")
BAND    = (2.40, 2.4835)
VDD     = 1.8
CORNER  = "tt"
RUN     = "* run at tt, 1.8 V, 27 C"
TITLE   = "Extracted core, tt, 1.80 V, 27 C{extra} ({bench} bench, made by doc/plots.py)"
DPI     = 80

SOURCE_OHMS = 50.0
KSOURCE_V   = 0.09
RAMPS_US    = (1, 100)
STEP_ROW    = "gain_step_mismatch"


# ---- run folders -----------------------------------------------------------

def run_folder(bench, point=CORNER, options="", root=SIGNOFF):
    """One run of a bench, refused unless it simulated the extracted core at tt."""
    folder = Path(root) / f"lna.sim.{bench}" / "spec" / bench / point
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run "
                           f"(run signoff sim signoff/lna.toml {bench} --corner tt{options})")
    check_extracted(folder)
    return folder


def check_extracted(folder):
    try:
        deck = (folder / "run.sp").read_text().splitlines()
        cells = (folder / "cells.spice").read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{folder}: {error.strerror}: {error.filename}") from None
    if not deck or deck[0].strip() != RUN:
        raise MeasureError(f"{folder}/run.sp: not a run at tt, 1.8 V, 27 C")
    if not any(line.startswith("* lna_core, extracted") for line in cells[:5]):
        raise MeasureError(f"{folder}/cells.spice: the core is not the extracted one")


def require_span(table, low, high):
    first, last = table.scale[0], table.scale[-1]
    if not (math.isclose(first, low, rel_tol=1e-6) and math.isclose(last, high, rel_tol=1e-6)):
        raise MeasureError(f"{table.path}: runs from {first:g} to {last:g}, not {low:g} to {high:g}")


def title(bench, extra=""):
    return TITLE.format(bench=bench, extra=extra)


def shade_band(axis):
    axis.axvspan(*BAND, color="0.9", label="band")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(f"doc/{name}", dpi=DPI)
    plt.close(figure)


# ---- gain step per seed ------------------------------------------------------

def limits(row, path=LIMITS):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except OSError:
        raise MeasureError(f"{path}: no such file") from None
    for entry in rows:
        if entry.get("name") == row:
            return entry
    raise MeasureError(f"{path}: no row {row}")


def logged_figures(path, name):
    try:
        text = Path(path).read_text()
    except OSError:
        raise MeasureError(f"{path}: no such log") from None
    values = []
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    return values


def step_per_seed(run, row, samples, corner=CORNER):
    """Least and most step of every seed from values.csv, each checked against its run.log."""
    path = Path(run) / "spec" / "values.csv"
    pattern = re.compile(rf"{corner} sample (\d+)")
    steps = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise MeasureError(f"{path}: no header row,where,value")
            for record in reader:
                if record["row"] != row:
                    continue
                match = pattern.fullmatch(record["where"] or "")
                if not match:
                    raise MeasureError(f"{path}: row {row} at {record['where']!r}, not a sample at {corner}")
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path}: not a number in {record['value']!r}") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path}: {row} of sample {match.group(1)} is {value}")
                steps.setdefault(int(match.group(1)), []).append(value)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (run signoff sim signoff/lna.toml ac "
                           f"--corner {corner} --samples {samples})") from None

    if sorted(steps) != list(range(1, samples + 1)):
        raise MeasureError(f"{path}: {row} has samples {sorted(steps)}, not 1 to {samples}")

    result = []
    for seed in range(1, samples + 1):
        logged = logged_figures(Path(run) / "spec" / "ac" / f"{corner}_sample_{seed}" / "run.log", "step_db")
        if len(logged) != 2 or not np.allclose(sorted(logged), sorted(steps[seed]), rtol=0, atol=1e-3):
            raise MeasureError(f"{path}: sample {seed} reads {steps[seed]}, its run.log {logged}")
        result.append((seed, min(logged), max(logged)))
    return result


# ---- settling point ------------------------------------------------------------

def settling_point(table, ramp_us, vdd, supply, current, design=KSOURCE_V):
    """Time in us at which the last bias node settles, as the startup bench reads it."""
    figures, note = startup(table, ramp_us, vdd, current, design, ignore=[supply])
    if note:
        raise MeasureError(f"{table.path}: {note}")
    return max(value for name, value in figures.items() if name.startswith("settle_"))


def least_point(table, column):
    """Least value of a column and the scale where it falls."""
    values = table.column(column)
    index = int(np.argmin(values))
    return float(values[index]), float(table.scale[index])


# ---- plots -------------------------------------------------------------------

def plot_gain():
    folder = run_folder("sweep")
    high = read_table(folder / "sweep_hg.txt")
    low = read_table(folder / "sweep_lg.txt")
    for table in (high, low):
        require_span(table, 1e9, 4e9)

    figure, (gain, match) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for table, label in ((high, "high gain"), (low, "low gain")):
        frequency = table.scale / 1e9
        gain.plot(frequency, table.column("gain_db"), label=label)
        match.plot(frequency, table.column("s11_db"), label=label)
    for axis in (gain, match):
        axis.axvspan(*BAND, color="0.9")
        axis.grid(True, color="0.8")
        axis.legend(loc="lower right")
    gain.set_ylabel("transducer gain (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    gain.set_title(title("sweep"), fontsize=9)
    save(figure, "gain_tt.png")


def plot_noise():
    table = read_table(run_folder("noise_sweep") / "noise_sweep.txt")
    require_span(table, 2.2e9, 2.7e9)
    inoise = table.column("inoise_spectrum")
    if np.any(inoise <= 0):
        raise MeasureError(f"{table.path}: noise density not positive")
    noise_figure = noise_figure_db(inoise, SOURCE_OHMS)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    shade_band(axis)
    axis.plot(table.scale / 1e9, noise_figure, label="high gain")
    axis.set_ylim(0, max(3.0, 1.2 * float(np.max(noise_figure))))
    axis.grid(True, color="0.8")
    axis.legend(loc="lower right")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.set_title(title("noise_sweep"), fontsize=9)
    save(figure, "noise_tt.png")


def plot_mu():
    folder = run_folder("mu_sweep")
    tables = {label: read_table(folder / f"mu_{suffix}.txt")
              for label, suffix in (("high gain", "hg"), ("low gain", "lg"))}
    for table in tables.values():
        require_span(table, 0.1e9, 10e9)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    shade_band(axis)
    for label, table in tables.items():
        least, frequency = least_point(table, "mu")
        axis.semilogx(table.scale / 1e9, table.column("mu"),
                      label=f"{label}, least {least:.3f} at {frequency / 1e9:.2f} GHz")
    axis.axhline(1.0, color="r", linewidth=1, label="mu = 1")
    axis.set_ylim(0.9, 2.0)
    axis.grid(True, which="both", color="0.85")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("mu-factor")
    axis.set_title(title("mu_sweep"), fontsize=9)
    save(figure, "mu_tt.png")


def plot_startup():
    runs = []
    for ramp_us in RAMPS_US:
        folder = run_folder("startup_wave", f"{CORNER}_ramp_us_{float(ramp_us)}",
                            f" --at ramp_us={','.join(str(ramp) for ramp in RAMPS_US)}")
        waves = {}
        for suffix in ("hg", "lg"):
            table = read_table(folder / f"wave_{suffix}.txt")
            settled = settling_point(table, ramp_us, VDD, f"vdd_{suffix}", f"xlna_{suffix}.xcore.xbias_ksource")
            waves[suffix] = (table, settled)
        runs.append((ramp_us, waves))

    figure, axes = plt.subplots(2, 2, figsize=(7, 4.5), sharex="col")
    for column, (ramp_us, waves) in enumerate(runs):
        supply, bias = axes[0, column], axes[1, column]
        reach = ramp_us * 1.62 / VDD
        settled = max(point for _, point in waves.values())
        for suffix, label in (("hg", "high gain"), ("lg", "low gain")):
            table, _ = waves[suffix]
            time_us = table.scale * 1e6
            supply.plot(time_us, table.column(f"vdd_{suffix}"), label=label)
            bias.plot(time_us, 1e3 * table.column(f"xlna_{suffix}.xcore.xbias_ksource"), label=label)
        for axis in (supply, bias):
            axis.axvline(reach, color="0.4", linestyle=":", label="VDD at 1.62 V")
            axis.axvline(settled, color="r", linestyle="--",
                         label=f"bias settled at {settled:.2f} us (start-up {max(0.0, settled - reach):.2f} us)")
            axis.grid(True, color="0.85")
        supply.set_title(f"{ramp_us} us ramp", fontsize=9)
        bias.set_xlabel("time (us)")
        supply.legend(loc="lower right", fontsize=7)
    axes[0, 0].set_ylabel("VDD on die (V)")
    axes[1, 0].set_ylabel("V(ksource) (mV)")
    figure.suptitle(title("startup_wave"), fontsize=9)
    save(figure, "startup_tt.png")


def plot_step():
    row = limits(STEP_ROW)
    samples = int(row["samples"])
    for seed in range(1, samples + 1):
        run_folder("ac", f"{CORNER}_sample_{seed}", f" --samples {samples}")
    steps = step_per_seed(SIGNOFF / "lna.sim.ac", STEP_ROW, samples)

    seeds = [seed for seed, _, _ in steps]
    least = np.array([low for _, low, _ in steps])
    most = np.array([high for _, _, high in steps])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.vlines(seeds, least, most, color="C0", linewidth=3, label="least to most over the band")
    for limit in (row["min"], row["max"]):
        axis.axhline(limit, color="r", linewidth=1)
    axis.text(samples + 0.5, row["max"], "limits", color="r", va="bottom", ha="right", fontsize=8)
    axis.set_ylim(row["min"] - 1, row["max"] + 1)
    axis.set_xlim(0, samples + 1)
    axis.grid(True, color="0.85")
    axis.legend(loc="lower left", fontsize=8)
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("gain step (dB)")
    axis.set_title(title("ac", f", {samples} mismatch seeds"), fontsize=9)
    save(figure, "step_tt.png")


PLOTS = {"gain": plot_gain, "noise": plot_noise, "mu": plot_mu, "startup": plot_startup, "step": plot_step}


def main(names):
    failed = 0
    for name in names or PLOTS:
        if name not in PLOTS:
            print(f"plots.py: no plot {name!r} (plots: {' '.join(PLOTS)})", file=sys.stderr)
            return 2
        try:
            PLOTS[name]()
        except (ValueError, OSError, KeyError) as error:
            print(f"plots.py: {name} plot not drawn: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
