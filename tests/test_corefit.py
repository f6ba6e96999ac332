# ----------------------------------------------------------------------------
# test_corefit.py   model fit of the core on a known network
# ----------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lnameas import corefit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
FREQ = 2.44e9
BOLTZMANN = 1.380649e-23

KNOWN = {
    "cb": 3.8e-12, "cin": 3e-15, "cfb": 3e-15, "cgs": 0.38e-12, "ggs": 3e-4, "cg": 0.2e-12,
    "gg": 2.7e-5, "csb": 0.23e-12, "gm": 0.06, "gmb": 0.015, "k2": 3.0, "k3": -4.5, "k4": 0.0,
    "rnoise": 1000.0, "gnoise": 1.3e-3, "tau": 13e-12, "gmc": 0.05, "cc2": 0.0, "cc3": 0.0,
    "share_lg": 0.3,
    "cd": 0.35e-12, "gd": 2.3e-4, "ct": 0.35e-12, "cpo": 5e-15, "cno": 4e-15,
}


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_paths(folder, **changes):
    values = {**KNOWN, **changes}
    header = folder / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n" +
                      "".join(f".param known_{name}={value:.9e}\n" for name, value in values.items()))
    run = folder / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASES / "corefit_known.spice",
            "SIGNOFF_DIR": run}, values


def fitted(folder, **changes):
    bench = load_bench()
    paths, values = known_paths(folder, **changes)
    drives, _ = bench.core_admittances(paths, "xstage_gate")
    noise = bench.core_noise(paths)
    high = corefit.range_parameters(FREQ, drives["hg"], noise["hg"])
    low = corefit.range_parameters(FREQ, drives["lg"], noise["lg"])
    curves = bench.core_harmonics(paths, "xstage_gate", "cascode")
    return high, low, (curves["k2"], curves["k3"]), values


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return fitted(tmp_path_factory.mktemp("known"))


# ---- known network ----------------------------------------------------------------

@pytest.mark.parametrize("name", ["cb", "cin", "cfb", "cgs", "ggs", "cg", "gg", "csb", "gm", "gmb",
                                  "tau", "cd", "gd", "ct", "cpo", "cno"])
def test_each_element_of_a_known_core_is_found(known, name):
    high, low, _, values = known
    assert high[name] == pytest.approx(values[name], rel=0.02)
    assert low[name] == pytest.approx(values[name], rel=0.02)


def test_the_share_of_each_range_is_found(known):
    high, low, _, values = known
    assert high["share"] == pytest.approx(1.0, rel=0.01)
    assert low["share"] == pytest.approx(values["share_lg"], rel=0.01)


def test_the_channel_noise_is_found(known):
    high, low, _, values = known
    density = values["gnoise"] ** 2 * 4 * BOLTZMANN * 300.15 * values["rnoise"]
    assert high["sid"] == pytest.approx(density, rel=0.02)
    assert low["sid"] == pytest.approx(density, rel=0.02)


def test_the_nonlinearity_is_found(known):
    _, _, (k2, k3), values = known
    assert k2 == pytest.approx(values["k2"], rel=0.05)
    assert k3 == pytest.approx(values["k3"], rel=0.05)


def test_twice_the_transconductance_is_seen(tmp_path):
    high, _, _, _ = fitted(tmp_path, gm=0.12)
    assert high["gm"] == pytest.approx(0.12, rel=0.02)


def test_a_compressive_device_keeps_its_sign(tmp_path):
    _, _, (k2, k3), _ = fitted(tmp_path, k2=-3.0, k3=4.5)
    assert k2 == pytest.approx(-3.0, rel=0.05)
    assert k3 == pytest.approx(4.5, rel=0.05)


# The real input device's k3 moves by about 3 /V2 over 22 mV of gate voltage,
# and its gate holds a DC step for about 100 ns behind the DC block and the
# bias resistor. The loss across C_gs is taken out here so that the known core's
# gate holds a step as long. A fit 25 mV off the bias then reads k3 some
# 3 /V2 away, and the known value is only found at the bias.
@pytest.mark.parametrize("k4", [-32.0, 32.0])
def test_a_cubic_that_moves_with_the_bias_is_fitted_at_the_bias(tmp_path, k4):
    _, _, (k2, k3), _ = fitted(tmp_path, k4=k4, ggs=1e-7)
    assert k3 == pytest.approx(KNOWN["k3"], rel=0.05)
    assert k2 == pytest.approx(KNOWN["k2"], rel=0.05)


def test_a_drive_in_cosine_phase_is_refused(tmp_path, monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "HARMONIC_PHASE", 90.0)
    paths, _ = known_paths(tmp_path, k4=-32.0, ggs=1e-7)
    with pytest.raises(corefit.ExtractError, match="from the bias"):
        bench.core_harmonics(paths, "xstage_gate", "cascode")


