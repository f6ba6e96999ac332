# ----------------------------------------------------------------------------
# test_decap_lumped.py   lumped decoupling against lna_decap's kit devices
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

KIT_NETLIST    = ROOT / "build" / "netlist" / "lna_decap.spice"
LUMPED_NETLIST = ROOT / "benches" / "decap_lumped.spice"

# 10 MHz: total capacitance; 631 MHz: damping resistor; 2.51 GHz: band
FREQUENCIES = (1e7, 6.31e8, 2.512e9)
TOLERANCE   = 0.05

DECK = """* impedance of lna_decap, {title}
{models}
.include {netlist}
.options num_threads=1
vsup     sup   0     dc 1.8
lbig     sup   vdd   1k
iac      0     vdd   dc 0 ac 1
x1       vdd   0     lna_decap
.control
ac dec 20 1meg 10g
{measures}
.endc
.end
"""


def impedance(tmp_path, title, netlist, kit):
    if not netlist.is_file():
        pytest.fail(f"no netlist at {netlist}: run make netlists")
    models = ""
    if kit:
        lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not lib.is_file():
            pytest.fail(f"no kit models at {lib}: set PDK_ROOT")
        models = f".lib {lib} tt"
    measures = "\n".join(f"meas ac z{n} find vm(vdd) at={f}" for n, f in enumerate(FREQUENCIES))
    deck = tmp_path / f"{title}.spice"
    deck.write_text(DECK.format(title=title, models=models, netlist=netlist, measures=measures))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    found = [re.search(rf"^z{n}\s*=\s*(\S+)", run.stdout, re.M) for n in range(len(FREQUENCIES))]
    assert run.returncode == 0 and all(found), run.stdout + run.stderr
    return [float(f.group(1)) for f in found]


def test_lumped_decap_has_the_kit_impedance(tmp_path):
    kit = impedance(tmp_path, "kit", KIT_NETLIST, kit=True)
    lumped = impedance(tmp_path, "lumped", LUMPED_NETLIST, kit=False)
    for f, z_kit, z_lumped in zip(FREQUENCIES, kit, lumped):
        assert z_lumped == pytest.approx(z_kit, rel=TOLERANCE), f"{f / 1e9:.3f} GHz"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no netlist"):
        impedance(tmp_path, "none", tmp_path / "absent.spice", kit=False)


@pytest.mark.parametrize("old, new", [("94.8p\nrdamp", "47.4p\nrdamp"), ("damp  6.31", "damp  12.62")])
def test_a_factor_of_two_is_seen(tmp_path, old, new):
    kit = impedance(tmp_path, "kit", KIT_NETLIST, kit=True)
    text = LUMPED_NETLIST.read_text()
    assert text.count(old) == 1
    wrong = tmp_path / "wrong_decap.spice"
    wrong.write_text(text.replace(old, new))
    lumped = impedance(tmp_path, "wrong", wrong, kit=False)
    assert any(abs(z / k - 1) > TOLERANCE for z, k in zip(lumped, kit))
