# ----------------------------------------------------------------------------
# test_twotone.py   tests of the spectrum lines, intercept and compression
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lnameas.twotone import (compression_point, intercept, judged_intercept, table_amplitudes, tone_amplitudes,
                             worst_intercept)
from lnameas.wrdata import MeasureError

CASES  = Path(__file__).parent / "cases"
F1     = 2.44e9
F2     = 2.45e9
LINES  = [2 * F1 - F2, F1, F2, 2 * F2 - F1]
WINDOW = (100e-9, 200e-9)
OHMS   = 50.0


def uneven_time(stop=210e-9, seed=5):
    """Time steps of 1.5 to 2.5 ps, uneven as in an ngspice transient."""
    steps = np.random.default_rng(seed).uniform(1.5e-12, 2.5e-12, int(stop / 2e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def peak(level_dbm):
    return math.sqrt(2 * OHMS * 1e-3 * 10 ** (level_dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * OHMS) / 1e-3)


# y = a1 x + a3 x^3 has its intercept where the slope-1 and slope-3 lines meet,
# at a peak input of sqrt(4/3 |a1/a3|) a tone
A1        = 10.0
IIP3_DBM  = -5.0
A3        = -4 / 3 * A1 / peak(IIP3_DBM) ** 2


def cubic_lines(level_dbm, tones=(F1, F2), a3=A3, time=None):
    time = uneven_time() if time is None else time
    x = sum(peak(level_dbm) * np.cos(2 * math.pi * freq * time + phase)
            for freq, phase in zip(tones, (0.3, -1.1)))
    y = A1 * x + a3 * x ** 3
    return [dbm(amplitude) for amplitude in tone_amplitudes(time, y, LINES, *WINDOW)]


def sweep(levels, **changes):
    lines = [cubic_lines(level, **changes) for level in levels]
    return [line[1] for line in lines], [line[0] for line in lines], [line[3] for line in lines]


# ---- spectrum lines --------------------------------------------------------------------

def test_amplitudes_of_known_lines():
    time = uneven_time()
    signal = (0.3 * np.cos(2 * math.pi * F1 * time + 0.4) + 0.1 * np.cos(2 * math.pi * F2 * time - 1.0)
              + 2e-4 * np.cos(2 * math.pi * LINES[0] * time + 2.0) + 5e-5 * np.sin(2 * math.pi * LINES[3] * time)
              + 0.05 + 0.02 * np.cos(2 * math.pi * 2 * F1 * time))
    amplitudes = tone_amplitudes(time, signal, LINES, *WINDOW)
    assert amplitudes == pytest.approx([2e-4, 0.3, 0.1, 5e-5], rel=1e-3)


def test_line_absent_reads_far_down():
    time = uneven_time()
    signal = np.cos(2 * math.pi * F1 * time)
    lower, tone, upper = tone_amplitudes(time, signal, [LINES[0], F1, LINES[3]], *WINDOW)
    assert tone == pytest.approx(1.0, rel=1e-4)
    assert 20 * math.log10(max(lower, upper)) < -120


def test_window_of_two_periods():
    time = uneven_time(stop=320e-9)
    signal = 0.2 * np.cos(2 * math.pi * F2 * time)
    assert tone_amplitudes(time, signal, [F2], 100e-9, 300e-9)[0] == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("window", [(100e-9, 195e-9), (100e-9, 150.1e-9)])
def test_window_of_broken_periods_fails(window):
    time = uneven_time()
    with pytest.raises(MeasureError, match="not a whole number"):
        tone_amplitudes(time, np.cos(2 * math.pi * F1 * time), LINES, *window)


@pytest.mark.parametrize("window", [(150e-9, 250e-9), (-50e-9, 50e-9)])
def test_window_outside_data_fails(window):
    time = uneven_time()
    with pytest.raises(MeasureError, match="outside the data"):
        tone_amplitudes(time, np.cos(2 * math.pi * F1 * time), LINES, *window)


def test_time_that_does_not_increase_fails():
    time = uneven_time()
    time[5000], time[5001] = time[5001], time[5000]
    with pytest.raises(MeasureError, match="does not increase"):
        tone_amplitudes(time, np.cos(2 * math.pi * F1 * time), LINES, *WINDOW)


def test_repeated_time_fails():
    time = uneven_time()
    time[5001] = time[5000]
    with pytest.raises(MeasureError, match="does not increase"):
        tone_amplitudes(time, np.cos(2 * math.pi * F1 * time), LINES, *WINDOW)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_not_finite_fails(bad):
    time = uneven_time()
    signal = np.cos(2 * math.pi * F1 * time)
    signal[7000] = bad
    with pytest.raises(MeasureError, match="NaN or infinite"):
        tone_amplitudes(time, signal, LINES, *WINDOW)


def test_unequal_lengths_fail():
    time = uneven_time()
    with pytest.raises(MeasureError, match="points"):
        tone_amplitudes(time, np.cos(2 * math.pi * F1 * time)[:-1], LINES, *WINDOW)


def test_garbled_signal_fails():
    with pytest.raises(MeasureError, match="not a number"):
        tone_amplitudes([0.0, 1e-9, 2e-9], ["0", "x1", "0"], LINES, 0.0, 1e-9)


def test_too_short_data_fails():
    with pytest.raises(MeasureError):
        tone_amplitudes([0.0], [1.0], LINES, *WINDOW)


# ---- intercept ------------------------------------------------------------------------------

def test_intercept_of_cubic():
    levels = [-45.0, -40.0, -35.0, -30.0]
    fundamental, lower, upper = sweep(levels)
    for im3 in (lower, upper):
        result = intercept(levels, fundamental, im3)
        assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
        assert result["oip3_dbm"] == pytest.approx(IIP3_DBM + 20 * math.log10(A1), abs=0.05)
        assert result["slope_fundamental"] == pytest.approx(1.0, abs=0.01)
        assert result["slope_im3"] == pytest.approx(3.0, abs=0.01)


def test_intercept_follows_the_cubic_term():
    # a cubic term four times as strong moves the intercept 6 dB down
    levels = [-45.0, -40.0, -35.0]
    fundamental, lower, _ = sweep(levels, a3=4 * A3)
    assert intercept(levels, fundamental, lower)["iip3_dbm"] == pytest.approx(IIP3_DBM - 6.02, abs=0.05)


def test_intercept_of_exact_lines():
    levels = [-40.0, -35.0, -30.0]
    result = intercept(levels, [level + 20 for level in levels], [3 * level + 40 for level in levels])
    assert result == pytest.approx({"iip3_dbm": -10.0, "oip3_dbm": 10.0,
                                    "slope_fundamental": 1.0, "slope_im3": 3.0})


def test_intercept_in_either_order():
    levels = [-40.0, -37.0, -33.0, -30.0]
    fundamental = [-20.1, -17.0, -13.1, -10.2]
    im3 = [-90.5, -81.2, -68.8, -60.1]
    forward = intercept(levels, fundamental, im3)
    backward = intercept(levels[::-1], fundamental[::-1], im3[::-1])
    assert backward == pytest.approx(forward)
    assert forward["iip3_dbm"] == pytest.approx((np.mean(np.subtract(fundamental, levels))
                                                 - np.mean(np.subtract(im3, np.multiply(3, levels)))) / 2)


def test_slope_two_is_shown():
    # a product that rises 2 dB a dB is no third-order product, and the slope says so
    levels = [-40.0, -35.0, -30.0]
    result = intercept(levels, [level + 20 for level in levels], [2 * level - 10 for level in levels])
    assert result["slope_im3"] == pytest.approx(2.0)


@pytest.mark.parametrize("levels, fundamental, im3, message", [
    ([-40.0], [-20.0], [-90.0], "need at least 2"),
    ([-40.0, -35.0], [-20.0], [-90.0, -75.0], "2 levels but 1"),
    ([-40.0, -35.0], [-20.0, -15.0], [-90.0, math.nan], "NaN"),
    ([-40.0, -40.0], [-20.0, -15.0], [-90.0, -75.0], "given twice"),
    ([-40.0, "low"], [-20.0, -15.0], [-90.0, -75.0], "not a number"),
    ([], [], [], "need at least 2"),
])
def test_intercept_refuses_bad_sweeps(levels, fundamental, im3, message):
    with pytest.raises(MeasureError, match=message):
        intercept(levels, fundamental, im3)


def test_worst_side_in_either_order():
    weak = {"iip3_dbm": -6.0, "oip3_dbm": 12.0, "slope_fundamental": 1.0, "slope_im3": 3.0}
    strong = {"iip3_dbm": -5.5, "oip3_dbm": 12.5, "slope_fundamental": 1.0, "slope_im3": 3.0}
    assert worst_intercept({"lower": weak, "upper": strong})["side"] == "lower"
    assert worst_intercept({"lower": strong, "upper": weak})["side"] == "upper"
    assert worst_intercept({"upper": weak, "lower": strong})["iip3_dbm"] == -6.0


def test_worst_side_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        worst_intercept({})
    with pytest.raises(MeasureError, match="not a number"):
        worst_intercept({"lower": {"iip3_dbm": math.nan}})


# ---- compression --------------------------------------------------------------------------------

def test_compression_of_cubic():
    # one tone: gain 1 + 3/4 (a3/a1) A^2 falls 1 dB at A^2 = 4/3 (1 - 10^-0.05) |a1/a3|
    expected = dbm(math.sqrt(4 / 3 * (1 - 10 ** -0.05) * abs(A1 / A3)))
    levels = np.arange(-40.0, -5.0, 0.5)
    gain = [20 * math.log10(abs(1 + 0.75 * A3 / A1 * peak(level) ** 2)) for level in levels]
    assert compression_point(levels, gain) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(IIP3_DBM - 9.64, abs=0.01)


def test_compression_from_lines():
    time = uneven_time()
    levels = [-40.0, -30.0, -20.0, -17.0, -16.0, -15.0, -14.0, -13.0, -12.0]
    gain = []
    for level in levels:
        y = A1 * peak(level) * np.cos(2 * math.pi * F1 * time) + A3 * (peak(level) * np.cos(2 * math.pi * F1 * time)) ** 3
        gain.append(dbm(tone_amplitudes(time, y, [F1], *WINDOW)[0]) - level)
    assert compression_point(levels, gain) == pytest.approx(IIP3_DBM - 9.64, abs=0.05)


def test_compression_by_hand_in_either_order():
    levels = [-40.0, -20.0, -15.0, -10.0]
    gain = [18.0, 17.9, 17.2, 16.5]
    assert compression_point(levels, gain) == pytest.approx(-15 + 5 * 0.2 / 0.7)
    assert compression_point(levels[::-1], gain[::-1]) == pytest.approx(-15 + 5 * 0.2 / 0.7)
    assert compression_point(levels, gain, drop=0.5) == pytest.approx(-20 + 5 * 0.4 / 0.7)


def test_compression_that_never_comes_fails():
    with pytest.raises(MeasureError, match="never 1 dB"):
        compression_point([-40.0, -30.0, -20.0], [18.0, 17.9, 17.5])


@pytest.mark.parametrize("levels, gain, drop", [
    ([-40.0], [18.0], 1.0),
    ([-40.0, -30.0], [18.0], 1.0),
    ([-40.0, -30.0], [18.0, math.nan], 1.0),
    ([-40.0, -30.0], [18.0, 16.0], 0.0),
    ([-40.0, -30.0], [18.0, 16.0], -1.0),
])
def test_compression_refuses_bad_sweeps(levels, gain, drop):
    with pytest.raises(MeasureError):
        compression_point(levels, gain, drop)


# ---- ngspice tables ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cubic_table(tmp_path_factory):
    # the deck's copies carry -40, -35 and -30 dBm a tone into a3 = -421.637
    folder = tmp_path_factory.mktemp("twotone")
    shutil.copy(CASES / "twotone_cubic.spice", folder)
    result = subprocess.run(["ngspice", "-b", "twotone_cubic.spice"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "twotone_cubic.txt"


def test_intercept_from_ngspice(cubic_table):
    lines = [[dbm(amplitude) for amplitude in table_amplitudes(cubic_table, f"out{copy}", LINES, *WINDOW)]
             for copy in (1, 2, 3)]
    result = intercept([-40.0, -35.0, -30.0], [line[1] for line in lines], [line[0] for line in lines])
    assert result["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
    assert result["slope_im3"] == pytest.approx(3.0, abs=0.01)
    assert lines[0][0] == pytest.approx(-90.0, abs=0.05)


def test_garbled_table_fails(cubic_table, tmp_path):
    lines = cubic_table.read_text().splitlines()
    lines[20000] = lines[20000].replace("e", "x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        table_amplitudes(garbled, "out1", LINES, *WINDOW)


def test_table_ending_before_window_fails(cubic_table, tmp_path):
    lines = cubic_table.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="outside the data"):
        table_amplitudes(short, "out1", LINES, *WINDOW)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        table_amplitudes(tmp_path / "missing.txt", "out1", LINES, *WINDOW)


def test_missing_column_fails(cubic_table):
    with pytest.raises(MeasureError, match="no column"):
        table_amplitudes(cubic_table, "out4", LINES, *WINDOW)


# ---- judged two-tone run ---------------------------------------------------------------------

LEVELS = [-40.0, -35.0, -30.0]


def known_rows(lower_law=3.0, upper_law=3.0, tone_law=1.0):
    """Lines of +1 dBm IIP3 on the lower side and +1.5 dBm on the upper one at -35 dBm."""
    return [[lower_law * (level + 35) - 89.0, tone_law * (level + 35) - 17.0, tone_law * (level + 35) - 17.0,
             upper_law * (level + 35) - 90.0] for level in LEVELS]


def test_judged_intercept_of_known_lines():
    rows = known_rows()
    result = judged_intercept(LEVELS, rows, rows, -150.0)
    assert result["faults"] == []
    assert result["sides"]["lower"]["iip3_dbm"] == pytest.approx(1.0)
    assert result["sides"]["upper"]["iip3_dbm"] == pytest.approx(1.5)
    assert result["worst"]["side"] == "lower"
    assert result["floor_margin_db"] == pytest.approx(-105.0 + 150.0)
    assert result["settle_db"] == 0.0


def test_judged_intercept_of_cubic_lines():
    fundamental, lower, upper = sweep(LEVELS)
    rows = [[low, tone, tone, up] for low, tone, up in zip(lower, fundamental, upper)]
    result = judged_intercept(LEVELS, rows, rows, -200.0)
    assert result["faults"] == []
    assert result["worst"]["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)


def test_judged_intercept_picks_the_weaker_side_in_either_order():
    rows = known_rows()
    swapped = [[row[3] - 1.0, row[1], row[2], row[0] + 1.0] for row in rows]
    assert judged_intercept(LEVELS, swapped, swapped, -150.0)["worst"]["side"] == "upper"
    assert judged_intercept(LEVELS, swapped, swapped, -150.0)["worst"]["iip3_dbm"] == pytest.approx(0.5)
    assert judged_intercept(LEVELS[::-1], rows[::-1], rows[::-1], -150.0)["worst"]["side"] == "lower"
    assert judged_intercept(LEVELS[::-1], rows[::-1], rows[::-1], -150.0)["worst"]["iip3_dbm"] == pytest.approx(1.0)


@pytest.mark.parametrize("laws, refused", [
    ({"tone_law": 1.04}, False), ({"tone_law": 0.96}, False),
    ({"tone_law": 1.06}, True), ({"tone_law": 0.94}, True),
    ({"lower_law": 3.12}, False), ({"upper_law": 2.88}, False),
    ({"lower_law": 3.2}, True), ({"upper_law": 2.8}, True),
])
def test_judged_intercept_holds_the_slope_bands(laws, refused):
    rows = known_rows(**laws)
    faults = judged_intercept(LEVELS, rows, rows, -150.0)["faults"]
    assert bool(faults) == refused
    if refused:
        assert "square and cube laws" in faults[0]


@pytest.mark.parametrize("floor, refused", [(-126.0, False), (-124.0, True), (-100.0, True)])
def test_judged_intercept_refuses_a_floor_near_the_products(floor, refused):
    # the lowest product is -105 dBm, so the floor must lie 20 dB under it
    rows = known_rows()
    faults = judged_intercept(LEVELS, rows, rows, floor)["faults"]
    assert bool(faults) == refused
    if refused:
        assert "numerical floor" in faults[0]


@pytest.mark.parametrize("drift, refused", [(0.4, False), (-0.4, False), (0.6, True), (-0.6, True)])
def test_judged_intercept_refuses_an_unsettled_window(drift, refused):
    rows = known_rows()
    earlier = [list(row) for row in rows]
    earlier[1][3] += drift
    faults = judged_intercept(LEVELS, rows, earlier, -150.0)["faults"]
    assert bool(faults) == refused
    if refused:
        assert "not settled" in faults[0]


@pytest.mark.parametrize("present, earlier, floor, message", [
    ([[0.0, 1.0, 2.0]] * 3, None, -150.0, "four lines"),
    (None, [[0.0, 1.0, 2.0, 3.0]] * 2, -150.0, "3 levels but 2 rows"),
    (None, None, math.nan, "NaN"),
    ([[math.nan, 1.0, 2.0, 3.0]] * 3, None, -150.0, "NaN"),
    ([["-90", "x", "-20", "-90"]] * 3, None, -150.0, "not a number"),
])
def test_judged_intercept_refuses_garbled_lines(present, earlier, floor, message):
    rows = known_rows()
    with pytest.raises(MeasureError, match=message):
        judged_intercept(LEVELS, rows if present is None else present, rows if earlier is None else earlier, floor)