# A cascode of i = g_mc (w + cc2 w^2 + cc3 w^3), with w the node's fall, gives by
# the inverse series g_mc w = u - (cc2/g_mc) u^2 + ((2 cc2^2 - cc3)/g_mc^2) u^3.
# The input device is made weaker so that the node swings about 12 mV, where the
# series' higher terms stay near 1 %.
@pytest.mark.parametrize("cc2, cc3", [(3.0, -10.0), (-3.0, 10.0), (0.0, -20.0), (0.0, 20.0)])
def test_the_cascode_curve_is_found(tmp_path, cc2, cc3):
    bench = load_bench()
    paths, values = known_paths(tmp_path, cc2=cc2, cc3=cc3, gm=0.02)
    curves = bench.core_harmonics(paths, "xstage_gate", "cascode")
    gmc = values["gmc"]
    assert curves["kc2"] == pytest.approx(-cc2 / gmc, rel=0.05, abs=1.0)
    assert curves["kc3"] == pytest.approx((2 * cc2 ** 2 - cc3) / gmc ** 2, rel=0.05)


def test_a_straight_cascode_has_no_curve(tmp_path):
    bench = load_bench()
    paths, _ = known_paths(tmp_path)
    curves = bench.core_harmonics(paths, "xstage_gate", "cascode")
    assert abs(curves["kc2"]) < 1.0 and abs(curves["kc3"]) < 100.0


# ---- closed forms ---------------------------------------------------------------

def test_a_cubic_curve_gives_its_coefficients():
    time = np.linspace(0, 50e-9, 5001)
    gate = 0.6 + 0.03 * np.cos(2 * np.pi * 1e8 * time) * (1 - np.exp(-time / 5e-9))
    swing = gate - gate[0]
    current = 6e-3 + 0.05 * (swing + 2.0 * swing ** 2 - 5.0 * swing ** 3) + 1e-13 * np.gradient(gate, time)
    assert corefit.nonlinearity(time, gate, current, 10e-9) == pytest.approx((2.0, -5.0), rel=1e-6)


def test_a_window_off_the_bias_is_refused():
    # a cosine start leaves the DC block's step across the window
    time = np.linspace(0, 50e-9, 5001)
    gate = 0.6 + 0.03 * (np.cos(2 * np.pi * 1e8 * time) - np.exp(-time / 100e-9))
    swing = gate - gate[0]
    current = 6e-3 + 0.05 * (swing + 2.0 * swing ** 2 - 5.0 * swing ** 3)
    with pytest.raises(corefit.ExtractError, match=r"-2[0-9.]* mV from the bias"):
        corefit.nonlinearity(time, gate, current, 10e-9)


@pytest.mark.parametrize("offset, refused", [(0.8e-3, False), (-0.8e-3, False), (1.2e-3, True), (-1.2e-3, True)])
def test_the_bias_check_holds_at_one_millivolt(offset, refused):
    time = np.linspace(0, 50e-9, 5001)
    gate = 0.6 + 0.03 * np.sin(2 * np.pi * 1e8 * time) + offset * (time >= 10e-9)
    swing = gate - gate[0]
    current = 6e-3 + 0.05 * (swing + 2.0 * swing ** 2 - 5.0 * swing ** 3)
    if refused:
        with pytest.raises(corefit.ExtractError, match="from the bias"):
            corefit.nonlinearity(time, gate, current, 10e-9)
    else:
        assert corefit.nonlinearity(time, gate, current, 10e-9) == pytest.approx((2.0, -5.0), rel=1e-6)


# ---- refused inputs ---------------------------------------------------------------

def test_too_short_a_run_is_refused():
    time = np.linspace(0, 10e-9, 40)
    with pytest.raises(corefit.ExtractError, match="need 50"):
        corefit.nonlinearity(time, np.sin(time * 1e9), np.sin(time * 1e9), 0.0)


def test_time_that_does_not_increase_is_refused():
    time = np.linspace(0, 10e-9, 100)
    time[50] = time[49]
    with pytest.raises(corefit.ExtractError, match="does not increase"):
        corefit.nonlinearity(time, np.sin(time * 1e9), np.sin(time * 1e9), 0.0)


def test_a_current_that_falls_with_the_gate_is_refused():
    time = np.linspace(0, 50e-9, 500)
    gate = 0.03 * np.sin(2 * np.pi * 1e8 * time)
    with pytest.raises(corefit.ExtractError, match="not positive"):
        corefit.nonlinearity(time, gate, -0.05 * gate, 0.0)


def test_a_cascode_node_that_rises_with_the_current_is_refused():
    time = np.linspace(0, 50e-9, 500)
    drain = 1e-3 * np.sin(2 * np.pi * 1e8 * time)
    with pytest.raises(corefit.ExtractError, match="does not conduct"):
        corefit.cascode_curve(time, drain, 0.34 + 15.0 * drain, 10e-9)


