# ----------------------------------------------------------------------------
# test_contributions.py   tests of the per-device noise shares
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from lnameas.contributions import shares
from lnameas.wrdata import MeasureError, read_table

CASES = Path(__file__).parent / "cases"


def divider(workdir, top, bottom):
    deck = workdir / "noise_divider.spice"
    text = (CASES / "noise_divider.spice").read_text()
    deck.write_text(text.replace(".param rtop=1k rbottom=3k", f".param rtop={top} rbottom={bottom}"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_table(str(workdir / "noise_divider.txt"), min_rows=1)


# ---- known answers ---------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_divider_shares(tmp_path):
    result = shares(divider(tmp_path, "1k", "3k"))
    assert [key for _, key in result] == ["rtop", "rbot"]
    assert result[0][0] == pytest.approx(0.75, abs=0.005)
    assert result[1][0] == pytest.approx(0.25, abs=0.005)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_divider_shares_swapped(tmp_path):
    result = shares(divider(tmp_path, "3k", "1k"))
    assert [key for _, key in result] == ["rbot", "rtop"]
    assert result[0][0] == pytest.approx(0.75, abs=0.005)


# ---- bad input -------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "absent.txt"), min_rows=1)


def test_no_total_fails(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("onoise_total_r.r1 onoise_total_r.r2\n 1e-6 2e-6\n")
    with pytest.raises(MeasureError):
        shares(read_table(str(path), min_rows=1))


def test_shares_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("onoise_total onoise_total_r.r1 onoise_total_r.r2\n 1e-6 2e-7 2e-7\n")
    with pytest.raises(MeasureError):
        shares(read_table(str(path), min_rows=1))
