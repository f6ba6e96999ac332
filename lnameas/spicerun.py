# ----------------------------------------------------------------------------
# spicerun.py   ngspice runs of the command benches
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

from .wrdata import read_table

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def environment(*extra_files):
    """The paths that signoff hands a command bench, each checked."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        paths[name] = Path(value).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    for path in extra_files:
        if not Path(path).is_file():
            raise BenchError(f"no such file: {path}")
    paths["SIGNOFF_DIR"].mkdir(parents=True, exist_ok=True)
    return paths


def simulate(workdir, name, deck, min_rows=1, table=None):
    """Run one deck in ngspice and read the table that it writes last, NAME.txt
    unless TABLE names another."""
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.spice"
    table_path = workdir / f"{table or name}.txt"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    table_path.unlink(missing_ok=True)

    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    errors = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {deck_path}: {detail} (log in {log_path})")
    if not table_path.is_file():
        raise BenchError(f"ngspice wrote no {table_path} (log in {log_path})")
    return read_table(str(table_path), min_rows=min_rows)


def print_figures(figures):
    """Print each figure as "name = value", after checking that every one is a number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number ({value})")
    for name, value in figures.items():
        print(f"{name} = {round(value, 4) + 0.0:.4f}")


def complex_at(table, name, row=0):
    return complex(table.column(f"{name}_re")[row], table.column(f"{name}_im")[row])


def write_complex(table, columns):
    """Control lines that write each (name, expression) to TABLE.txt as name_re and name_im."""
    lines, names = [], []
    for name, expression in columns:
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
        names += [f"{name}_re", f"{name}_im"]
    lines.append(f"wrdata {table}.txt " + " ".join(names))
    return lines