def test_a_cascode_curve_of_a_known_polynomial():
    time = np.linspace(0, 50e-9, 5001)
    drain = 5.7e-3 + 1e-3 * np.sin(2 * np.pi * 1e8 * time)
    current = drain - drain[0]
    cascode = 0.34 - 15.0 * (current - 50.0 * current ** 2 + 5000.0 * current ** 3)
    assert corefit.cascode_curve(time, drain, cascode, 10e-9) == pytest.approx((-50.0, 5000.0), rel=1e-6)


def test_a_garbled_cascode_run_is_refused():
    time = np.linspace(0, 50e-9, 500)
    drain = 1e-3 * np.sin(2 * np.pi * 1e8 * time)
    cascode = 0.34 - 15.0 * drain
    cascode[100] = np.nan
    with pytest.raises(corefit.ExtractError, match="not a number"):
        corefit.cascode_curve(time, drain, cascode, 10e-9)
    with pytest.raises(corefit.ExtractError, match="one length"):
        corefit.cascode_curve(time, drain[:-1], cascode, 10e-9)


def test_a_missing_drive_is_refused(known):
    drives = {port: {other: 1e-3 + 1e-3j for other in (*corefit.PORTS, "gate")}
              for port in corefit.PORTS if port != "drn"}
    with pytest.raises(corefit.ExtractError, match="drn"):
        corefit.range_parameters(FREQ, drives, 1e-21)


def test_a_reading_that_is_not_a_number_is_refused():
    drives = {port: {other: complex("nan") for other in (*corefit.PORTS, "gate")}
              for port in corefit.PORTS}
    with pytest.raises(corefit.ExtractError, match="not a number"):
        corefit.range_parameters(FREQ, drives, 1e-21)


def test_a_garbled_table_fails_the_bench(tmp_path):
    bench = load_bench()
    (tmp_path / "core_idd_hg.txt").write_text("idd_hg\n0.006 garbled\n")
    with pytest.raises(Exception, match="core_idd_hg"):
        bench.read(tmp_path, "core_idd_hg")


def test_a_dead_bias_fails_the_bench(tmp_path):
    bench = load_bench()
    with pytest.raises(bench.BenchError, match="did not start"):
        bench.checked_current("hg", 0.5e-3)


# ---- model card -------------------------------------------------------------------

def test_every_card_entry_is_a_parameter_of_the_model(known):
    high, low, (k2, k3), _ = known
    curves = {"k2": k2, "k3": k3, "kc2": -50.0, "kc3": 5000.0}
    card = corefit.model_card("lna_core_fit", high, low, curves, 6e-3, 6.4e-3)
    source = (ROOT / "model" / "lna.va").read_text()
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", source))
    entries = re.findall(r"^\+\s*(\w+)\s*=", card, re.MULTILINE)
    assert entries and set(entries) <= declared
    assert {"gm_hg", "gm_lg", "share_hg", "share_lg", "k3", "kc3", "idd_hg"} <= set(entries)


def test_a_card_with_a_value_that_is_not_a_number_is_refused(known):
    high, low, _, _ = known
    with pytest.raises(corefit.ExtractError):
        corefit.model_card("lna_core_fit", high, low, {"k2": math.nan, "k3": 0.0}, 6e-3, 6e-3)


# ---- intercept of the bench ---------------------------------------------------------

def known_lines(im3_law=3.0, floor=-150.0, drift=0.0):
    """tone_run with lines of a known intercept: +1 dBm on the lower side, +1.5 dBm on
    the upper one."""
    def tone_run(paths, kind, level, tones):
        if len(tones) == 1:
            return [floor, level + 18.0, floor, floor], [floor, level + 18.0, floor, floor]
        present = [im3_law * level + 16.0 + 3 * (im3_law - 3) * 40, level + 18.0, level + 18.0,
                   im3_law * level + 15.0 + 3 * (im3_law - 3) * 40]
        return present, [line + drift for line in present]
    return tone_run


def test_the_bench_intercept_of_known_lines(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench, "tone_run", known_lines())
    result = bench.linearity({}, "model")
    assert result["worst"]["iip3_dbm"] == pytest.approx(1.0, abs=1e-6)
    assert result["worst"]["side"] == "lower"
    assert result["sides"]["upper"]["iip3_dbm"] == pytest.approx(1.5, abs=1e-6)
    assert bench.linearity_figures(result)["iip3_dbm"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("lines, message", [
    (known_lines(im3_law=2.8), "cube laws"),
    (known_lines(floor=-100.0), "numerical floor"),
    (known_lines(drift=0.8), "not settled"),
])
def test_the_bench_refuses_a_judged_fault(monkeypatch, lines, message):
    bench = load_bench()
    monkeypatch.setattr(bench, "tone_run", lines)
    with pytest.raises(bench.BenchError, match=message):
        bench.linearity({}, "transistors")
