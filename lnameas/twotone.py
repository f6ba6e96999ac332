# ----------------------------------------------------------------------------
# twotone.py   spectrum lines, third-order intercept and compression
# ----------------------------------------------------------------------------

import math

import numpy as np

from .wrdata import MeasureError, read_table

POINTS_PER_PERIOD = 64
PERIOD_TOLERANCE = 1e-6


def as_vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if vector.ndim != 1:
        raise MeasureError(f"{name} must be a flat list of numbers")
    if not np.all(np.isfinite(vector)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return vector


# ---- spectrum lines ---------------------------------------------------------------

def tone_amplitudes(time, signal, frequencies, start, stop):
    """Peak amplitude at each frequency by DFT over [start, stop], which must hold a
    whole number of periods of every frequency."""
    time = as_vector(time, "time")
    signal = as_vector(signal, "signal")
    frequencies = as_vector(frequencies, "frequencies")
    if len(time) != len(signal):
        raise MeasureError(f"time has {len(time)} points and signal {len(signal)}")
    if len(time) < 2:
        raise MeasureError(f"{len(time)} points, need at least 2")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase at every point")
    if len(frequencies) == 0 or np.any(frequencies <= 0):
        raise MeasureError("frequencies must be given, and positive")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data "
                           f"({time[0]:g} to {time[-1]:g} s)")

    span = stop - start
    periods = span * frequencies
    for freq, count in zip(frequencies, periods):
        if count < 1 - PERIOD_TOLERANCE or abs(count - round(count)) > PERIOD_TOLERANCE:
            raise MeasureError(f"window of {span:g} s holds {count:.6f} periods of {freq:g} Hz, "
                               "not a whole number")

    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(int(round(periods.max())) * POINTS_PER_PERIOD, inside)
    grid = start + np.arange(count) * (span / count)
    samples = resample(time, signal, grid)
    return np.array([abs(2.0 / count * np.sum(samples * np.exp(-2j * math.pi * freq * grid)))
                     for freq in frequencies])


def resample(time, signal, grid):
    """Cubic through the two points on each side of every grid point."""
    # Linear interpolation onto a grid that beats with the time steps puts
    # spurs 10 MHz from each tone, about 105 dB under it, which is where the
    # third-order products of the lowest levels lie.
    if len(time) < 4:
        return np.interp(grid, time, signal)
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    nodes = [time[first + k] for k in range(4)]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - nodes[m]) / (nodes[j] - nodes[m])
        result += weight * signal[first + j]
    return result


def table_amplitudes(path, column, frequencies, start, stop):
    """tone_amplitudes of one column of a wrdata table."""
    table = read_table(path)
    return tone_amplitudes(table.scale, table.column(column), frequencies, start, stop)


# ---- intercept and compression ------------------------------------------------------

def level_sweep(levels_dbm, curves):
    levels = as_vector(levels_dbm, "levels")
    vectors = [as_vector(values, name) for name, values in curves.items()]
    for name, vector in zip(curves, vectors):
        if len(vector) != len(levels):
            raise MeasureError(f"{len(levels)} levels but {len(vector)} values of {name}")
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} levels, need at least 2")
    if len(np.unique(levels)) != len(levels):
        raise MeasureError("a level is given twice")
    order = np.argsort(levels)
    return levels[order], [vector[order] for vector in vectors]


def intercept(levels_dbm, fundamental_dbm, im3_dbm):
    """Input and output third-order intercept from lines of slope 1 and 3 fitted to
    the points, with the free least-squares slopes of both."""
    levels, (fundamental, im3) = level_sweep(
        levels_dbm, {"fundamental": fundamental_dbm, "im3": im3_dbm})

    slope_fundamental = np.polyfit(levels, fundamental, 1)[0]
    slope_im3 = np.polyfit(levels, im3, 1)[0]

    # least squares with the slope held is the mean offset
    gain = np.mean(fundamental - levels)
    offset = np.mean(im3 - 3 * levels)
    iip3 = (gain - offset) / 2
    return {"iip3_dbm": float(iip3), "oip3_dbm": float(iip3 + gain),
            "slope_fundamental": float(slope_fundamental), "slope_im3": float(slope_im3)}


