# ----------------------------------------------------------------------------
# test_mim_check.py   lone MIM check: deck, readings and the core's copy
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("mim_check", ROOT / "tools" / "mim_check.py")
mim_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mim_check)

CORE = (CASES / "mim_core.spice").read_text()


# ---- deck and readings -------------------------------------------------------------

def test_deck_reads_plate_to_plate_capacitance(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "mim_known.spice", tmp_path / "known.spice")
    (tmp_path / "deck.spice").write_text(mim_check.deck("* no kit", ["known.spice"], ["mim_unit"]))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    layout, model = mim_check.read_capacitances(result.stdout, ["mim_unit"])["mim_unit"]
    assert layout == pytest.approx(110e-15, rel=1e-6)
    assert model == pytest.approx(100e-15, rel=1e-6)


def test_missing_reading_fails():
    with pytest.raises(mim_check.CheckError, match="c_mim_max_model"):
        mim_check.read_capacitances("c_mim_max_layout = 1.9e-12\n", ["mim_max"])


@pytest.mark.parametrize("value", ["abc", "nan", "-1.6e-13", "0"])
def test_garbled_or_negative_reading_fails(value):
    with pytest.raises(mim_check.CheckError, match="c_mim_unit_layout"):
        mim_check.read_capacitances(f"c_mim_unit_layout = {value}\nc_mim_unit_model = 1.6e-13\n", ["mim_unit"])


def test_units_have_their_own_cells():
    text = mim_check.schematic()
    assert "W=8.95 L=8.95" in text and "W=30 L=30" in text
    renamed = mim_check.renamed(text, "model")
    assert ".subckt mim_unit_model TOP BOT" in renamed and ".ends mim_max_model" in renamed


# ---- the core without the plate coupling --------------------------------------------

def test_excess_comes_off_the_capacitor_between_the_plates():
    text = mim_check.without_excess(CORE, [("OUTP", "OUTN", 15.4e-15), ("DRN", "VDD", 8.0e-15)])
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("Cw")}
    assert float(lines["Cw16"][3]) == pytest.approx(3.1751e-15, rel=1e-4)
    assert float(lines["Cw0"][3]) == pytest.approx(20.3175e-15, rel=1e-4)
    assert float(lines["Cw17"][3]) == pytest.approx(4.1e-15)
    assert "X1 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 l=8.95 w=8.95" in text


def test_missing_plate_pair_fails():
    with pytest.raises(mim_check.CheckError, match="0 capacitors between OUTP and VDD"):
        mim_check.without_excess(CORE, [("OUTP", "VDD", 1e-15)])


def test_more_than_there_is_fails():
    with pytest.raises(mim_check.CheckError, match="Cw16"):
        mim_check.without_excess(CORE, [("OUTN", "OUTP", 20e-15)])
