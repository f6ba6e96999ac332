# ----------------------------------------------------------------------------
# test_margins.py   saturation margin bench: netlist, log and worst pick
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("margins_bench", ROOT / "benches" / "margins.py")
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

NETLIST = (CASES / "margins_cells.spice").read_text()
PARTS = margins.devices(NETLIST)


def log_text(values, currents=(6.0e-3, 6.3e-3)):
    """A margins log with the given {(range, instance): (vds, vdsat)}, other devices 0.5 V over 0.1 V."""
    lines = ["Circuit: saturation margins", "Note: Starting dynamic gmin stepping"]
    for gain_range, current in zip(("high", "low"), currents):
        lines += [f"range = {gain_range}", f"-i(vsupply) = {current:.6e}"]
        for part in PARTS:
            vds, vdsat = values.get((gain_range, part[1]), (0.5, 0.1))
            name = margins.probe(*part)
            lines += [f"{name}[vds] = {vds:.10e}", f"{name}[vdsat] = {vdsat:.10e}"]
    return "\n".join(lines) + "\n"


# ---- netlist -------------------------------------------------------------------

def test_devices_of_the_biased_leaves_only():
    names = [(leaf, instance) for leaf, instance, model in PARTS]
    assert ("lna_stage", "xm1") in names
    assert ("lna_bias", "xmp4") in names
    assert ("lna_steer", "xmswp") in names
    assert not any(leaf == "lna_decap" for leaf, _ in names)
    assert dict(((leaf, instance), model) for leaf, instance, model in PARTS)[("lna_bias", "xmp4")] \
        == "sky130_fd_pr__pfet_01v8_lvt"


def test_probe_names_follow_the_hierarchy():
    assert margins.probe("lna_bias", "xmp4", "sky130_fd_pr__pfet_01v8_lvt") == \
        "@m.xlna.xcore.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt"


def test_netlist_without_a_leaf_fails():
    text = NETLIST.replace(".subckt lna_steer", ".subckt lna_other")
    with pytest.raises(margins.BenchError, match="lna_steer"):
        margins.devices(text)


# ---- known answers -------------------------------------------------------------

def test_margin_is_vds_less_vdsat_in_magnitude():
    values = {("high", "xm1"): (0.30, 0.12), ("high", "xmp4"): (-0.40, -0.11)}
    results, currents = margins.read_log(log_text(values), PARTS)
    rows = {(row[1], row[2]): row for row in margins.margin_rows(results)}
    assert rows[("M1", "high")][5] == pytest.approx(0.18)
    assert rows[("MP4", "high")][5] == pytest.approx(0.29)
    assert currents["low"] == pytest.approx(6.3e-3)


def test_least_margin_in_either_order():
    for first, second in (("xm1", "xmp4"), ("xmp4", "xm1")):
        values = {("high", first): (0.25, 0.10), ("low", second): (0.16, 0.10)}
        rows = margins.margin_rows(margins.read_log(log_text(values), PARTS)[0])
        worst = margins.least(rows)
        assert (worst[1], worst[2]) == (second[1:].upper(), "low")
        assert worst[5] == pytest.approx(0.06)


def test_devices_meant_out_of_saturation_are_not_counted():
    values = {("high", "xmswp"): (0.001, 0.3), ("high", "xmd3"): (0.0, 0.2), ("low", "xm1"): (0.2, 0.1)}
    rows = margins.margin_rows(margins.read_log(log_text(values), PARTS)[0])
    notes = {(row[1], row[2]): row[6] for row in rows}
    assert notes[("MSWP", "high")] and notes[("MD3", "high")]
    assert notes[("MD3", "low")] == ""
    assert margins.least(rows)[1] == "M1"


# ---- refusals --------------------------------------------------------------------

def test_dead_bias_fails():
    with pytest.raises(margins.BenchError, match="did not start"):
        margins.read_log(log_text({}, currents=(6.0e-3, 0.2e-3)), PARTS)


def test_missing_device_value_fails():
    lines = log_text({}).splitlines()
    cut = [line for line in lines if not ("xmp4" in line and "[vdsat]" in line)]
    with pytest.raises(margins.BenchError, match="xmp4"):
        margins.read_log("\n".join(cut), PARTS)


def test_log_without_range_marks_fails():
    text = "\n".join(line for line in log_text({}).splitlines() if not line.startswith("range"))
    with pytest.raises(margins.BenchError, match="no supply current"):
        margins.read_log(text, PARTS)


def test_empty_table_has_no_least():
    with pytest.raises(margins.BenchError):
        margins.least([])
