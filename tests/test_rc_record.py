# ----------------------------------------------------------------------------
# test_rc_record.py   RC record: copies, figures read and agreement
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("rc_record", ROOT / "tools" / "rc_record.py")
rc_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc_record)

C_ONLY = {"gain_hg": 18.0, "step_least": 9.9, "step_most": 10.0, "s11_hg": -18.0, "s11_lg": -17.0,
          "peak_hg": 2.440, "nf_hg": 1.80, "idd_hg": 5.0, "idd_lg": 6.0}


def run_folder(tmp_path, values="rc_values.csv", log="rc_ac_printed.txt"):
    folder = tmp_path / "run"
    (folder / "spec" / "ac" / "tt").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    shutil.copy(CASES / log, folder / "spec" / "ac" / "tt" / "run.log")
    return folder


# ---- copies for the RC run -------------------------------------------------------

DECKS = {"ac": "build/rc/ac.spice", "noise": "build/rc/noise.spice"}
LADDER = (CASES / "rc_ladder.spice").read_text()


def test_configuration_takes_the_rc_extraction_and_the_rc_decks():
    text = rc_record.rc_configuration((ROOT / "signoff" / "lna.toml").read_text(), DECKS)
    assert 'parasitics = "rc"' in text and "extracted =" not in text
    assert 'deck = "build/rc/ac.spice"' in text and 'deck = "build/rc/noise.spice"' in text
    assert 'deck = "benches/stability.spice"' in text


def test_configuration_of_a_variant_names_its_netlist():
    text = rc_record.rc_configuration((ROOT / "signoff" / "lna.toml").read_text(), {"ac": "build/rc/ac.spice"},
                                      "build/rc/gate.spice")
    assert 'parasitics = "rc"\nextracted = "build/rc/gate.spice"\n' in text
    assert 'deck = "benches/noise.spice"' in text


def test_configuration_without_the_extracted_core_fails():
    text = (ROOT / "signoff" / "lna.toml").read_text().replace('extracted = "build/pex/lna_core.spice"\n', "")
    with pytest.raises(rc_record.RecordError, match="found 0 times"):
        rc_record.rc_configuration(text, DECKS)


def test_top_level_loses_only_the_gate_resistor():
    source = (ROOT / "spice" / "lna.spice").read_text()
    text = rc_record.rc_top(source)
    assert "\nrgate" not in text and "vgate    gate_coil  gin" in text
    assert [line for line in text.splitlines() if line.startswith("lroute")] == \
           [line for line in source.splitlines() if line.startswith("lroute")]


def test_klu_only_where_asked_for():
    ac = rc_record.rc_deck((ROOT / "benches" / "ac.spice").read_text(), "build/rc/lna.spice", True, "ac")
    noise = rc_record.rc_deck((ROOT / "benches" / "noise.spice").read_text(), "build/rc/lna.spice", False, "noise")
    estimate = rc_record.rc_deck((ROOT / "benches" / "ac.spice").read_text(), "spice/lna.spice", True, "ac")
    assert ".options num_threads=1 klu" in ac and ".include build/rc/lna.spice" in ac
    assert "\noption sparse\ntran 5n 4u\n" in ac
    assert "klu" not in noise and ".include build/rc/lna.spice" in noise
    assert ".options num_threads=1 klu" in estimate and ".include spice/lna.spice" in estimate


def test_shorted_net_is_one_node():
    text = rc_record.shorted(LADDER, ["n"])
    resistors = [line for line in text.splitlines() if line.startswith("R")]
    assert resistors == ["R6 S S__t1 0.5"]
    assert "X1 n G S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15" in text
    assert "X3 P n sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text


def test_bodies_move_to_the_pin_node():
    text = rc_record.tied_bodies(LADDER.replace(" S VSS sky130", " S VSS__t9 sky130"))
    assert text.count(" G S VSS sky130_fd_pr__nfet_01v8") == 2
    with pytest.raises(rc_record.RecordError, match="no MOS body"):
        rc_record.tied_bodies(LADDER)


def test_shorting_a_net_with_no_resistor_fails():
    with pytest.raises(rc_record.RecordError, match="no resistor inside G"):
        rc_record.shorted(LADDER, ["G"])


# ---- resistance between pins ---------------------------------------------------------

def test_resistance_from_a_plate_to_both_fingers():
    assert rc_record.resistance(LADDER, "n", ["P"], ["G"]) == pytest.approx(2.0)
    assert rc_record.resistance(LADDER, "n", ["G"], ["P"]) == pytest.approx(2.0)
    assert rc_record.resistance(LADDER, "n", "n", ["G"]) == pytest.approx(1.0)


def test_resistance_to_no_pin_fails():
    with pytest.raises(rc_record.RecordError, match="no node of n"):
        rc_record.resistance(LADDER, "n", ["P"], ["Q"])


def test_resistance_between_parts_that_do_not_meet_fails():
    with pytest.raises(rc_record.RecordError, match="not joined"):
        rc_record.resistance(LADDER, "n", "n__y", ["G"])


# ---- figures ---------------------------------------------------------------------

