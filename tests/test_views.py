# ----------------------------------------------------------------------------
# test_views.py   the top sheet netlists to the hand-written LNA
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("lna", "lna_core")

# two pins of one instance swapped, one case on a port and one on internal nets
MISWIRES = [
    ("lna.sch", "xtrans_P1", "xtrans_P2"),
    ("lna_core.sch", "xstage_VBN", "xstage_VCAS"),
]


# ---- netlists ------------------------------------------------------------------

def subcircuits(text):
    """Ports and elements of every subcircuit: {name: (ports, {element: (master, nets)})}."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([port.lower() for port in words[2:]], {})
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word]
            found[current][1][keyword] = (terminals[-1].lower(), [net.lower() for net in terminals[:-1]])
        elif current and keyword[0] in "rlc":
            found[current][1][keyword] = (f"{keyword[0]} {words[3].lower()}", [net.lower() for net in words[1:3]])
        elif current:
            found[current][1][keyword] = (line.lower(), [])
    return found


def differences(reference, candidate):
    """How candidate differs from reference, with internal nets matched one to one."""
    found = []
    for level in LEVELS:
        if level not in candidate:
            found.append(f"no subcircuit {level}")
            continue
        ports, elements = reference[level]
        their_ports, their_elements = candidate[level]
        if their_ports != ports:
            found.append(f"{level}: ports {their_ports}, expected {ports}")
        if set(their_elements) != set(elements):
            found.append(f"{level}: elements {sorted(their_elements)}, expected {sorted(elements)}")
        forward = {port: port for port in ports}
        backward = dict(forward)
        for name in sorted(set(elements) & set(their_elements)):
            (master, nets), (their_master, their_nets) = elements[name], their_elements[name]
            if their_master != master or len(their_nets) != len(nets):
                found.append(f"{level}.{name}: {their_master} with {len(their_nets)} nets, "
                             f"expected {master} with {len(nets)}")
                continue
            for net, their_net in zip(nets, their_nets):
                if forward.setdefault(net, their_net) != their_net or backward.setdefault(their_net, net) != net:
                    found.append(f"{level}.{name}: {their_net} where {net} was expected")
    return found


def xschem_netlist(folder, sheets):
    """xschem's netlist of lna.sch in sheets, written into folder."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--pipe",
                             "--rcfile", str(sheets / "xschemrc"), "-o", str(folder), "-N", "lna.spice",
                             str(sheets / "lna.sch")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60,
                            env=dict(os.environ, HOME=str(home)))
    assert result.returncode == 0, f"xschem failed:\n{result.stdout}\n{result.stderr}"
    return subcircuits((folder / "lna.spice").read_text())


@pytest.fixture(scope="module")
def reference():
    return subcircuits((ROOT / "spice" / "lna_core.spice").read_text()
                       + (ROOT / "spice" / "lna.spice").read_text())


@pytest.fixture
def sheets(tmp_path):
    copy = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", copy)
    return copy


# ---- tests -------------------------------------------------------------------------

def test_reference_is_read(reference):
    assert len(reference["lna"][1]) == 9 and len(reference["lna_core"][1]) == 4
    assert reference["lna"][1]["rgate"] == ("r 3.3", ["gate_coil", "gin"])


def test_top_sheet_matches_spice(tmp_path, reference):
    assert differences(reference, xschem_netlist(tmp_path, ROOT / "xschem")) == []


@pytest.mark.parametrize("sheet, first, second", MISWIRES)
def test_swapped_pins_are_told_apart(tmp_path, sheets, reference, sheet, first, second):
    path = sheets / sheet
    text = path.read_text()
    pattern = r"(name={} lab=)(\S+)\}}"
    labels = [re.search(pattern.format(name), text) for name in (first, second)]
    assert all(labels), f"no label {first} or {second} in {sheet}"
    text = re.sub(pattern.format(first), lambda match: match.group(1) + labels[1].group(2) + "}", text)
    text = re.sub(pattern.format(second), lambda match: match.group(1) + labels[0].group(2) + "}", text)
    path.write_text(text)

    found = differences(reference, xschem_netlist(tmp_path, sheets))
    assert found and all(re.match(rf"{sheet[:-4]}[.:]", line) for line in found), found
