# ----------------------------------------------------------------------------
# test_startup.py   tests of the start-up time measurement
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from lnameas.startup import startup
from lnameas.wrdata import MeasureError, read_table

CASES = Path(__file__).parent / "cases"

# 1 us ramp to 1.8 V, so t_1.62 = 0.9 us; branch current 25 uA
OPTIONS = dict(ramp_us=1.0, vdd=1.8, current="i(vbias)", design=25e-6, ignore=["v(vdd)"])


def measure(name, **changes):
    return startup(read_table(str(CASES / name)), **{**OPTIONS, **changes})


def test_settled_during_ramp_reads_zero():
    figures, note = measure("startup_early.txt")
    assert figures["startup_us"] == 0.0
    assert note is None


def test_late_start_reads_its_delay():
    # every column moves between 2.3 and 2.4 us and enters its 5 % band at 2.395 us
    figures, _ = measure("startup_late.txt")
    assert figures["startup_us"] == pytest.approx(1.5, abs=0.05)
    assert figures["settle_i_vbias_us"] == pytest.approx(2.395, abs=1e-6)


@pytest.mark.parametrize("name", ["startup_vcas_late.txt", "startup_vcas_late_swapped.txt"])
def test_latest_column_wins(name):
    # the current settles at 0.475 us, VCAS enters its band at 3.893 us
    figures, _ = measure(name)
    assert figures["settle_i_vbias_us"] == pytest.approx(0.475, abs=1e-6)
    assert figures["settle_vcas_us"] == pytest.approx(3.893, abs=0.001)
    assert figures["startup_us"] == pytest.approx(3.0, abs=0.05)


def test_dead_bias_reads_whole_window():
    figures, note = measure("startup_dead.txt")
    assert figures["startup_us"] == pytest.approx(6.0 - 0.9, abs=1e-9)
    assert "did not start" in note


def test_current_of_wrong_sign_reads_as_dead():
    figures, note = measure("startup_early.txt", design=-25e-6)
    assert figures["startup_us"] == pytest.approx(3.0 - 0.9, abs=1e-9)
    assert note is not None


def test_slow_ramp_at_low_supply():
    # 2 us ramp to 1.62 V: t_1.62 is the ramp's end, after the late start's 2.395 us
    figures, _ = measure("startup_late.txt", ramp_us=2.0, vdd=1.62)
    assert figures["startup_us"] == pytest.approx(0.395, abs=0.01)


def test_run_ending_before_threshold_fails():
    with pytest.raises(MeasureError, match="before the supply reaches"):
        measure("startup_early.txt", ramp_us=10.0)


@pytest.mark.parametrize("name, message", [
    ("startup_garbled.txt", "fields"),
    ("startup_nan.txt", "NaN"),
    ("startup_no_header.txt", "vector names"),
    ("missing.txt", "no such file"),
])
def test_bad_waveform_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure(name)


def test_unknown_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        measure("startup_early.txt", current="i(vmissing)")


# ---- command line ------------------------------------------------------------------

def run(name, *extra):
    arguments = [sys.executable, "-m", "lnameas.startup", str(CASES / name), "--ramp-us", "1",
                 "--vdd", "1.8", "--current", "i(vbias)", "--design", "25e-6", "--ignore", "v(vdd)", *extra]
    return subprocess.run(arguments, capture_output=True, text=True)


def test_command_prints_figures():
    result = run("startup_late.txt")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["startup_us"]) == pytest.approx(1.495, abs=1e-3)
    assert set(lines) == {"startup_us", "settle_i_vbias_us", "settle_vbn_us", "settle_vcas_us"}


def test_command_dead_bias_note_has_no_figure_form():
    result = run("startup_dead.txt")
    assert result.returncode == 0, result.stderr
    notes = [line for line in result.stdout.splitlines() if "=" not in line]
    assert len(notes) == 1 and "did not start" in notes[0]


@pytest.mark.parametrize("name", ["startup_garbled.txt", "missing.txt"])
def test_command_fails_on_bad_waveform(name):
    result = run(name)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