def compression_point(levels_dbm, gain_db, drop=1.0):
    """Input level at which the gain has fallen by drop from its value at the lowest
    level, interpolated linearly."""
    if not (math.isfinite(drop) and drop > 0):
        raise MeasureError(f"drop of {drop} dB must be positive")
    levels, (gain,) = level_sweep(levels_dbm, {"gain": gain_db})

    fall = gain[0] - gain
    beyond = np.nonzero(fall >= drop)[0]
    if len(beyond) == 0:
        raise MeasureError(f"gain falls at most {fall.max():.3f} dB up to {levels[-1]:g} dBm, "
                           f"never {drop:g} dB")
    upper = beyond[0]
    lower = upper - 1
    fraction = (drop - fall[lower]) / (fall[upper] - fall[lower])
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


def worst_intercept(sides):
    """The side (named in a dict of intercept results) with the lowest IIP3."""
    if not sides:
        raise MeasureError("no intercept to choose from")
    for name, result in sides.items():
        if not math.isfinite(result["iip3_dbm"]):
            raise MeasureError(f"IIP3 of side {name} is not a number")
    name = min(sides, key=lambda side: sides[side]["iip3_dbm"])
    return {**sides[name], "side": name}


# ---- judged two-tone run ------------------------------------------------------------

# The intercept is only the cubic's where the lines follow the square and
# cube laws, stand clear of the numerical floor and no longer move.
SLOPE_BANDS     = {"slope_fundamental": (1.0, 0.05), "slope_im3": (3.0, 0.15)}
FLOOR_MARGIN_DB = 20.0
SETTLE_LIMIT_DB = 0.5


def line_rows(rows, levels, name):
    """Rows of four lines (lower product, two tones, upper product) in dBm, one a level."""
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasureError(f"{name} must hold four lines at each level")
    if table.shape[0] != len(levels):
        raise MeasureError(f"{len(levels)} levels but {table.shape[0]} rows of {name}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    return table


def judged_intercept(levels_dbm, present, earlier, floor_dbm):
    """Intercept of each side and of the weaker one from the lines of each level in
    the window (PRESENT) and in the window before it (EARLIER), with the numerical
    floor: the strongest line at the other three frequencies of one tone at the
    lowest level. FAULTS lists every reason that the intercept must not be used."""
    levels = as_vector(levels_dbm, "levels")
    present = line_rows(present, levels, "the window's lines")
    earlier = line_rows(earlier, levels, "the earlier window's lines")
    floor = as_vector([floor_dbm], "floor")[0]

    sides = {"lower": intercept(levels, present[:, 1], present[:, 0]),
             "upper": intercept(levels, present[:, 2], present[:, 3])}
    lowest = int(np.argmin(levels))
    result = {"sides": sides, "worst": worst_intercept(sides),
              "settle_db": float(np.max(np.abs(present - earlier))),
              "floor_dbm": float(floor),
              "floor_margin_db": float(min(present[lowest, 0], present[lowest, 3]) - floor)}

    faults = []
    for side, line in sides.items():
        for slope, (law, band) in SLOPE_BANDS.items():
            if abs(line[slope] - law) > band:
                faults.append(f"{side} side: {slope.replace('_', ' ')} {line[slope]:.3f} is outside "
                              f"{law:g} +- {band:g}, so the levels are off the square and cube laws")
    if result["floor_margin_db"] < FLOOR_MARGIN_DB:
        faults.append(f"the lowest product is only {result['floor_margin_db']:.1f} dB above the "
                      f"numerical floor of {floor:.1f} dBm, under {FLOOR_MARGIN_DB:g} dB")
    if result["settle_db"] > SETTLE_LIMIT_DB:
        faults.append(f"a line moved {result['settle_db']:.2f} dB from the window before, more than "
                      f"{SETTLE_LIMIT_DB:g} dB, so the run had not settled")
    result["faults"] = faults
    return result
