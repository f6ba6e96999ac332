# ----------------------------------------------------------------------------
# test_make.py   the Makefile hides no failure and says plainly what is missing
# ----------------------------------------------------------------------------
#
# make runs in a copy of the tree without build/. xschem, signoff and magic are
# replaced by small scripts on PATH and the kit by an empty sky130A folder, so
# that nothing here netlists, simulates or draws, and every case takes well
# under a second.

import os
import re
import shutil
import stat
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKEFILE = (ROOT / "Makefile").read_text()
LEAVES = re.search(r"^LEAVES\s*:?=(.*)$", MAKEFILE, re.MULTILINE).group(1).split()
PHONY = re.search(r"^\.PHONY\s*:(.*)$", MAKEFILE, re.MULTILINE).group(1).split()
NO_KIT = "PDK_ROOT is not set: point it at the folder that holds sky130A"

# the targets of the design review; make help must name each
TARGETS = ["all", "netlists", "venv", "test", "signoff", "typical", "plots", "schematics", "clean",
           "layout", "pex", "margins", "crossings", "characteristics", "help"]
# every target that netlists, simulates or draws
NEED_KIT = ["build/netlist/lna_stage.spice", "netlists", "all", "test", "typical", "signoff",
            "plots", "layout", "pex", "margins", "crossings", "characteristics"]


def make(tree, *arguments, env=None, kit=None):
    """make in tree with PDK_ROOT removed (or set to kit), outside any calling make."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    if kit is not None:
        environment["PDK_ROOT"] = str(kit)
    environment.update(env or {})
    return subprocess.run(["make", "--no-print-directory", "-C", str(tree), *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def script(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return path


@pytest.fixture
def tree(tmp_path):
    """The project without build/, .git and caches."""
    copy = tmp_path / "tree"
    shutil.copytree(ROOT, copy, symlinks=True,
                    ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache",
                                                  "*.egg-info"))
    return copy


@pytest.fixture
def kit(tmp_path):
    """A folder that holds an (empty) sky130A."""
    root = tmp_path / "pdk"
    (root / "sky130A" / "libs.tech" / "magic").mkdir(parents=True)
    (root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc").write_text("")
    return root


@pytest.fixture
def built(tree, tmp_path):
    """The copy with up-to-date netlists and venv, and stand-in tools on PATH."""
    netlists = tree / "build" / "netlist"
    netlists.mkdir(parents=True)
    now = time.time()
    for leaf in LEAVES:
        path = netlists / f"{leaf}.spice"
        path.write_text(f".subckt {leaf} a b\n.ends\n")
        os.utime(path, (now, now))
    (tree / "build" / "venv" / "bin").mkdir(parents=True)
    done = tree / "build" / "venv" / ".done"
    done.write_text("")
    os.utime(done, (now, now))
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    script(bin_ / "magic", DRAWING_MAGIC)
    script(bin_ / "signoff", FAKE_SIGNOFF)
    return {"tree": tree, "bin": bin_,
            "env": {"PATH": f"{bin_}:{os.environ['PATH']}", "HOME": str(tmp_path / "home")}}


# stand-in for magic that draws: writes the core's MAG and GDS
DRAWING_MAGIC = """#!/bin/bash
mkdir -p build/layout
echo magic > build/layout/lna_core.mag
echo magic > build/layout/lna_core.gds
"""

# stand-in for signoff: extract writes two fingers of one device, or $FAKE_EXTRACTED,
# and exits with $FAKE_EXTRACT_RC; sim logs its bench, prints a row and a remark and
# exits with $FAKE_RC
FAKE_SIGNOFF = """#!/bin/bash
if [ "$1" = extract ]; then
  mkdir -p build/extracted
  printf '%b' "${FAKE_EXTRACTED:-.subckt lna_core d g s b\\n\
X1 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15\\nX2 s g d b sky130_fd_pr__nfet_01v8 w=5 l=0.15\\n\
.ends lna_core\\n}" > build/extracted/lna_core.spice
  exit ${FAKE_EXTRACT_RC:-0}
