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


# ---- refusals: frequency, design values, garbled files -------------------------------
#
# Each refusal is a BalunError for a caller of the library, and on the command line
# exit code 1 with one line 'balun: error: ...' on stderr, no traceback, no figures.

HAND_Z = [[6.132389 + 61.32389j, 57.61556j], [57.61556j, 9.623374 + 96.23374j]]


def check_refused(result, *fragments):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("balun: error: ")
    for fragment in fragments:
        assert fragment in lines[0], lines[0]


@pytest.mark.parametrize("freq", [2.44, 0.0, -2.44e9, 999e3, 100.1e9, 1e12, math.nan, math.inf])
def test_library_refuses_frequency_out_of_range(freq):
    message = "outside 1 MHz to 100 GHz" if math.isfinite(freq) else "finite"
    with pytest.raises(BalunError, match=message):
        design(0.75, 10, 10, 200.0, freq, 4e-9)
    with pytest.raises(BalunError, match=message):
        secondary_for_load(0.75, 10, 10, 200.0, freq)
    with pytest.raises(BalunError, match=message):
        extract(HAND_Z, freq)
    with pytest.raises(BalunError, match=message):
        read_touchstone(str(CASES / "xfmr_hand.z2p"), freq)
    with pytest.raises(BalunError, match=message):
        Transformer(freq, 6.1, 4e-9, 9.6, 6.3e-9, 0.75)


@pytest.mark.parametrize("freq", [1e6, 100e9])
def test_library_accepts_frequency_range_ends(freq):
    assert design(0.75, 10, 10, 200.0, freq, 4e-9).freq == freq


def test_library_refuses_frequency_that_is_not_a_number():
    with pytest.raises(BalunError, match="must be a number"):
        design(0.75, 10, 10, 200.0, "2.44e9", 4e-9)


@pytest.mark.parametrize("command", [["design"], [str(CASES / "xfmr_hand.z2p")]])
@pytest.mark.parametrize("freq", ["2.44", "0", "-2.44e9", "2e11", "1e3"])
def test_command_refuses_frequency_out_of_range(command, freq):
    check_refused(run(*command, "--freq", freq), "--freq", f"{float(freq):g} Hz",
                  "outside 1 MHz to 100 GHz", "give it in Hz")


@pytest.mark.parametrize("command", [["design"], [str(CASES / "xfmr_hand.z2p")]])
@pytest.mark.parametrize("freq, message", [("nan", "finite"), ("inf", "finite"),
                                           ("2.44GHz", "not a number")])
def test_command_refuses_frequency_that_is_no_number(command, freq, message):
    check_refused(run(*command, "--freq", freq), "--freq", message)


@pytest.mark.parametrize("arguments", [
    dict(k=0.0), dict(k=1.0), dict(k=1.5), dict(k=-0.5), dict(k=math.nan),
    dict(q1=0.0), dict(q1=-10.0), dict(q1=math.inf), dict(q2=0.0), dict(q2=math.nan),
    dict(r_load=0.0), dict(r_load=-200.0), dict(r_load=math.inf),
    dict(l1=0.0), dict(l1=-4e-9), dict(l1=math.nan),
])
def test_library_refuses_bad_design_values(arguments):
    values = dict(k=0.75, q1=10.0, q2=10.0, r_load=200.0, freq=FREQ, l1=4e-9)
    values.update(arguments)
    name = next(iter(arguments))
    with pytest.raises(BalunError, match=name if name != "k" else "coupling"):
        design(**values)


@pytest.mark.parametrize("option, value, message", [
    ("--k", "0", "coupling k must lie between 0 and 1"),
    ("--k", "1", "coupling k must lie between 0 and 1"),
    ("--k", "1.2", "coupling k must lie between 0 and 1"),
    ("--k", "-0.75", "coupling k must lie between 0 and 1"),
    ("--k", "nan", "finite"),
    ("--q1", "0", "q1 must be positive"),
    ("--q1", "-10", "q1 must be positive"),
    ("--q1", "inf", "finite"),
    ("--q2", "0", "q2 must be positive"),
    ("--q2", "nan", "finite"),
    ("--rload", "0", "rload must be positive"),
    ("--rload", "-200", "rload must be positive"),
    ("--rload", "inf", "finite"),
    ("--cload", "-100e-15", "cload must not be negative"),
    ("--cload", "nan", "finite"),
    ("--l1", "0", "l1 must be positive"),
    ("--l1", "-4e-9", "l1 must be positive"),
    ("--l1", "inf", "finite"),
    ("--l1", "4nH", "not a number"),
])
def test_design_command_refuses_bad_values(option, value, message):
    check_refused(run("design", option, value), option, message)


