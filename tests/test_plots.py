# ----------------------------------------------------------------------------
# test_plots.py   reading and reduction in the datasheet plots
# ----------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lnameas.wrdata import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

MU_RUN = Path("lna.sim.mu_sweep/spec/mu_sweep/tt")


# ---- settling point ------------------------------------------------------------

def settle(name, ramp_us=1.0, vdd=1.8):
    table = read_table(str(CASES / name))
    return plots.settling_point(table, ramp_us, vdd, "vdd_hg", "xlna_hg.xcore.xbias_ksource")


@pytest.mark.parametrize("name", ["plots_startup.txt", "plots_startup_swapped.txt"])
def test_latest_bias_node_sets_the_point(name):
    # one node enters its 5 % band at 2.095 us, the other at 3.095 us; the
    # supply dip at 5.05 us must not count
    assert settle(name) == pytest.approx(3.095, abs=1e-6)


def test_dead_bias_fails():
    with pytest.raises(MeasureError, match="did not start"):
        settle("plots_startup_dead.txt")


def test_missing_waveform_fails():
    with pytest.raises(MeasureError, match="no such file"):
        settle("plots_startup_missing.txt")


# ---- least mu ------------------------------------------------------------------

@pytest.mark.parametrize("name, least, frequency", [("mu_hg.txt", 1.07, 3.8e9), ("mu_lg.txt", 1.083, 10e9)])
def test_least_point(name, least, frequency):
    table = read_table(str(CASES / "plots_run" / MU_RUN / name))
    assert plots.least_point(table, "mu") == pytest.approx((least, frequency))


# ---- gain step per seed ----------------------------------------------------------

STEP_CASE = CASES / "plots_step"


@pytest.fixture
def step_run(tmp_path):
    """A signoff run folder: values.csv, and what each sample printed as its run.log."""
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(STEP_CASE / "spec" / "values.csv", run / "spec" / "values.csv")
    for printed in sorted((STEP_CASE / "printed").glob("tt_sample_*.txt")):
        folder = run / "spec" / "ac" / printed.stem
        folder.mkdir(parents=True)
        shutil.copy(printed, folder / "run.log")
    return run


def test_step_per_seed(step_run):
    # sample 2 lists its most step first
    steps = plots.step_per_seed(step_run, "gain_step_mismatch", 3)
    assert steps == [(1, 9.5, 9.6), (2, 10.7, 10.8), (3, 9.0, 11.2)]


def test_step_wrong_sample_count_fails(step_run):
    with pytest.raises(MeasureError, match="not 1 to 4"):
        plots.step_per_seed(step_run, "gain_step_mismatch", 4)


def test_step_missing_values_fails(step_run):
    (step_run / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        plots.step_per_seed(step_run, "gain_step_mismatch", 3)


def test_step_garbled_value_fails(step_run):
    path = step_run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("tt sample 3,11.2", "tt sample 3,eleven"))
    with pytest.raises(MeasureError, match="not a number"):
        plots.step_per_seed(step_run, "gain_step_mismatch", 3)


def test_step_missing_log_fails(step_run):
    (step_run / "spec" / "ac" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(MeasureError, match="no such log"):
        plots.step_per_seed(step_run, "gain_step_mismatch", 3)


def test_step_log_that_disagrees_fails(step_run):
    log = step_run / "spec" / "ac" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("step_db = 11.2", "step_db = 12.2"))
    with pytest.raises(MeasureError, match="sample 3"):
        plots.step_per_seed(step_run, "gain_step_mismatch", 3)


# ---- run folders -----------------------------------------------------------------

def test_schematic_run_is_refused(tmp_path):
    shutil.copytree(CASES / "plots_run" / MU_RUN, tmp_path / "tt")
    (tmp_path / "tt" / "cells.spice").write_text("* The cells of bench mu_sweep\n* lna_core\n")
    with pytest.raises(MeasureError, match="not the extracted one"):
        plots.check_extracted(tmp_path / "tt")


def test_other_corner_is_refused(tmp_path):
    shutil.copytree(CASES / "plots_run" / MU_RUN, tmp_path / "tt")
    (tmp_path / "tt" / "run.sp").write_text("* run at ss, 1.62 V, 105 C\n")
    with pytest.raises(MeasureError, match="not a run at tt"):
        plots.check_extracted(tmp_path / "tt")


# ---- whole script ------------------------------------------------------------------

def draw(tmp_path, *names):
    (tmp_path / "doc").mkdir(exist_ok=True)
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *names],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)


def test_mu_plot_from_a_run(tmp_path):
    shutil.copytree(CASES / "plots_run", tmp_path / "build" / "signoff")
    result = draw(tmp_path, "mu")
    assert result.returncode == 0, result.stderr
    assert 0 < (tmp_path / "doc" / "mu_tt.png").stat().st_size < 60_000


def test_garbled_table_draws_nothing(tmp_path):
    shutil.copytree(CASES / "plots_run", tmp_path / "build" / "signoff")
    table = tmp_path / "build" / "signoff" / MU_RUN / "mu_lg.txt"
    table.write_text(table.read_text().replace("1.1400000000e+00", "nan"))
    result = draw(tmp_path, "mu")
    assert result.returncode == 1
    assert "mu plot not drawn" in result.stderr
    assert not (tmp_path / "doc" / "mu_tt.png").exists()


def test_missing_runs_fail_every_plot(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 1
    for name in plots.PLOTS:
        assert f"{name} plot not drawn" in result.stderr
    assert not list((tmp_path / "doc").iterdir())
