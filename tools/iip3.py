#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iip3.py   two-tone intercept and compression at tt, extracted core
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lnameas.twotone import (FLOOR_MARGIN_DB, SETTLE_LIMIT_DB, SLOPE_BANDS,  # noqa: E402
                             compression_point, intercept, judged_intercept, tone_amplitudes,
                             worst_intercept)
from lnameas.wrdata import MeasureError, read_table  # noqa: E402

OUT     = ROOT / "build" / "iip3"
REPORT  = ROOT / "doc" / "iip3.rst"
CORE    = ROOT / "build" / "pex" / "lna_core.spice"
LEAVES  = ["lna_decap", "coil_gate", "coil_degen", "xfmr"]
JOBS    = 2

# ---- conditions ----------------------------------------------------------------

CORNER  = "tt"
TEMP    = 27
VDD     = 1.80
SOURCE  = 50.0
LOAD    = 200.0
F1      = 2.440e9
F2      = 2.450e9
LOWER   = 2 * F1 - F2
UPPER   = 2 * F2 - F1
LINES   = [LOWER, F1, F2, UPPER]

# The supply ramps in 0.2 us, not the 1 us of the other benches: the bias
# starts and settles the same way 0.8 us sooner, and every run pays for each
# microsecond at the 2 ps step.
RAMP        = 0.2e-6
SWEEP_ON    = 1.4e-6

# The bias is still settling after the ramp: the supply current falls with a
# time constant near 100 ns, and the gain moves with it, which puts lines
# 10 MHz each side of a tone at about -115 dBm in low gain at 1.6 us, for
# -40 dBm in. The two-tone runs therefore start at 1.8 us and are read from
# 2.0 us.
TONES_ON    = 1.8e-6
WINDOW      = (2.0e-6, 2.1e-6)
EARLIER     = (1.9e-6, 2.0e-6)
SAVE_FROM   = 1.89e-6

STEP        = 2e-12
FINE_STEP   = 1e-12
FINE_RELTOL = 1e-4

# The floor runs start their tone at 1.0 us and are read in every 100 ns
# window up to the range's own, which shows how the floor settles.
FLOOR_ON    = 1.0e-6
SETTLE_STEP = 0.1e-6

HIGH_LEVELS  = [-40.0, -37.5, -35.0, -32.5, -30.0]
LOW_LEVELS   = list(HIGH_LEVELS)
# The kit's ESD diode at RFIN stops ngspice ("Timestep too small") once it is
# forward biased by 0.1 V, which a lone diode driven through 50 ohm repeats.
# RFIN swings that far near -10 dBm in low gain and -8 dBm in high gain, so
# the sweeps end below those levels.
HIGH_SWEEP   = [-40.0, -30.0, -24.0, -22.0, -20.0, -19.0, -18.0, -17.0, -16.0, -15.0, -14.0, -13.0, -12.0,
                -11.0, -10.0]
LOW_SWEEP    = HIGH_SWEEP[:-2]
SEGMENT      = 150e-9
SEGMENT_READ = 50e-9

SWEEP_RISE   = 10e-9

# ---- limits --------------------------------------------------------------------

STRETCH_DBM      = -10.0
STEP_CHANGE_DB   = 0.2
SWEEP_SETTLE_DB  = 0.05
IDD_LEAST        = 3.0e-3


@dataclass
class Run:
    name: str
    high_gain: bool
    tones: list
    stop: float
    save_from: float
    step: float = field(default_factory=lambda: STEP)
    options: str = ""
    folder: Path = None
    error: str = ""
    seconds: float = 0.0

    window: tuple = WINDOW
    earlier: tuple = EARLIER


def emf(level_dbm):
    """Peak source EMF that makes level_dbm available from the 50 ohm source."""
    return math.sqrt(8 * SOURCE * 1e-3 * 10 ** (level_dbm / 10))


def dbm(amplitude):
    """Power of a differential peak amplitude in the mixer load's 200 ohm."""
    return 10 * math.log10(max(amplitude, 1e-30) ** 2 / (2 * LOAD) / 1e-3)