def test_figures_of_a_run(tmp_path):
    found = rc_record.figures([run_folder(tmp_path)])
    assert found["gain_hg"] == pytest.approx(18.0094)
    assert (found["step_least"], found["step_most"]) == pytest.approx((9.86965, 9.98336))
    assert (found["s11_hg"], found["s11_lg"]) == pytest.approx((-18.015, -16.8943))
    assert (found["peak_hg"], found["nf_hg"]) == pytest.approx((2.44, 1.71458))
    assert (found["idd_hg"], found["idd_lg"]) == pytest.approx((5.80693, 6.18499))


def test_figures_of_an_ac_run_and_a_noise_run(tmp_path):
    ac = run_folder(tmp_path)
    values = ac / "spec" / "values.csv"
    lines = values.read_text().splitlines(True)
    values.write_text("".join(line for line in lines if not line.startswith("nf_hg")))
    noise = tmp_path / "noise" / "spec"
    noise.mkdir(parents=True)
    (noise / "values.csv").write_text(lines[0] + "nf_hg,tt,2.37222,dB,extracted\n")
    found = rc_record.figures([ac, noise.parent])
    assert (found["nf_hg"], found["gain_hg"], found["idd_hg"]) == pytest.approx((2.37222, 18.0094, 5.80693))
    (noise / "values.csv").unlink()
    with pytest.raises(rc_record.RecordError, match="values.csv"):
        rc_record.figures([ac, noise.parent])


def test_step_range_in_either_order():
    forward = "row,where,value\ngain_step,tt,9.1\ngain_step,tt,10.4\n"
    backward = "row,where,value\ngain_step,tt,10.4\ngain_step,tt,9.1\n"
    for text in (forward, backward):
        found = rc_record.read_values(text, "case")
        assert (found["step_least"], found["step_most"]) == (9.1, 10.4)


def test_missing_figure_fails(tmp_path):
    folder = run_folder(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("nf_hg")))
    with pytest.raises(rc_record.RecordError, match="nf_hg"):
        rc_record.figures([folder])


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "ac" / "tt" / "run.log").unlink()
    with pytest.raises(rc_record.RecordError, match="run.log"):
        rc_record.figures([folder])


def test_garbled_table_fails(tmp_path):
    with pytest.raises(rc_record.RecordError, match="columns"):
        rc_record.figures([run_folder(tmp_path, values="rc_garbled.csv")])


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_garbled_value_fails(value):
    with pytest.raises(rc_record.RecordError, match="gain_hg"):
        rc_record.read_values(f"row,where,value\ngain_hg,tt,{value}\n", "case")
    with pytest.raises(rc_record.RecordError, match="idd_op_hg_ma"):
        rc_record.read_printed(f"idd_op_hg_ma = {value or 'x'}\n", "case")


def test_row_twice_fails():
    with pytest.raises(rc_record.RecordError, match="twice"):
        rc_record.read_values("row,where,value\nnf_hg,tt,1.7\nnf_hg,tt,1.9\n", "case")


# ---- agreement -------------------------------------------------------------------

def test_differences_in_their_own_units():
    rc = dict(C_ONLY, gain_hg=17.75, peak_hg=2.432, idd_hg=5.1, idd_lg=5.94)
    result = rc_record.agreement(C_ONLY, rc)
    assert result["gain_hg"] == (pytest.approx(-0.25), True)
    assert result["peak_hg"] == (pytest.approx(-0.008), True)
    assert result["idd_hg"] == (pytest.approx(2.0), True)
    assert result["idd_lg"] == (pytest.approx(-1.0), True)
    assert result["s11_hg"] == (pytest.approx(0.0), None)


def test_figures_outside_their_agreement():
    rc = dict(C_ONLY, gain_hg=17.6, step_most=10.35, peak_hg=2.452, nf_hg=2.2, idd_hg=10.0)
    result = rc_record.agreement(C_ONLY, rc)
    assert result["gain_hg"] == (pytest.approx(-0.4), False)
    assert result["step_most"] == (pytest.approx(0.35), False)
    assert result["peak_hg"] == (pytest.approx(0.012), False)
    assert result["nf_hg"] == (pytest.approx(0.4), False)
    assert result["idd_hg"] == (pytest.approx(100.0), False)
    assert result["step_least"][1] and result["idd_lg"][1]


def test_record_lists_the_figures_outside():
    rc = dict(C_ONLY, nf_hg=2.3)
    variants = {"gate": dict(rc, nf_hg=2.0, gain_hg=18.2), "bodies": dict(rc), "cascode": dict(rc),
                "drain": {key: value for key, value in C_ONLY.items() if key != "nf_hg"}}
    text, outside = rc_record.record(C_ONLY, rc, variants, [("M1's gate", "xstage_gate", 8.0)],
                                     ["make rc"], 6.0, 21000)
    assert outside == ["Noise figure, high gain, band, most"]
    assert "* Noise figure, high gain, band, most" in text
    rows = [line for line in text.splitlines() if line.startswith("Noise figure")]
    assert rows[0].split()[-5:] == ["1.80", "2.30", "+0.50", "0.3", "no"]
    assert rows[1].split()[-4:] == ["2.30", "-0.30", "+0.00", "+0.00"]
    gain = [line for line in text.splitlines() if line.startswith("High-gain gain")][1]
    assert gain.split()[-5:] == ["18.00", "+0.20", "+0.00", "+0.00", "+0.00"]
    assert "21000 resistors" in text and "    make rc" in text
    assert any(line.split()[-2:] == ["xstage_gate", "8.000"] for line in text.splitlines())