fi
echo "$3" >> "${FAKE_LOG:-/dev/null}"
echo "row 1 2 3"
[ "${FAKE_QUIET:-}" ] || echo "bench $3: remark"
exit ${FAKE_RC:-0}
"""


# ---- make help ------------------------------------------------------------------------

def test_help_lists_every_target():
    result = make(ROOT, "help")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {}
    columns = set()
    for line in result.stdout.splitlines():
        match = re.match(r"  (\S+)( +)(\S.*)$", line)
        if match:
            rows[match.group(1)] = match.group(3)
            columns.add(len(match.group(1)) + len(match.group(2)))
    for target in TARGETS + PHONY:
        assert target in rows, f"make help does not name {target}:\n{result.stdout}"
        assert len(rows[target]) > 5
    assert len(columns) == 1, f"descriptions are not aligned:\n{result.stdout}"


# ---- PDK_ROOT ---------------------------------------------------------------------------

@pytest.mark.parametrize("target", NEED_KIT)
def test_target_without_kit_fails_plainly(tree, target):
    # -B: even a netlist that looks up to date is rebuilt; -o: never build the venv here
    result = make(tree, "-B", "-o", "build/venv/.done", target)
    assert result.returncode != 0
    assert NO_KIT in result.stderr
    assert "Traceback" not in result.stdout + result.stderr
    assert not (tree / "build" / "netlist").exists() or not any((tree / "build" / "netlist").iterdir())


def test_netlist_without_kit_fails_even_when_up_to_date(built):
    result = make(built["tree"], "-o", "build/venv/.done", "netlists", env=built["env"])
    assert result.returncode != 0
    assert NO_KIT in result.stderr


@pytest.mark.parametrize("target", ["netlists", "test", "typical"])
def test_target_with_kit_elsewhere_fails_plainly(tree, tmp_path, target):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = make(tree, "-B", "-o", "build/venv/.done", target, kit=empty)
    assert result.returncode != 0
    assert f"PDK_ROOT is {empty}, which holds no sky130A: point it at the folder that holds sky130A" \
        in result.stderr


@pytest.mark.parametrize("arguments", [["help"], ["-n", "clean"], ["-n", "venv"], ["-n", "schematics"],
                                       ["clean"]])
def test_targets_that_need_no_kit_run_without_it(tree, arguments):
    result = make(tree, *arguments)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PDK_ROOT" not in result.stderr


# ---- no broken netlist is left behind ---------------------------------------------------

FAKE_XSCHEM = """#!/bin/bash
# stand-in for xschem: writes half a netlist into -o DIR / -N NAME, then exits with $FAKE_RC
while [ $# -gt 0 ]; do
  case $1 in -o) dir=$2; shift ;; -N) name=$2; shift ;; esac
  shift
