# ----------------------------------------------------------------------------
# test_noise.py   tests of the noise figure measurement
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lnameas.noise import worst_in_band
from lnameas.wrdata import MeasureError, read_table

CASES = Path(__file__).parent / "cases"
BAND = dict(rs=50.0, fmin=2.40e9, fmax=2.4835e9)


def simulate(deck, workdir):
    """Run a test deck in ngspice and return the table that it writes."""
    shutil.copy(CASES / deck, workdir / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_table(str(workdir / deck.replace(".spice", ".txt")), min_rows=1)


# ---- known answers from ngspice ------------------------------------------------------

def test_thru_reads_zero(tmp_path):
    assert worst_in_band(simulate("noise_thru.spice", tmp_path), **BAND) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("deck, expected", [
    # F = 1 + (L - 1) T / 290 K for a matched pad of loss L = 2
    ("noise_pad_27.spice", 3.08),
    ("noise_pad_105.spice", 3.61),
])
def test_matched_pad(tmp_path, deck, expected):
    assert worst_in_band(simulate(deck, tmp_path), **BAND) == pytest.approx(expected, abs=0.02)


# ---- worst in band ---------------------------------------------------------------------

@pytest.mark.parametrize("name", ["noise_rising.txt", "noise_falling.txt"])
def test_worst_in_band(name):
    # 1, 2 and 3 dB in the band, 6 dB just outside it on both sides
    assert worst_in_band(read_table(str(CASES / name)), **BAND) == pytest.approx(3.00, abs=0.005)


def test_wider_band_takes_outside_points():
    table = read_table(str(CASES / "noise_rising.txt"))
    assert worst_in_band(table, rs=50.0, fmin=2.3e9, fmax=2.6e9) == pytest.approx(6.00, abs=0.005)


def test_source_resistance_scales_noise():
    # the same density over 100 ohm halves the excess noise factor
    table = read_table(str(CASES / "noise_rising.txt"))
    assert worst_in_band(table, rs=100.0, fmin=2.40e9, fmax=2.4835e9) == pytest.approx(1.76, abs=0.01)


# ---- bad input -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "fields"),
    ("noise_text.txt", "NaN"),
    ("noise_out_of_band.txt", "no point between"),
    ("missing.txt", "no such file"),
])
def test_bad_input_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        worst_in_band(read_table(str(CASES / name), min_rows=1), **BAND)


# ---- command line ----------------------------------------------------------------------

def run(name, *extra):
    return subprocess.run([sys.executable, "-m", "lnameas.noise", str(CASES / name), *extra],
                          capture_output=True, text=True)


def test_command_prints_named_figure():
    result = run("noise_falling.txt", "--rs", "50", "--name", "nf_hg_db",
                 "--fmin", "2.40e9", "--fmax", "2.4835e9")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf_hg_db"
    assert float(value) == pytest.approx(3.00, abs=0.005)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "missing.txt"])
def test_command_fails_on_bad_input(name):
    result = run(name)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_relative_file_is_found_in_signoff_dir(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    table = read_table("noise_rising.txt")
    assert worst_in_band(table, **BAND) == pytest.approx(3.00, abs=0.005)
