# ----------------------------------------------------------------------------
# test_balun.py   tests of the transformer matching tool
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from balun import BalunError, Transformer, design, extract, read_touchstone, secondary_for_load

CASES = Path(__file__).parent / "cases"
FREQ = 2.44e9


def analyse(name, freq=FREQ):
    return extract(read_touchstone(str(CASES / name), freq), freq)


# ---- hand-worked case -----------------------------------------------------------
#
# k = 0.75, Q1 = Q2 = 10 at 2.44 GHz, L1 = 4 nH, L2 = 6.27708 nH:
#   w L1 = 61.324 ohm, R1 = 6.1324 ohm, w L2 = 96.234 ohm, R2 = 9.6234 ohm
#   k^2 Q1 Q2 = 0.5625 * 100 = 56.25, sqrt(57.25) = 7.5664
#   G_Tmax = 1 - 2 (7.5664 - 1) / 56.25 = 0.76653 (eq. 8)
#   R_S = 7.5664 R1 = 46.400 ohm, X_S = -61.324 ohm (eq. 7)
#   R_Lopt = 7.5664 (1 + 100 / 57.25) R2 = 20.783 R2 = 200.0 ohm (eq. 18)
#   C_topt = 6.27708n / (9.6234^2 * 157.25) = 431.0 fF (eq. 18)
#   C_p = 4n / (6.1324^2 * 157.25) = 676.4 fF, R_p = 20.783 R1 = 127.45 ohm (eq. 19)

def check_hand_case(transformer):
    assert transformer.l1 == pytest.approx(4.0e-9, rel=1e-4)
    assert transformer.l2 == pytest.approx(6.27708e-9, rel=1e-4)
    assert transformer.r1 == pytest.approx(6.1324, abs=1e-3)
    assert transformer.r2 == pytest.approx(9.6234, abs=1e-3)
    assert transformer.k == pytest.approx(0.75, abs=1e-5)
    assert transformer.merit == pytest.approx(56.25, abs=0.01)
    assert transformer.gt_max == pytest.approx(0.76653, abs=2e-5)
    assert transformer.source_impedance.real == pytest.approx(46.400, abs=0.01)
    assert transformer.source_impedance.imag == pytest.approx(-61.324, abs=0.01)
    assert transformer.rl_opt / transformer.r2 == pytest.approx(20.783, abs=0.002)
    assert transformer.rl_opt == pytest.approx(200.0, abs=0.05)
    assert transformer.ct_opt == pytest.approx(431.0e-15, abs=0.2e-15)
    assert transformer.cp_opt == pytest.approx(676.4e-15, abs=0.2e-15)
    assert transformer.rp_opt == pytest.approx(127.45, abs=0.02)


def test_hand_case_from_touchstone():
    check_hand_case(analyse("xfmr_hand.z2p"))


def test_hand_case_from_arrays():
    w = 2 * math.pi * FREQ
    mutual = 1j * w * 0.75 * math.sqrt(4e-9 * 6.27708e-9)
    z = np.array([[6.132389 + 1j * w * 4e-9, mutual],
                  [mutual, 9.623374 + 1j * w * 6.27708e-9]])
    check_hand_case(extract(z, FREQ))


def test_between_points_is_interpolated():
    transformer = analyse("xfmr_hand.z2p", 2.42e9)
    assert transformer.l1 == pytest.approx(4.0e-9, rel=1e-5)
    assert transformer.q1 == pytest.approx(10 * 2.42 / 2.44, rel=1e-5)


def test_swapped_windings_are_detected():
    swapped = analyse("xfmr_swapped.z2p")
    # G_Tmax is symmetric, the load side is not
    assert swapped.gt_max == pytest.approx(0.76653, abs=2e-5)
    assert swapped.ct_opt == pytest.approx(676.4e-15, abs=0.2e-15)
    assert swapped.rl_opt == pytest.approx(127.45, abs=0.02)
    with pytest.raises(AssertionError):
        check_hand_case(swapped)