# ---- runs ------------------------------------------------------------------------

def two_tone(name, high_gain, level, **changes):
    tones = [(emf(level), F1, TONES_ON), (emf(level), F2, TONES_ON)]
    return Run(name, high_gain, tones, WINDOW[1], SAVE_FROM, **changes)


def one_tone(name, high_gain, level):
    return Run(name, high_gain, [(emf(level), F1, FLOOR_ON)], WINDOW[1], FLOOR_ON)


def sweep(name, high_gain, levels):
    # Each rise of the level is a tone of its own that starts a whole number of
    # periods after the first, so all of them stay in phase. A damped copy of
    # opposite sign starts with it, so the rise comes in over SWEEP_RISE with
    # no jump in slope: started abruptly, the -8 dBm step in high gain and the
    # -10 dBm step in low gain stopped with "Timestep too small".
    tones = []
    previous = 0.0
    for index, level in enumerate(levels):
        start = SWEEP_ON + index * SEGMENT
        tones.append((emf(level) - previous, F1, start))
        tones.append((previous - emf(level), F1, start, 1 / SWEEP_RISE))
        previous = emf(level)
    return Run(name, high_gain, tones, SWEEP_ON + len(levels) * SEGMENT, SWEEP_ON)


def plan():
    """Every run, the longest first."""
    runs = [two_tone("hg_fine", True, HIGH_LEVELS[0], step=FINE_STEP, options=f" reltol={FINE_RELTOL:g}"),
            sweep("sweep_hg", True, HIGH_SWEEP),
            sweep("sweep_lg", False, LOW_SWEEP)]
    runs += [two_tone(f"hg_{index}", True, level) for index, level in enumerate(HIGH_LEVELS)]
    runs += [two_tone(f"lg_{index}", False, level) for index, level in enumerate(LOW_LEVELS)]
    runs += [one_tone("floor_hg", True, HIGH_LEVELS[0]), one_tone("floor_lg", False, LOW_LEVELS[0])]
    return {run.name: run for run in runs}


# ---- deck and simulation -----------------------------------------------------------

def deck(run):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    ramp = f"pwl(0 0 {RAMP * 1e6:g}u {{vdd}})"
    lines = [f"* {run.name}   whole LNA in transient, written by tools/iip3.py",
             "",
             f".lib {library} {CORNER}",
             f".temp {TEMP}",
             f".param vdd={VDD:.2f}",
             f".include {OUT / 'lna.spice'}",
             f".include {CORE}"]
    lines += [f".include {ROOT / 'build' / 'netlist' / leaf}.spice" for leaf in LEAVES]
    lines += [f".include {ROOT / 'benches' / name}.spice" for name in ("package", "mixer_load")]
    lines += [f".options num_threads=1{run.options}",
              "",
              f"vsupply  vpin     0        {ramp}",
              "xpkg     vpin     vdd      package",
              "xgnd     vss      0        package_ground",
              f"vgsel    gsel_in  0        {ramp if run.high_gain else 'dc 0'}",
              "rgsel    gsel_in  gsel     50"]
    node = "0"
    for index, (amplitude, freq, start, *damping) in enumerate(run.tones):
        top = "rf_in" if index == len(run.tones) - 1 else f"tone{index}"
        theta = f" {damping[0]:.6e}" if damping else ""
        lines.append(f"{'vtone' + str(index):<8} {top:<8} {node:<8} dc 0 "
                     f"sin(0 {amplitude:.6e} {freq:.6e} {start:.6e}{theta})")
        node = top
    lines += ["rsource  rf_in    rfpin    50",
              "xrfpad   rfpin    rfin     vss   package_rfin",
              "xlna     rfin     gsel     outp  outn  vdd  vss  lna",
              "vloadp   outp     loadp    0",
              "vloadn   outn     loadn    0",
              "xload    loadp    loadn    vss   mixer_load",
              "",
              ".control",
              "set num_threads=1",
              "set wr_vecnames",
              "set wr_singlescale",
              "save outp outn vsupply#branch",
              f"tran {run.step:.3e} {run.stop:.6e} {run.save_from:.6e} {run.step:.3e}",
              "let out = v(outp) - v(outn)",
              "let idd = -i(vsupply)",
              "wrdata output.txt out idd",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def write_top():
    """The top cell without its .include of the core's schematic, so that the
    extracted core is the one simulated."""
    OUT.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "spice" / "lna.spice").read_text().splitlines(keepends=True)
    (OUT / "lna.spice").write_text("".join(line for line in text if not line.lower().startswith(".include")))