def test_design_command_refuses_overflow():
    check_refused(run("design", "--q1", "1e-200", "--q2", "1e-200"), "overflow")
    check_refused(run("design", "--l1", "1e300"), "not a finite number")


def test_design_command_accepts_no_mixer_capacitance():
    result = run("design", "--cload", "0")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ct_ff"] == values["ctopt_ff"]


def test_analyse_command_refuses_negative_tolerance():
    check_refused(run(str(CASES / "xfmr_hand.z2p"), "--reciprocity-tol", "-1e-3"),
                  "--reciprocity-tol", "must not be negative")
    with pytest.raises(BalunError, match="must not be negative"):
        extract(HAND_Z, FREQ, -1e-3)


def test_usage_errors_exit_with_one():
    check_refused(run(), "required: file")
    check_refused(run("design", "--bogus", "1"), "unrecognized arguments")


# garbled or unusable Touchstone files: name, frequency, fragment of the message
GARBLED = [
    ("balun_empty.z2p", FREQ, "the file is empty"),
    ("balun_no_data.z2p", FREQ, "holds no data lines"),
    ("balun_short_line.z2p", FREQ, "line 4 holds 7 numbers, a two-port data line needs 9"),
    ("balun_long_line.z2p", FREQ, "line 4 holds 11 numbers, a two-port data line needs 9"),
    ("balun_oneport_data.z2p", FREQ, "line 3 holds 3 numbers, a two-port data line needs 9"),
    ("balun_text.z2p", FREQ, "line 4: 'n/a' is not a number"),
    ("balun_descending.z2p", FREQ, "line 4: the frequency 2.44 does not rise above the 2.48"),
    ("balun_repeated.z2p", FREQ, "line 5: the frequency 2.44 does not rise above the 2.44"),
    ("balun_negative_freq.z2p", FREQ, "line 3: the frequency -2.44 is negative"),
    ("balun_bad_unit.z2p", FREQ, "'gigahertz' is not a frequency unit"),
    ("balun_no_r.z2p", FREQ, "'1' stands where R belongs"),
    ("balun_zero_reference.z2p", FREQ, "reference resistance must be positive"),
    ("balun_three_references.z2p", FREQ, "3 reference resistances, a two-port needs one or two"),
    ("balun_hfss_port_impedance.z2p", FREQ, "'! Port Impedance'"),
    ("balun_binary.z2p", FREQ, "not a text file"),
    ("balun_wrong_name.txt", FREQ, "the name must end in .s2p, .y2p or .z2p"),
    ("balun_v2_threeport.ts", FREQ, "has 3 ports, need 2"),
    ("balun_v2_truncated.ts", FREQ, "[Number of Frequencies] is 3, but the file holds 2 data lines"),
    ("balun_single_point.z2p", FREQ, "lies outside the data of"),
    ("xfmr_hand.z2p", 3e9, "lies outside the data of"),
    ("xfmr_hand.z2p", 2.3e9, "(2.4e+09 to 2.48e+09 Hz)"),
    ("xfmr_garbled.z2p", FREQ, "line 3 holds 8 numbers, a two-port data line needs 9"),
    ("xfmr_nan.z2p", FREQ, "holds NaN or infinite values"),
    ("xfmr_oneport.s1p", FREQ, "has 1 ports, need 2"),
    ("xfmr_threeport.z3p", FREQ, "has 3 ports, need 2"),
    ("missing.z2p", FREQ, "no such file"),
]


@pytest.mark.parametrize("name, freq, message", GARBLED)
def test_library_refuses_garbled_file(name, freq, message):
    with pytest.raises(BalunError) as refusal:
        read_touchstone(str(CASES / name), freq)
    assert message in str(refusal.value)
    assert name in str(refusal.value)


@pytest.mark.parametrize("name, freq, message", GARBLED)
def test_command_refuses_garbled_file(name, freq, message):
    check_refused(run(str(CASES / name), "--freq", repr(freq)), message, name)


def test_command_refuses_folder():
    check_refused(run(str(CASES)), "is a folder")


@pytest.mark.parametrize("name, message", [
    ("xfmr_nonreciprocal.z2p", "not reciprocal"),
    ("xfmr_negative_r.z2p", "resistance must be positive"),
    ("xfmr_capacitive.z2p", "inductance must be positive"),
])
def test_command_refuses_unusable_transformer(name, message):
    check_refused(run(str(CASES / name)), name, message)


@pytest.mark.parametrize("name", ["balun_noise.z2p", "balun_v2_hand.ts"])
def test_valid_variants_still_read(name):
    # noise parameter lines after the data, and Touchstone 2.0 with an upper triangle
    check_hand_case(analyse(name))
    assert analyse(name, 2.42e9).l1 == pytest.approx(4.0e-9, rel=1e-5)
