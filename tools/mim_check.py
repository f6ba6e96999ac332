#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mim_check.py   lone MIM units extracted against the kit's model
# ----------------------------------------------------------------------------

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT  = Path("build/mim")
FREQ = 2.44e9

# unit cells of layout/mim_check.tcl and their side (um)
UNITS = {"mim_unit": 8.95, "mim_drain": 9.5, "mim_max": 30.0}

# plate pairs of the core's MIMs: nets, unit cell and number of units
CORE = [("OUTN", "OUTP", "mim_unit", 2), ("DRN", "VDD", "mim_drain", 1), ("GIN", "xstage_gate", "mim_max", 2)]

CONFIG = f"""\
kind = "analog"
kit  = "sky130"

[library]
cells     = {list(UNITS)}
layout    = "{OUT}/{{cell}}.mag"
schematic = "{OUT}/mim_check.spice"
mag_path  = ["{OUT}"]
""".replace("'", '"')

VALUE = re.compile(r"^\s*c_(\w+)_(layout|model)\s*=\s*(\S+)\s*$")


class CheckError(RuntimeError):
    pass


def schematic():
    """One kit unit a cell, plates TOP and BOT."""
    lines = []
    for name, side in UNITS.items():
        lines += [f".subckt {name} TOP BOT",
                  f"XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} MF=1 m=1",
                  f".ends {name}"]
    return "\n".join(lines) + "\n"


