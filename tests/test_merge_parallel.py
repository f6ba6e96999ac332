# ----------------------------------------------------------------------------
# test_merge_parallel.py   merging of parallel MOS fingers in extracted netlists
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("merge_parallel", ROOT / "tools" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)


def merged(name):
    return merge_parallel.merge((CASES / name).read_text(), name)


def devices(text):
    """{instance: (nets, model, {parameter: value})} of the X lines of a netlist."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            params = dict(token.split("=") for token in tokens if "=" in token)
            found[tokens[0]] = (tokens[1:5], tokens[5] if len(tokens) > 5 else "", params)
    return found


# ---- merging -----------------------------------------------------------------

def test_fingers_of_one_mirror_become_one_device():
    text, fingers, count = merged("merge_fingers.spice")
    assert (fingers, count) == (7, 4)
    nets, model, params = devices(text)["X1"]
    assert nets == ["d", "g", "s", "b"] and model == "sky130_fd_pr__nfet_01v8"
    assert (params["m"], params["mult"]) == ("4", "4")
    assert (params["w"], params["l"]) == ("5", "0.15")


def test_turned_finger_keeps_its_junctions_on_their_nets():
    # X2 is X1 with drain and source exchanged: its 3.0 um2 sits on net s in
    # both, so the merged drain keeps 1.0 and the source 3.0
    params = devices(merged("merge_fingers.spice")[0])["X1"][2]
    assert float(params["ad"]) == pytest.approx(1.0)
    assert float(params["as"]) == pytest.approx(3.0)
    assert float(params["pd"]) == pytest.approx(6.0)
    assert float(params["ps"]) == pytest.approx(10.0)


def test_turned_finger_keeps_its_nrd_and_nrs_on_their_nets():
    text, fingers, count = merged("merge_turned_nrd.spice")
    assert (fingers, count) == (2, 1)
    params = devices(text)["X1"][2]
    assert (params["nrd"], params["nrs"], params["m"]) == ("0.1", "0.3", "2")


def test_junction_totals_are_kept():
    source = devices((CASES / "merge_fingers.spice").read_text())
    result = devices(merged("merge_fingers.spice")[0])

    def total(table, net, item):
        other = {"ad": "as", "pd": "ps"}[item]
        sum_ = 0.0
        for nets, model, params in table.values():
            if not model.startswith("sky130_fd_pr__") or "fet" not in model:
                continue
            times = float(params.get("m", 1))
            if nets[0] == net:
                sum_ += times * float(params[item])
            if nets[2] == net:
                sum_ += times * float(params[other])
        return sum_

    for net in ("d", "s"):
        for item in ("ad", "pd"):
            assert total(result, net, item) == pytest.approx(total(source, net, item))


def test_different_width_gate_or_model_stay_apart():
    found = devices(merged("merge_fingers.spice")[0])
    for name in ("X5", "X6", "X7"):
        assert "m" not in found[name][2]
    assert "X2" not in found and "X3" not in found and "X4" not in found


def test_other_lines_are_copied():
    text = merged("merge_fingers.spice")[0]
    assert "X8 d s sky130_fd_pr__res_high_po_0p35 l=20" in text
    assert "C1 d s 1.5f" in text
    assert text.splitlines()[0].startswith("* merge_fingers.spice")


def test_scale_suffixes_are_read():
    params = devices(merged("merge_suffixes.spice")[0])["X1"][2]
    assert float(params["ad"]) == pytest.approx((406.99 + 0.01) / 2)
    assert float(params["pd"]) == pytest.approx((2970 + 30) / 2)
    assert float(params["ps"]) == pytest.approx(1.5)


# ---- refusals ----------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("merge_no_width.spice",   "no w="),
    ("merge_garbled.spice",    "not name=value"),
    ("merge_no_ends.spice",    "has no .ends"),
    ("merge_multiplied.spice", "already has m="),
])
def test_bad_netlists_are_refused(name, words):
    with pytest.raises(merge_parallel.MergeError, match=re.escape(words)):
        merged(name)


def test_number_that_is_none_is_refused():
    text = ".subckt a d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 ad=one w=5 l=0.15\n.ends a\n"
    with pytest.raises(merge_parallel.MergeError, match="'one' is not a number"):
        merge_parallel.merge(text)


def test_netlist_with_no_mos_is_refused():
    with pytest.raises(merge_parallel.MergeError, match="no MOS device"):
        merge_parallel.merge(".subckt r a b\nR1 a b 1k\n.ends r\n")


def test_missing_file_fails_with_a_message(tmp_path, capsys):
    status = merge_parallel.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert "no netlist at" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_its_header(tmp_path):
    out = tmp_path / "pex" / "fingers.spice"
    assert merge_parallel.main([str(CASES / "merge_fingers.spice"), "-o", str(out)]) == 0
    head = out.read_text().splitlines()[:2]
    assert "generated by tools/merge_parallel.py" in head[0]
    assert "7 MOS fingers merged into 4 devices" in head[1]


# ---- the same circuit in ngspice -------------------------------------------------

DECK = """* four fingers of an nfet in saturation, {title}
.lib {lib} tt
{body}
vd d 0 1.0
vg g 0 0.8
.control
op
print -i(vd)
.endc
.end
"""

FINGERS = "\n".join(
    f"X{n} {a} g {b} s sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15"
    for n, (a, b) in enumerate([("d", "s"), ("s", "d"), ("d", "s"), ("d", "s")], 1))


def drain_current(tmp_path, title, body):
    pdk = os.environ.get("PDK_ROOT", "")
    lib = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        pytest.fail(f"no kit models at {lib}: set PDK_ROOT")
    deck = tmp_path / f"{title}.spice"
    deck.write_text(DECK.format(title=title, lib=lib, body=body))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"-i\(vd\)\s*=\s*(\S+)", run.stdout)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found.group(1))


def test_merged_fingers_draw_the_same_current(tmp_path):
    body = merge_parallel.merge(f".subckt four d g s\n{FINGERS}\n.ends four\n")[0]
    apart = drain_current(tmp_path, "apart", f".subckt four d g s\n{FINGERS}\n.ends four\nx1 d g 0 four")
    joined = drain_current(tmp_path, "merged", body + "x1 d g 0 four")
    one = drain_current(tmp_path, "one",
                        "X1 d g 0 0 sky130_fd_pr__nfet_01v8 ad=1.0 pd=6 as=3.0 ps=10 w=5 l=0.15")
    assert joined == pytest.approx(apart, rel=1e-6)
    assert joined == pytest.approx(4 * one, rel=0.02)