def test_factor_of_two_is_detected():
    hand = analyse("xfmr_hand.z2p")
    for changed in (Transformer(hand.freq, 2 * hand.r1, hand.l1, hand.r2, hand.l2, hand.k),
                    Transformer(hand.freq, hand.r1, hand.l1, hand.r2, 2 * hand.l2, hand.k),
                    Transformer(2 * hand.freq, hand.r1, hand.l1, hand.r2, hand.l2, hand.k)):
        with pytest.raises(AssertionError):
            check_hand_case(changed)


# ---- ideal-transformer limit ------------------------------------------------------

def test_ideal_limit_from_file():
    transformer = analyse("xfmr_ideal.z2p")
    assert transformer.gt_max > 0.99999
    assert transformer.gt_max < 1


def test_ideal_limit_approaches_one():
    # for large Q, 1 - G_Tmax tends to 2 / (k Q)
    previous = 0.0
    for q in (1e2, 1e4, 1e6):
        transformer = design(0.75, q, q, 200.0, FREQ, 4e-9)
        assert transformer.gt_max > previous
        assert 1 - transformer.gt_max == pytest.approx(2 / (0.75 * q), rel=0.02)
        previous = transformer.gt_max


# ---- design helper ---------------------------------------------------------------

def test_design_for_200_ohm():
    transformer = design(0.75, 10, 10, 200.0, FREQ, 4e-9)
    assert transformer.l2 == pytest.approx(6.277e-9, abs=0.002e-9)
    assert transformer.rl_opt == pytest.approx(200.0, rel=1e-9)
    assert transformer.ct_opt == pytest.approx(431.0e-15, abs=0.2e-15)
    assert transformer.cp_opt == pytest.approx(676.4e-15, abs=0.2e-15)


def test_design_scales_with_load():
    assert secondary_for_load(0.75, 10, 10, 400.0, FREQ) == pytest.approx(
        2 * secondary_for_load(0.75, 10, 10, 200.0, FREQ), rel=1e-12)


# ---- bad input -------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("xfmr_garbled.z2p", "cannot read"),
    ("xfmr_nan.z2p", "NaN"),
    ("xfmr_nonreciprocal.z2p", "not reciprocal"),
    ("xfmr_negative_r.z2p", "resistance must be positive"),
    ("xfmr_capacitive.z2p", "inductance must be positive"),
    ("xfmr_oneport.s1p", "1 ports"),
    ("xfmr_threeport.z3p", "3 ports"),
    ("missing.z2p", "no such file"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(BalunError, match=message):
        analyse(name)


def test_frequency_outside_data_fails():
    with pytest.raises(BalunError, match="outside"):
        analyse("xfmr_hand.z2p", 1.22e9)


@pytest.mark.parametrize("z", [
    np.zeros((3, 3)),
    [[1 + 1j, 2j], [2j]],
    [["a", "b"], ["c", "d"]],
    [[1 + 1j, 0], [0, 1 + 1j]],
])
def test_bad_array_fails(z):
    with pytest.raises(BalunError):
        extract(z, FREQ)


def test_coupling_of_one_fails():
    with pytest.raises(BalunError, match="coupling"):
        extract([[1 + 10j, 10j], [10j, 1 + 10j]], FREQ)


# ---- command line ------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "balun", *arguments], capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_command_prints_figures():
    result = run(str(CASES / "xfmr_hand.z2p"), "--freq", "2.44e9")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gtmax"] == pytest.approx(0.76653, abs=2e-5)
    assert values["ctopt_ff"] == pytest.approx(431.0, abs=0.2)
    assert values["cp_ff"] == pytest.approx(676.4, abs=0.2)


def test_design_command():
    result = run("design", "--k", "0.75", "--q1", "10", "--q2", "10", "--rload", "200",
                 "--freq", "2.44e9", "--l1", "4e-9", "--cload", "100e-15")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["l2_nh"] == pytest.approx(6.277, abs=0.002)
    assert values["r2_ohm"] == pytest.approx(9.623, abs=0.002)
    assert values["ct_ff"] == pytest.approx(331.0, abs=0.2)


@pytest.mark.parametrize("name", ["xfmr_garbled.z2p", "xfmr_nonreciprocal.z2p", "missing.z2p"])
def test_command_fails_on_bad_file(name):
    result = run(str(CASES / name))
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