def renamed(text, suffix):
    """Subcircuits of text renamed NAME_suffix."""
    text = re.sub(r"^(\.subckt\s+)(\S+)", rf"\1\2_{suffix}", text, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(r"^(\.ends\s+)(\S+)", rf"\1\2_{suffix}", text, flags=re.MULTILINE | re.IGNORECASE)


def deck(library, includes, names):
    """ngspice deck that prints the plate-to-plate capacitance of NAME_layout
    and NAME_model for each name. TOP is driven and the current is taken
    in BOT's own source, so a plate's capacitance to the substrate stays out."""
    lines = ["* plate-to-plate capacitance of lone MIM units", library,
             *[f".include {path}" for path in includes], ".options num_threads=1"]
    for name in names:
        for view in ("layout", "model"):
            tag = f"{name}_{view}"
            lines += [f"vtop_{tag} top_{tag} 0 dc 0 ac 1",
                      f"vbot_{tag} bot_{tag} 0 dc 0",
                      f"x_{tag} top_{tag} bot_{tag} {tag}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {FREQ:g} {FREQ:g}"]
    for name in names:
        for view in ("layout", "model"):
            tag = f"{name}_{view}"
            lines += [f"let c_{tag} = imag(i(vbot_{tag})) / (2 * pi * {FREQ:g})",
                      f"echo \"c_{tag} = $&c_{tag}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(text, names):
    """{name: (layout, model)} in farads from the printed lines of the deck."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise CheckError(f"c_{match.group(1)}_{match.group(2)} is '{match.group(3)}'") from None
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"c_{match.group(1)}_{match.group(2)} is {match.group(3)}, not a capacitance")
        found[(match.group(1), match.group(2))] = value
    missing = [f"c_{name}_{view}" for name in names for view in ("layout", "model") if (name, view) not in found]
    if missing:
        raise CheckError(f"no {', '.join(missing)} in the ngspice output")
    return {name: (found[(name, "layout")], found[(name, "model")]) for name in names}


def without_excess(text, removals):
    """Netlist text with farads taken off the one capacitor between each
    pair of nets in removals [(net, net, farads)]."""
    lines = text.splitlines()
    for first, second, farads in removals:
        hits = [index for index, line in enumerate(lines)
                if line[:1] in "Cc" and len(line.split()) == 4 and {*line.split()[1:3]} == {first, second}]
        if len(hits) != 1:
            raise CheckError(f"{len(hits)} capacitors between {first} and {second}, where one was expected")
        name, node_a, node_b, value = lines[hits[0]].split()
        left = float(value) - farads
        if left < 0:
            raise CheckError(f"{name} between {first} and {second} is {value}, under the {farads:.4g} F to remove")
        lines[hits[0]] = f"{name} {node_a} {node_b} {left:.6g}"
    return "\n".join(lines) + "\n"


def band_figures(path):
    """(least high-gain gain, peak) at tt from a values.csv of the ac bench."""
    if not path.is_file():
        raise CheckError(f"no {path}")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") in ("gain_hg", "peak_hg") and (entry.get("where") or "").startswith("tt"):
                found[entry["row"]] = float(entry["value"])
    if set(found) != {"gain_hg", "peak_hg"}:
        raise CheckError(f"{path}: no gain_hg or peak_hg at tt")
    return found["gain_hg"], found["peak_hg"]


def run(command, cwd=ROOT, **options):
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=cwd, **options)
    if result.returncode != 0:
        raise CheckError(f"'{' '.join(command)}' failed with exit {result.returncode}")
    return result


def main():
    folder = ROOT / OUT
    try:
        library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise CheckError(f"no kit library at {library}")
        run(["magic", "-dnull", "-noconsole", "-rcfile",
             str(library.parents[1] / "magic" / "sky130A.magicrc"), "layout/mim_check.tcl"],
            stdout=subprocess.DEVNULL)
        (folder / "mim_check.spice").write_text(schematic())
        (folder / "mim.toml").write_text(CONFIG)
        run(["signoff", "extract", f"{OUT}/mim.toml", *UNITS, "--to", f"{OUT}/extracted", "--out", f"{OUT}/extract"])

        # plate-to-plate capacitance of each unit, extracted and as modelled
        layouts = "".join(renamed((folder / "extracted" / f"{name}.spice").read_text(), "layout") for name in UNITS)
        (folder / "layouts.spice").write_text(layouts)
        (folder / "models.spice").write_text(renamed(schematic(), "model"))
        (folder / "deck.spice").write_text(deck(f".lib {library} tt", ["layouts.spice", "models.spice"], UNITS))
        result = run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
        values = read_capacitances(result.stdout, UNITS)

        # the core's ac bench at tt with and without the plate coupling
        excess = {name: layout - model for name, (layout, model) in values.items()}
        core = (ROOT / "build" / "pex" / "lna_core.spice").read_text()
        removals = [(first, second, count * excess[unit]) for first, second, unit, count in CORE]
        (folder / "lna_core.spice").write_text(without_excess(core, removals))
        (folder / "lna.toml").write_text(re.sub(r'^extracted = "build/pex/lna_core\.spice"$',
                                                f'extracted = "{OUT}/lna_core.spice"',
                                                (ROOT / "signoff" / "lna.toml").read_text(), flags=re.MULTILINE))
        common = ["ac", "--corner", "tt", "--samples", "0"]
        run(["signoff", "sim", "signoff/lna.toml", *common, "--out", f"{OUT}/sim_core"])
        run(["signoff", "sim", f"{OUT}/lna.toml", *common, "--out", f"{OUT}/sim_less"])
        core_figures = band_figures(folder / "sim_core" / "spec" / "values.csv")
        less_figures = band_figures(folder / "sim_less" / "spec" / "values.csv")
    except CheckError as error:
        print(f"mim_check: {error}", file=sys.stderr)
        return 1

    print(f"\n{'Unit':<10} {'Side':>6} {'Model fF':>9} {'Layout fF':>10} {'Excess fF':>10} {'Excess':>7}")
    for name, (layout, model) in values.items():
        print(f"{name:<10} {UNITS[name]:>6g} {model * 1e15:>9.2f} {layout * 1e15:>10.2f} "
              f"{(layout - model) * 1e15:>10.2f} {100 * (layout - model) / model:>6.2f}%")
    print(f"\nac bench at tt, core as extracted:          gain {core_figures[0]:.3f} dB, peak {core_figures[1]:.4f} GHz")
    print(f"ac bench at tt, core less the plate excess: gain {less_figures[0]:.3f} dB, peak {less_figures[1]:.4f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
