# ----------------------------------------------------------------------------
# test_transformer_bench.py   transformer bench, tuning and mixer load
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from balun import design
from lnameas.wrdata import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("xfmr", "lna_core")]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """xfmr and the core (its leaves and itself) netlisted from their schematics, in one file."""
    result = subprocess.run(["make", "-C", str(ROOT), *[str(path.relative_to(ROOT)) for path in NETLISTS]],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = tmp_path_factory.mktemp("netlist") / "cells.spice"
    path.write_text("".join(cell.read_text() for cell in NETLISTS))
    return path


@pytest.fixture(scope="module")
def typical_header(tmp_path_factory):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the kit"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    return path


def run_bench(header, netlist, workdir):
    environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(workdir)}
    return subprocess.run([sys.executable, "benches/transformer.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    assert match, f"not a SPICE value: {text}"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# ---- design values --------------------------------------------------------------------

def test_xfmr_holds_the_design_values(netlist):
    target = design(0.75, 10, 10, 200.0, 2.44e9, 4e-9)
    values = {}
    for line in NETLISTS[0].read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RLK":
            values[fields[0]] = spice_value(fields[3])
    assert values == pytest.approx({"L1": target.l1, "R1": target.r1, "L2": target.l2,
                                    "R2": target.r2, "K1": target.k}, rel=5e-4)


def test_tuning_and_mixer_load_at_typical(netlist, typical_header, tmp_path):
    # C_t and the mixer's 0.1 pF make up C_topt; the load resistors are 200 ohm and noisy
    deck = tmp_path / "load.spice"
    deck.write_text(f"""* lna_tune and mixer_load check
.include {typical_header}
.include {netlist}
.include {ROOT / 'benches' / 'mixer_load.spice'}
.options num_threads=1
itune  n1  p1  dc 0 ac 1
xtune  p1  n1  lna_tune
rtune  n1  0   1meg
iload  n2  p2  dc 0 ac 1
xload  p2  n2  0  mixer_load
.control
set wr_vecnames
set wr_singlescale
ac lin 1 2.44e9 2.44e9
let ct = imag(1/(v(p1)-v(n1)))/(2*pi*2.44e9)
let cload = imag(1/(v(p2)-v(n2)))/(2*pi*2.44e9)
let rload = 1/real(1/(v(p2)-v(n2)))
wrdata load.txt ct cload rload
noise v(p2,n2) iload lin 1 1e6 1e6
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    load = read_table(str(tmp_path / "load.txt"), min_rows=1)
    target = design(0.75, 10, 10, 200.0, 2.44e9, 4e-9)
    assert load.column("ct")[0] == pytest.approx(target.ct_opt - 100e-15, abs=1e-15)
    assert load.column("cload")[0] == pytest.approx(100e-15, abs=0.5e-15)
    assert load.column("rload")[0] == pytest.approx(200.0, abs=1.0)

    noise = read_table(str(tmp_path / "noise.txt"), min_rows=1)
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 200.0)
    assert noise.column("onoise_spectrum")[0] == pytest.approx(thermal, rel=0.01)


# ---- the bench ----------------------------------------------------------------------------

def test_bench_meets_gtmax_at_typical(netlist, typical_header, tmp_path):
    result = run_bench(typical_header, netlist, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"gt_error_db", "gt_db", "gtmax_db", "ctopt_ff"}
    assert float(figures["gtmax_db"]) == pytest.approx(10 * math.log10(0.76653), abs=0.001)
    assert float(figures["ctopt_ff"]) == pytest.approx(431.0, abs=0.2)
    assert abs(float(figures["gt_error_db"])) < 0.02


def test_bench_without_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/transformer.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert result.stdout == ""


def test_bench_with_missing_cell_fails(netlist, tmp_path):
    # the core left out: the gain deck cannot be read
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    partial = tmp_path / "partial.spice"
    partial.write_text(NETLISTS[0].read_text())
    result = run_bench(header, partial, tmp_path / "run")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert result.stdout == ""
