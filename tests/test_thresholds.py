# ----------------------------------------------------------------------------
# test_thresholds.py   tests of the GSEL threshold measurement
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import threshold_sweeps as sweeps  # noqa: E402
from lnameas.thresholds import thresholds  # noqa: E402
from lnameas.wrdata import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
TOLERANCE = 1e-3


def measure(tmp_path, up_threshold, down_threshold, vdd=sweeps.VDD, falling=True, **options):
    up = sweeps.write_sweep(tmp_path / "up.txt", up_threshold, rising=True, falling=falling, vdd=vdd)
    down = sweeps.write_sweep(tmp_path / "down.txt", down_threshold, rising=False, falling=falling, vdd=vdd)
    return thresholds(read_table(up), read_table(down), "gsel", "vsteer", vdd, **options)


# ---- known answers -----------------------------------------------------------------

@pytest.mark.parametrize("falling", [True, False])
def test_one_threshold(tmp_path, falling):
    figures = measure(tmp_path, 0.9, 0.9, falling=falling)
    low, high = sweeps.ideal_thresholds(0.9)
    assert figures["gsel_vil_v"] == pytest.approx(low, abs=TOLERANCE)
    assert figures["gsel_vih_v"] == pytest.approx(high, abs=TOLERANCE)


def test_fraction_moves_thresholds(tmp_path):
    figures = measure(tmp_path, 0.9, 0.9, fraction=0.25)
    low, high = sweeps.ideal_thresholds(0.9, fraction=0.25)
    assert figures["gsel_vil_v"] == pytest.approx(low, abs=TOLERANCE)
    assert figures["gsel_vih_v"] == pytest.approx(high, abs=TOLERANCE)
    assert high - low < 0.6 * (sweeps.ideal_thresholds(0.9)[1] - sweeps.ideal_thresholds(0.9)[0])


@pytest.mark.parametrize("up, down", [(0.95, 0.80), (0.80, 0.95)])
def test_hysteresis_takes_the_outer_thresholds(tmp_path, up, down):
    figures = measure(tmp_path, up, down)
    assert figures["gsel_vil_v"] == pytest.approx(sweeps.ideal_thresholds(0.80)[0], abs=TOLERANCE)
    assert figures["gsel_vih_v"] == pytest.approx(sweeps.ideal_thresholds(0.95)[1], abs=TOLERANCE)


def test_low_supply(tmp_path):
    figures = measure(tmp_path, 0.7, 0.7, vdd=1.62)
    low, high = sweeps.ideal_thresholds(0.7)
    assert figures["gsel_vil_v"] == pytest.approx(low, abs=TOLERANCE)
    assert figures["gsel_vih_v"] == pytest.approx(high, abs=TOLERANCE)


# ---- bad input -----------------------------------------------------------------------

def test_no_change_of_range_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not change"):
        measure(tmp_path, 5.0, 5.0)


@pytest.mark.parametrize("threshold", [0.01, 1.79])
def test_transition_at_an_end_fails(tmp_path, threshold):
    with pytest.raises(MeasureError, match="not steady at the ends"):
        measure(tmp_path, threshold, 0.9)


def test_sweep_short_of_the_supply_fails(tmp_path):
    up = sweeps.write_sweep(tmp_path / "up.txt", 0.6, vdd=1.2)
    down = sweeps.write_sweep(tmp_path / "down.txt", 0.6, rising=False, vdd=1.2)
    with pytest.raises(MeasureError, match="not 0 to 1.8 V"):
        thresholds(read_table(up), read_table(down), "gsel", "vsteer", 1.8)


def test_sweeps_given_in_the_wrong_order_fail(tmp_path):
    up = sweeps.write_sweep(tmp_path / "up.txt", 0.9)
    down = sweeps.write_sweep(tmp_path / "down.txt", 0.9, rising=False)
    with pytest.raises(MeasureError, match="does not rise"):
        thresholds(read_table(down), read_table(up), "gsel", "vsteer", sweeps.VDD)


def test_missing_column_fails(tmp_path):
    up = sweeps.write_sweep(tmp_path / "up.txt", 0.9, names=("step", "gsel", "vcas"))
    down = sweeps.write_sweep(tmp_path / "down.txt", 0.9, rising=False)
    with pytest.raises(MeasureError, match="no column 'vsteer'"):
        thresholds(read_table(up), read_table(down), "gsel", "vsteer", sweeps.VDD)


# ---- command line ----------------------------------------------------------------------

def run(up, down, *extra):
    return subprocess.run([sys.executable, "-m", "lnameas.thresholds", str(up), str(down), *extra],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    up = sweeps.write_sweep(tmp_path / "up.txt", 0.9)
    down = sweeps.write_sweep(tmp_path / "down.txt", 0.9, rising=False)
    result = run(up, down, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    assert lines[0].startswith("gsel_vil_v = ") and lines[1].startswith("gsel_vih_v = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(sweeps.ideal_thresholds(0.9)[0], abs=TOLERANCE)


@pytest.mark.parametrize("name, message", [("threshold_garbled.txt", "fields"), ("missing.txt", "no such file")])
def test_command_refuses_bad_table(tmp_path, name, message):
    down = sweeps.write_sweep(tmp_path / "down.txt", 0.9, rising=False)
    result = run(CASES / name, down, "--vdd", "1.8")
    assert result.returncode == 1
    assert message in result.stderr and result.stdout == ""
