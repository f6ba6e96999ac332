# ----------------------------------------------------------------------------
# test_tone.py   tests of the tone gain and settling measurement
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import tone_signals  # noqa: E402

from lnameas.tone import tone  # noqa: E402
from lnameas.wrdata import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
PERIOD_NS = 1e9 / tone_signals.FREQ
COLUMNS = {"voutp": "outp", "voutn": "outn", "ioutp": "i(vloadp)", "ioutn": "i(vloadn)",
           "vcas": "vcas", "gsel": "gsel"}
TIMING = dict(hg_window=(60e-9, 140e-9), lg_window=(200e-9, 290e-9), edges=[150e-9, 300e-9])


def measure(path, settle_limit=40e-9, **changes):
    options = {**TIMING, **changes}
    return tone(read_table(str(path)), COLUMNS, tone_signals.FREQ, tone_signals.SOURCE_DBM,
                options["hg_window"], options["lg_window"], options["edges"], settle_limit)


@pytest.fixture(scope="module")
def stepped(tmp_path_factory):
    # the return to high gain waits 30 ns after the second edge
    path = tmp_path_factory.mktemp("tone") / "stepped.txt"
    return tone_signals.write_tone(path, gain_hg_db=12.0, gain_lg_db=2.0, delays=(0.0, 30e-9))


# ---- gain --------------------------------------------------------------------------

def test_gain_of_known_tone(stepped):
    figures, reasons = measure(stepped)
    assert reasons == []
    assert figures["gain_hg_db"] == pytest.approx(12.0, abs=0.05)
    assert figures["gain_lg_db"] == pytest.approx(2.0, abs=0.05)
    assert figures["step_db"] == pytest.approx(10.0, abs=0.05)


def test_other_gains(tmp_path):
    path = tone_signals.write_tone(tmp_path / "other.txt", gain_hg_db=15.0, gain_lg_db=6.0, seed=3)
    figures, _ = measure(path)
    assert figures["gain_hg_db"] == pytest.approx(15.0, abs=0.05)
    assert figures["step_db"] == pytest.approx(9.0, abs=0.05)


def test_reversed_current_fails(tmp_path):
    path = tone_signals.write_tone(tmp_path / "reversed.txt", current_sign=-1.0)
    with pytest.raises(MeasureError, match="not positive"):
        measure(path)


def test_windows_of_wrong_range_fail(stepped):
    with pytest.raises(MeasureError, match="GSEL is"):
        measure(stepped, hg_window=(200e-9, 290e-9), lg_window=(60e-9, 140e-9), edges=[150e-9, 300e-9])


def test_gain_from_ngspice_transient(tmp_path):
    # ideal gains of 2 and 0.6325 into 100 ohm a side from a matched -40 dBm source
    shutil.copy(CASES / "tone_switch.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", "tone_switch.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures, reasons = tone(read_table(str(tmp_path / "tone_switch.txt")), COLUMNS, 2.44e9, -40.0,
                            (10e-9, 40e-9), (50e-9, 80e-9), [40e-9, 80e-9], 10e-9)
    assert reasons == []
    assert figures["gain_hg_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert figures["gain_lg_db"] == pytest.approx(20 * math.log10(0.6325), abs=0.05)
    assert figures["vcas_min_v"] == pytest.approx(1.1, abs=1e-9)


# ---- settling and VCAS -------------------------------------------------------------------

def test_settling_after_each_edge(stepped):
    # a clean step reads the ten-period window, about 4.1 ns; the delayed one 30 ns more
    figures, _ = measure(stepped)
    assert figures["settle_ns_edge1"] == pytest.approx(10 * PERIOD_NS, abs=PERIOD_NS)
    assert figures["settle_ns_edge2"] == pytest.approx(30 + 10 * PERIOD_NS, abs=PERIOD_NS)


def test_settling_over_limit_gives_no_gain(stepped):
    figures, reasons = measure(stepped, settle_limit=20e-9)
    assert "gain_hg_db" not in figures and "step_db" not in figures
    assert len(reasons) == 1 and "edge 2" in reasons[0]
    assert figures["settle_ns_edge2"] == pytest.approx(34.0, abs=0.5)


def test_least_vcas_after_start_up(stepped):
    # the 0.5 V dip at 20 ns is before the first edge less 100 ns
    figures, _ = measure(stepped)
    assert figures["vcas_min_v"] == pytest.approx(0.9, abs=1e-9)


def test_window_inside_settling_limit_fails(stepped):
    with pytest.raises(MeasureError, match="inside the settling limit"):
        measure(stepped, lg_window=(160e-9, 290e-9))


def test_edge_without_gsel_change_fails(stepped):
    with pytest.raises(MeasureError, match="GSEL does not change"):
        measure(stepped, edges=[145e-9, 300e-9])


# ---- bad input ------------------------------------------------------------------------------

def test_garbled_table_fails(stepped, tmp_path):
    lines = Path(stepped).read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure(garbled)


def test_truncated_table_fails(stepped, tmp_path):
    lines = Path(stepped).read_text().splitlines()
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        measure(truncated)


def test_missing_column_fails(tmp_path):
    table = tmp_path / "short.txt"
    table.write_text(" time outp outn\n 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(MeasureError, match="no column"):
        measure(table)


# ---- command line ---------------------------------------------------------------------------

def run(path, limit="40e-9"):
    arguments = [sys.executable, "-m", "lnameas.tone", str(path), "--source-dbm", "-40",
                 "--hg-window", "60e-9", "140e-9", "--lg-window", "200e-9", "290e-9",
                 "--edges", "150e-9", "300e-9", "--settle-limit", limit]
    return subprocess.run(arguments, capture_output=True, text=True)


def test_command_prints_figures(stepped):
    result = run(stepped)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"gain_hg_db", "gain_lg_db", "step_db", "vcas_min_v",
                          "settle_ns_edge1", "settle_ns_edge2"}
    assert float(lines["gain_hg_db"]) == pytest.approx(12.0, abs=0.05)


def test_command_over_limit_says_why(stepped):
    result = run(stepped, limit="20e-9")
    assert result.returncode == 0, result.stderr
    assert "gain_hg_db" not in result.stdout
    notes = [line for line in result.stdout.splitlines() if "=" not in line]
    assert len(notes) == 1 and "limit" in notes[0]


def test_command_fails_on_missing_file(tmp_path):
    result = run(tmp_path / "missing.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""