done
echo "* half a netlist" > "$dir/$name"
echo "fake xschem: symbol not found"
exit ${FAKE_RC:-0}
"""


@pytest.mark.parametrize("rc, message", [("1", "xschem failed on xschem/lna_stage.sch"),
                                         ("0", "no subcircuit lna_stage in build/netlist/lna_stage.spice")])
def test_failed_netlist_is_deleted(built, kit, rc, message):
    script(built["bin"] / "xschem", FAKE_XSCHEM)
    netlist = built["tree"] / "build" / "netlist" / "lna_stage.spice"
    result = make(built["tree"], "-B", "build/netlist/lna_stage.spice", kit=kit,
                  env={**built["env"], "FAKE_RC": rc})
    assert result.returncode != 0
    assert message in result.stderr
    assert "fake xschem: symbol not found" in result.stdout      # the log is shown
    assert not netlist.exists()


def test_good_netlist_is_kept(built, kit):
    script(built["bin"] / "xschem", FAKE_XSCHEM.replace('echo "* half a netlist"',
                                                        'echo ".subckt lna_stage a b"'))
    result = make(built["tree"], "-B", "build/netlist/lna_stage.spice", kit=kit, env=built["env"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert (built["tree"] / "build" / "netlist" / "lna_stage.spice").is_file()


# ---- make typical fails when a simulation fails -----------------------------------------

def test_typical_fails_when_signoff_sim_fails(built, kit, tmp_path):
    log = tmp_path / "benches.log"
    result = make(built["tree"], "typical", kit=kit,
                  env={**built["env"], "FAKE_RC": "3", "FAKE_LOG": str(log)})
    assert result.returncode != 0
    assert "bench ac: remark" in result.stdout
    assert "row 1 2 3" not in result.stdout
    assert log.read_text().split() == ["ac"]             # stops at the first failing bench


@pytest.mark.parametrize("quiet", ["", "1"])
def test_typical_passes_when_signoff_sim_passes(built, kit, tmp_path, quiet):
    # with only row lines, grep selects nothing: that alone is no failure
    log = tmp_path / "benches.log"
    result = make(built["tree"], "typical", kit=kit,
                  env={**built["env"], "FAKE_QUIET": quiet, "FAKE_LOG": str(log)})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "row 1 2 3" not in result.stdout
    assert log.read_text().split() == ["ac", "noise", "power"]


# ---- layout, margins, crossings ---------------------------------------------------------

@pytest.mark.parametrize("target, missing", [("layout", "layout/lna_core.tcl"),
                                             ("margins", "tools/margins.py"),
                                             ("crossings", "tools/crossings.py"),
                                             ("characteristics", "tools/characteristics.py")])
def test_new_target_without_script_fails_plainly(built, kit, target, missing):
    (built["tree"] / missing).unlink(missing_ok=True)
    result = make(built["tree"], target, kit=kit, env=built["env"])
    assert result.returncode != 0
    assert f"{missing} is missing" in result.stderr


@pytest.mark.parametrize("target", ["margins", "crossings", "characteristics"])
@pytest.mark.parametrize("rc", [0, 3])
def test_new_target_runs_its_script(built, kit, target, rc):
    marker = built["tree"] / f"{target}.ran"
    script(built["tree"] / "tools" / f"{target}.py",
           f"import pathlib, sys\npathlib.Path('{marker.name}').write_text('ran')\nsys.exit({rc})\n")
    result = make(built["tree"], target, kit=kit, env=built["env"])
    assert (result.returncode == 0) == (rc == 0), result.stdout + result.stderr
    assert marker.read_text() == "ran"


FAKE_MAGIC = """#!/bin/bash
# stand-in for magic: logs its working folder and arguments, writes $FAKE_WRITES into build/layout
pwd > "$FAKE_LOG"
printf '%s\\n' "$@" >> "$FAKE_LOG"
for file in ${FAKE_WRITES:-}; do echo "magic $file" > "build/layout/$file"; done
"""


@pytest.mark.parametrize("writes, message", [("lna_core.mag lna_core.gds", None),
                                             ("lna_core.mag", "magic wrote no build/layout/lna_core.gds"),
                                             ("", "magic wrote no build/layout/lna_core.mag")])
def test_layout_runs_magic_with_the_kit(built, kit, tmp_path, writes, message):
    script(built["bin"] / "magic", FAKE_MAGIC)
    (built["tree"] / "layout").mkdir(exist_ok=True)
    (built["tree"] / "layout" / "lna_core.tcl").write_text("# drawn later\n")
    log = tmp_path / "magic.log"
    result = make(built["tree"], "layout", kit=kit,
                  env={**built["env"], "FAKE_LOG": str(log), "FAKE_WRITES": writes})
    called = log.read_text().splitlines()
    assert Path(called[0]).resolve() == built["tree"].resolve()
    assert called[1:] == ["-dnull", "-noconsole", "-rcfile",
                          f"{kit}/sky130A/libs.tech/magic/sky130A.magicrc", "layout/lna_core.tcl"]
    if message is None:
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode != 0
        assert message in result.stderr


# ---- pex: signoff's extraction with the fingers merged ------------------------------------

def test_pex_merges_the_extracted_fingers(built, kit):
    result = make(built["tree"], "pex", kit=kit, env=built["env"])
    assert result.returncode == 0, result.stdout + result.stderr
    merged = (built["tree"] / "build" / "pex" / "lna_core.spice").read_text()
    assert "m=2 mult=2" in merged
    assert "X2" not in merged


def test_pex_fails_when_extraction_fails(built, kit):
    result = make(built["tree"], "pex", kit=kit, env={**built["env"], "FAKE_EXTRACT_RC": "2"})
    assert result.returncode != 0
    assert not (built["tree"] / "build" / "pex" / "lna_core.spice").exists()


def test_pex_fails_when_the_netlist_is_garbled(built, kit):
    garbled = ".subckt lna_core d g s b\\nX1 d g s b sky130_fd_pr__nfet_01v8 w=5 l\\n.ends lna_core\\n"
    result = make(built["tree"], "pex", kit=kit, env={**built["env"], "FAKE_EXTRACTED": garbled})
    assert result.returncode != 0
    assert "merge_parallel:" in result.stderr and "not name=value" in result.stderr
    assert not (built["tree"] / "build" / "pex" / "lna_core.spice").exists()