def simulate(run):
    run.folder = OUT / run.name
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    # Twelve digits: at wrdata's default of eight, two steps under 0.01 ps apart
    # were written with one time, and the spectrum then refused the table.
    (run.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=12\n")
    (run.folder / "deck.spice").write_text(deck(run))

    began = time.monotonic()
    with open(run.folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=run.folder,
                                stdout=log, stderr=subprocess.STDOUT)
    run.seconds = time.monotonic() - began

    text = (run.folder / "ngspice.log").read_text(errors="replace").splitlines()
    for trouble in ("Timestep too small", "simulation(s) aborted", "Error", "error:"):
        hits = [line.strip() for line in text if trouble in line]
        if hits:
            run.error = f"ngspice says {hits[0]!r}"
            break
    if not run.error and result.returncode != 0:
        run.error = f"ngspice exited {result.returncode}"
    if not run.error and not (run.folder / "output.txt").is_file():
        run.error = "ngspice wrote no output.txt"
    print(f"{run.name:<9} {run.seconds:7.1f} s  {run.error or 'done'}", flush=True)
    return run


# ---- measurement ---------------------------------------------------------------------

def read_output(run):
    if run.error:
        raise MeasureError(f"{run.name} did not run: {run.error}")
    return read_table(run.folder / "output.txt")


def lines_dbm(run, table, window=None, frequencies=LINES):
    window = window or run.window
    inside = (table.scale >= window[0]) & (table.scale <= window[1])
    if not inside.any():
        raise MeasureError(f"{run.name}: no point in {window[0]:g} to {window[1]:g} s")
    idd = float(table.column("idd")[inside].mean())
    if idd < IDD_LEAST:
        raise MeasureError(f"{run.name}: supply current {idd * 1e3:.2f} mA in the window, "
                           f"under {IDD_LEAST * 1e3:.0f} mA, so the bias did not start")
    amplitudes = tone_amplitudes(table.scale, table.column("out"), frequencies, *window)
    return [dbm(amplitude) for amplitude in amplitudes], idd


def two_tone_range(runs, levels, floor_run):
    """Lines of each level, the intercept of each side, and the judgement of the
    slopes, the floor (from one tone at the lowest level) and the settling."""
    rows, earlier = [], []
    for run, level in zip(runs, levels):
        table = read_output(run)
        present, idd = lines_dbm(run, table)
        before, _ = lines_dbm(run, table, run.earlier)
        rows.append([level, *present, idd])
        earlier.append(before)
    floor_table = read_output(floor_run)
    single, _ = lines_dbm(floor_run, floor_table)
    judged = judged_intercept(levels, [row[1:5] for row in rows], earlier,
                              max(single[0], single[2], single[3]))

    settling = []
    for index in range(1, int(round((floor_run.window[1] - FLOOR_ON) / SETTLE_STEP))):
        start = FLOOR_ON + index * SETTLE_STEP
        found, idd = lines_dbm(floor_run, floor_table, (start, start + SETTLE_STEP))
        settling.append([start, found[0], found[1], found[3], idd])
    return {"rows": rows, "sides": judged["sides"], "worst": judged["worst"], "settle": judged["settle_db"],
            "floor": judged["floor_dbm"], "margin": judged["floor_margin_db"], "faults": judged["faults"],
            "settling": settling}


def fit(rows):
    """Intercept of each side from rows of level and the four lines."""
    levels, lower, first, second, upper = list(zip(*rows))[:5]
    return {"lower": intercept(levels, first, lower), "upper": intercept(levels, second, upper)}


def sweep_range(run, levels):
    """Gain at each step and P1dB; where the gain never falls 1 dB, P1dB is None and
    the record gives the highest level as its bound."""
    table = read_output(run)
    gains = []
    settle = 0.0
    for index, level in enumerate(levels):
        end = SWEEP_ON + (index + 1) * SEGMENT
        (last,), _ = lines_dbm(run, table, (end - SEGMENT_READ, end), [F1])
        (before,), _ = lines_dbm(run, table, (end - 2 * SEGMENT_READ, end - SEGMENT_READ), [F1])
        settle = max(settle, abs(last - before))
        gains.append(last - level)
    result = {"levels": levels, "gains": gains, "settle": settle, "fall": gains[0] - min(gains)}
    result["p1db"] = compression_point(levels, gains) if result["fall"] >= 1.0 else None
    return result


def fine_check(run, high):
    """The lowest high-gain level again at the fine step, and how far that moves the intercept."""
    table = read_output(run)
    fine, _ = lines_dbm(run, table)
    lowest = high["rows"][0]
    iip3 = worst_intercept(fit([[lowest[0], *fine], *high["rows"][1:]]))["iip3_dbm"]
    return {"change": max(abs(a - b) for a, b in zip(fine, lowest[1:5])),
            "iip3_change": abs(iip3 - high["worst"]["iip3_dbm"])}


def measure(runs):
    results = {}
    failures = []

    def attempt(key, function, *arguments):
        try:
            results[key] = function(*arguments)
        except MeasureError as error:
            failures.append(f"{key}: {error}")

    attempt("high", two_tone_range, [runs[f"hg_{index}"] for index in range(len(HIGH_LEVELS))], HIGH_LEVELS,
            runs["floor_hg"])
    attempt("low", two_tone_range, [runs[f"lg_{index}"] for index in range(len(LOW_LEVELS))], LOW_LEVELS,
            runs["floor_lg"])
    attempt("sweep_high", sweep_range, runs["sweep_hg"], HIGH_SWEEP)
    attempt("sweep_low", sweep_range, runs["sweep_lg"], LOW_SWEEP)
    if "high" in results:
        attempt("fine", fine_check, runs["hg_fine"], results["high"])

    # judgement
    for key, label in (("high", "high gain"), ("low", "low gain")):
        if key in results:
            failures += [f"{label}: {fault}" for fault in results[key]["faults"]]
    for key, label in (("sweep_high", "high gain"), ("sweep_low", "low gain")):
        if key in results and results[key]["settle"] > SWEEP_SETTLE_DB:
            failures.append(f"{label} sweep: the gain moved {results[key]['settle']:.3f} dB between the last two "
                            f"reads of a level, more than {SWEEP_SETTLE_DB:g} dB")
    if "fine" in results and results["fine"]["iip3_change"] > STEP_CHANGE_DB:
        failures.append(f"halving the time step moved the high-gain IIP3 by {results['fine']['iip3_change']:.2f} dB, "
                        f"more than {STEP_CHANGE_DB:g} dB")
    return results, failures


# ---- record ------------------------------------------------------------------------

def rst_table(header, rows, first=24, width=11):
    first = max(first, *(len(row[0]) for row in [header, *rows]))
    width = max(width, *(len(cell) for row in [header, *rows] for cell in row[1:]))
    rule = " ".join(["=" * first] + ["=" * width] * (len(header) - 1))
    lines = [rule, f"{header[0]:<{first}} " + " ".join(f"{cell:>{width}}" for cell in header[1:]), rule]
    for row in rows:
        lines.append(f"{row[0]:<{first}} " + " ".join(f"{cell:>{width}}" for cell in row[1:]))
    return lines + [rule, ""]


def number(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def pick(results, key, *path):
    value = results.get(key)
    for step in path:
        if value is None:
            return None
        value = value[step]
    return value


def compression(results, key):
    """P1dB of a sweep, or its bound where the gain never fell 1 dB."""
    found = results.get(key)
    if not found:
        return "none"
    return f"{found['p1db']:.2f}" if found["p1db"] is not None else f"above {found['levels'][-1]:g}"


def paragraph(text):
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def section(number_, title):
    heading = f"{number_}. {title}"
    return [heading, "-" * len(heading), ""]


def record(runs, results, failures, wall):
    lines = [".. " + "-" * 75,
             ".. iip3.rst   linearity at the typical corner, written by tools/iip3.py",
             ".. " + "-" * 75,
             "",
             "=" * 31, "Linearity at the typical corner", "=" * 31, ""]
    lines += paragraph("The third-order intercept (IIP3) and the 1 dB compression point (P1dB) of the "
                       f"LNA are given below for both gain ranges at {CORNER}, {TEMP} C and VDD {VDD:.2f} V, on "
                       "the extracted core. Every figure comes from one run of ``make iip3``, whose decks "
                       f"and logs are kept in build/iip3/. The run took {wall / 60:.1f} min with at most "
                       f"{JOBS} simulations at a time.")
    if failures:
        lines += ["This run failed, so its figures must not be used. What failed is listed below.", ""]
        lines += [f"* {failure}" for failure in failures] + [""]

    # summary
    high, low = results.get("high"), results.get("low")
    lines += section(1, "Results")
    lines += paragraph("The table below gives the figures of both ranges. The IIP3 of a range is that of "
                       "the weaker side, the product at 2.430 GHz or at 2.460 GHz.")
    rows = [[f"Gain at {HIGH_SWEEP[0]:g} dBm, {F1 / 1e9:.2f} GHz (dB)", number(pick(results, "sweep_high", "gains", 0)),
             number(pick(results, "sweep_low", "gains", 0))],
            ["IIP3 (dBm)", number(pick(results, "high", "worst", "iip3_dbm")),
             number(pick(results, "low", "worst", "iip3_dbm"))],
            ["OIP3 (dBm)", number(pick(results, "high", "worst", "oip3_dbm")),
             number(pick(results, "low", "worst", "oip3_dbm"))],
            ["Input P1dB (dBm)", compression(results, "sweep_high"), compression(results, "sweep_low")]]
    lines += rst_table(["Figure", "High gain", "Low gain"], rows)
    iip3 = pick(results, "high", "worst", "iip3_dbm")
    if iip3 is None:
        verdict = (f"The high-gain IIP3 could not be measured, so the stretch limit of the specification "
                   f"({STRETCH_DBM:g} dBm or more) is not shown to be met.")
    elif failures:
        verdict = (f"The high-gain IIP3 reads {iip3:.2f} dBm, but the run failed a check, so it is not shown "
                   f"to meet the stretch limit of the specification ({STRETCH_DBM:g} dBm or more).")
    else:
        verdict = (f"The high-gain IIP3 of {iip3:.2f} dBm {'meets' if iip3 >= STRETCH_DBM else 'misses'} "
                   f"the stretch limit of the specification, {STRETCH_DBM:g} dBm or more.")
    lines += paragraph(verdict)

    # conditions
    lines += section(2, "Conditions")
    lines += paragraph("The whole LNA was simulated in ngspice transient: the extracted core (Magic's "
                       "netlist of the drawn lna_core with its wiring capacitance, the parallel fingers "
                       "merged by ``make pex``), the ESD diodes of the RFIN pad, the lumped coils and "
                       "transformer, the decoupling, the package's bond wires and RFIN pad, and the mixer "
                       "load of 200 ohm and 0.1 pF. The tones come from a 50 ohm source and GSEL is driven "
                       "through 50 ohm. The models are the kit's combined library at "
                       f"{CORNER}. The settings of the runs are listed below.")
    settings = [["Supply", f"ramp from 0 to {VDD:.2f} V in {RAMP * 1e6:g} us"],
                ["GSEL", f"ramps with the supply (high gain) or 0 V (low gain)"],
                ["Tones", f"{F1 / 1e9:.3f} and {F2 / 1e9:.3f} GHz, equal available power"],
                ["Products", f"{LOWER / 1e9:.3f} and {UPPER / 1e9:.3f} GHz"],
                ["Tones start", f"{TONES_ON * 1e6:g} us, {FLOOR_ON * 1e6:.1f} us in the floor runs"],
                ["Window", f"{WINDOW[0] * 1e6:.1f} to {WINDOW[1] * 1e6:.1f} us, one period of 10 MHz"],
                ["High-gain levels", f"{HIGH_LEVELS[0]:g} to {HIGH_LEVELS[-1]:g} dBm a tone, "
                                     f"{len(HIGH_LEVELS)} levels"],
                ["Low-gain levels", f"{LOW_LEVELS[0]:g} to {LOW_LEVELS[-1]:g} dBm a tone, "
                                    f"{len(LOW_LEVELS)} levels"],
                ["Time step", f"at most {STEP * 1e12:g} ps (tmax), default tolerances"]]
    width = max(len(row[1]) for row in settings)
    rule = f"{'=' * 18} {'=' * width}"
    lines += [rule, f"{'Setting':<18} Value", rule]
    lines += [f"{name:<18} {value}" for name, value in settings] + [rule, ""]
    lines += paragraph("Each line is read by DFT over the window from the differential voltage across "
                       "the mixer load, and given as the power that it delivers into 200 ohm. Input "
                       "levels are the available power of each tone.")

    # two tones
    lines += section(3, "Two-tone levels")
    for key, label in (("high", "high gain"), ("low", "low gain")):
        if not results.get(key):
            lines += paragraph(f"The {label} table is missing because its runs failed.")
            continue
        lines += paragraph(f"The output lines at each level in {label} are given below, in dBm, with the "
                           "supply current in the window.")
        rows = [[f"{row[0]:g}", *(f"{cell:.2f}" for cell in row[1:5]), f"{row[5] * 1e3:.2f}"]
                for row in results[key]["rows"]]
        lines += rst_table(["Input (dBm)", "2.430 GHz", "2.440 GHz", "2.450 GHz", "2.460 GHz", "IDD (mA)"],
                           rows, first=12)
    band_tone, band_im3 = SLOPE_BANDS["slope_fundamental"][1], SLOPE_BANDS["slope_im3"][1]
    lines += paragraph("The fits of each side are given below. The slopes are the free least-squares "
                       "slopes of the output lines against the input level. The intercept comes from "
                       "lines of slope 1 and 3 fitted through the points. A side whose tone slope lies "
                       f"more than {band_tone:g} from 1, or whose IM3 slope lies more than {band_im3:g} "
                       "from 3, fails the run.")
    rows = []
    for key, label in (("high", "High"), ("low", "Low")):
        for side, line in (results.get(key) or {}).get("sides", {}).items():
            product = LOWER if side == "lower" else UPPER
            rows.append([f"{label}, {product / 1e9:.3f} GHz", f"{line['slope_fundamental']:.3f}",
                         f"{line['slope_im3']:.3f}", f"{line['iip3_dbm']:.2f}", f"{line['oip3_dbm']:.2f}"])
    lines += rst_table(["Range, product", "Slope, tone", "Slope, IM3", "IIP3 (dBm)", "OIP3 (dBm)"], rows)
    margins = []
    for key, top in (("sweep_high", HIGH_LEVELS[-1]), ("sweep_low", LOW_LEVELS[-1])):
        found = results.get(key)
        if not found:
            break
        margins.append(f"{found['p1db'] - top:.1f} dB" if found["p1db"] is not None
                       else f"more than {found['levels'][-1] - top:.0f} dB")
    if len(margins) == 2:
        lines += paragraph(f"The highest two-tone level lies {margins[0]} under the input P1dB in high gain "
                           f"and {margins[1]} under it in low gain (section 4).")

    # compression
    lines += section(4, "Compression")
    lines += paragraph(f"A single tone at {F1 / 1e9:.2f} GHz was raised in steps, one every "
                       f"{SEGMENT * 1e9:g} ns from {SWEEP_ON * 1e6:g} us, and the gain was read over the "
                       f"last {SEGMENT_READ * 1e9:g} ns of each step. The gains of both ranges are given below.")
    rows = []
    for index, level in enumerate(HIGH_SWEEP):
        low = pick(results, "sweep_low", "gains", index) if index < len(LOW_SWEEP) else None
        rows.append([f"{level:g}", number(pick(results, "sweep_high", "gains", index)),
                     number(low) if index < len(LOW_SWEEP) else "not run"])
    lines += rst_table(["Input (dBm)", "High gain (dB)", "Low gain (dB)"], rows, first=12, width=14)
    lines += paragraph("P1dB is the input level at which the gain has fallen 1 dB from its value at "
                       f"{HIGH_SWEEP[0]:g} dBm, interpolated linearly between the steps. It is "
                       f"{compression(results, 'sweep_high')} dBm in high gain and "
                       f"{compression(results, 'sweep_low')} dBm in low gain.")
    for key, label in (("sweep_high", "high"), ("sweep_low", "low")):
        sweep_result = results.get(key)
        if sweep_result and sweep_result["p1db"] is None:
            lines += paragraph(f"The {label}-gain sweep ends at {sweep_result['levels'][-1]:g} dBm, where "
                               f"the gain has fallen {sweep_result['fall']:.2f} dB, so its P1dB lies above "
                               "that level and is not measured.")
    lines += paragraph(f"The sweeps end at {HIGH_SWEEP[-1]:g} dBm in high gain and {LOW_SWEEP[-1]:g} dBm in "
                       "low gain. In earlier runs of this target a step to -8 dBm in high gain and to -10 dBm "
                       "in low gain stopped the transient with \"Timestep too small\", once the kit's ESD "
                       "diode at RFIN was forward biased by 0.1 V (\"LNA design notes\", note 24).")

    # checks
    lines += section(5, "Numerical checks")
    lines += paragraph("The checks below show that the runs had settled and that the time step and "
                       "tolerances leave the products well above the floor of the runs. The floor is the "
                       f"strongest line at {LOWER / 1e9:.3f}, {F2 / 1e9:.3f} or {UPPER / 1e9:.3f} GHz "
                       f"from a single tone at {F1 / 1e9:.3f} GHz at the lowest level of the range, read in "
                       "the range's window, where the circuit itself makes no line. The fine run repeats "
                       f"the lowest high-gain level at {FINE_STEP * 1e12:g} ps and reltol "
                       f"{FINE_RELTOL:.0e}, and its IIP3 change is that of the high-gain fit with the fine "
                       "run in place of that level.".replace("e-0", "e-"))
    rows = [["Floor (dBm)", number(pick(results, "high", "floor")), number(pick(results, "low", "floor")), ""],
            ["Lowest IM3 over floor (dB)", number(pick(results, "high", "margin")),
             number(pick(results, "low", "margin")), f"{FLOOR_MARGIN_DB:g} or more"],
            ["Change from window before (dB)", number(pick(results, "high", "settle")),
             number(pick(results, "low", "settle")), f"{SETTLE_LIMIT_DB:g} or less"],
            ["Line change in fine run (dB)", number(pick(results, "fine", "change")), "", ""],
            ["IIP3 change in fine run (dB)", number(pick(results, "fine", "iip3_change")), "",
             f"{STEP_CHANGE_DB:g} or less"],
            ["Sweep, last two reads (dB)", number(pick(results, "sweep_high", "settle"), 3),
             number(pick(results, "sweep_low", "settle"), 3), f"{SWEEP_SETTLE_DB:g} or less"]]
    lines += rst_table(["Check", "High gain", "Low gain", "Limit"], rows, first=30, width=12)
    lines += paragraph("The change from the window before compares every line in the 100 ns before the "
                       "window with the same line in the window.")

    # settling of the floor
    high_settling = pick(results, "high", "settling") or []
    low_settling = pick(results, "low", "settling") or []
    if high_settling or low_settling:
        lines += paragraph(f"The single tone of the floor runs starts at {FLOOR_ON * 1e6:.1f} us, and its lines "
                           f"are read in every {SETTLE_STEP * 1e9:g} ns window up to the range's own. The "
                           "table below gives the strongest line 10 MHz from the tone and the supply current "
                           "in each window.")
        starts = sorted({round(row[0] * 1e9) for row in high_settling + low_settling})
        rows = []
        for start in starts:
            cells = [f"{start / 1e3:.1f}"]
            for settling in (high_settling, low_settling):
                row = next((row for row in settling if round(row[0] * 1e9) == start), None)
                cells += ([f"{max(row[1], row[3]):.1f}", f"{row[4] * 1e3:.3f}"] if row else ["", ""])
            rows.append(cells)
        lines += rst_table(["Window from (us)", "High, line (dBm)", "High, IDD (mA)", "Low, line (dBm)",
                            "Low, IDD (mA)"], rows, first=16, width=15)
    rates = {}
    for label, settling in (("high", high_settling), ("low", low_settling)):
        if len(settling) > 2:
            found = [max(row[1], row[3]) for row in settling]
            if settling[0][4] > settling[-1][4]:
                rates[label] = (found[0] - found[-1]) / (len(found) - 1)
    if rates.get("high", 0) > 1.0 and rates.get("low", 0) > 1.0:
        lines += paragraph("The lines beside the tone fall by about "
                           f"{rates['high']:.1f} dB every 100 ns in high gain and {rates['low']:.1f} dB in low "
                           "gain, together with the supply current, which is still settling after the supply "
                           "ramp. They are the slow drift of the gain with the bias, not an error of the time "
                           "step, and they sit at the frequencies of the products. The two-tone runs are "
                           f"therefore read from {WINDOW[0] * 1e6:.1f} us. The previous record, on the "
                           "schematic core with tones from 1.4 us and low-gain tones of -30 dBm, read its "
                           "floors at 1.6 us: -112.5 dBm in low gain against -148 dBm in high gain. It was not "
                           "rerun on the schematic, and the slower settling of the low-gain bias seen here is "
                           "the likely cause.")
    elif high_settling or low_settling:
        lines += paragraph("The lines beside the tone did not fall steadily with the supply current in this "
                           "run, so the table above does not show a settling floor.")

    # runs
    lines += section(6, "Runs")
    lines += paragraph("The runs are listed below with their time on one thread each.")
    rows = [[run.name, "high" if run.high_gain else "low", f"{run.seconds:.0f}", "failed" if run.error else "done"]
            for run in runs.values()]
    lines += rst_table(["Run", "Range", "Time (s)", "Result"], rows, first=12, width=8)

    REPORT.write_text("\n".join(line.rstrip() for line in lines).rstrip() + "\n")


# ---- main --------------------------------------------------------------------------

def main():
    began = time.monotonic()
    runs = plan()
    missing = [leaf for leaf in LEAVES if not (ROOT / "build" / "netlist" / f"{leaf}.spice").is_file()]
    if missing or not CORE.is_file() or not os.environ.get("PDK_ROOT"):
        problem = (f"no netlist of {', '.join(missing)} in build/netlist/ (make netlists)" if missing
                   else f"no extracted core {CORE.relative_to(ROOT)} (make pex)" if not CORE.is_file()
                   else "PDK_ROOT is not set")
        for run in runs.values():
            run.error = problem
    else:
        write_top()
        with ThreadPoolExecutor(JOBS) as pool:
            list(pool.map(simulate, runs.values()))

    failures = [f"{run.name}: {run.error}" for run in runs.values() if run.error]
    results, more = measure(runs)
    failures += more
    wall = time.monotonic() - began
    record(runs, results, failures, wall)

    iip3 = pick(results, "high", "worst", "iip3_dbm")
    print(f"wrote {REPORT.relative_to(ROOT)} in {wall / 60:.1f} min: high-gain IIP3 {number(iip3)} dBm, "
          f"{len(failures)} failures")
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
