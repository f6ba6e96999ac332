#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py   saturation margins at every corner, as a table
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "tools/crossings.toml"
OUT     = ROOT / "build" / "margins"
REPORT  = ROOT / "doc" / "margins.rst"
LEAST   = 100.0


def corners():
    """Corner names of the sign-off configuration, and of the crossings."""
    groups = []
    for path in (ROOT / "signoff" / "lna.limits.toml", ROOT / CONFIG):
        with open(path, "rb") as handle:
            groups.append([corner["name"] for corner in tomllib.load(handle).get("corner", [])])
    return groups


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def table(title, names, keys, tables):
    width = max(7, *(len(name) for name in names))
    rule = f"{'=' * 16} {'=' * 5} " + " ".join("=" * width for _ in names)
    lines = [title, "", rule,
             f"{'Device':<16} {'Range':<5} " + " ".join(f"{name:>{width}}" for name in names), rule]
    for leaf, instance, gain_range in keys:
        cells = " ".join(f"{tables[name][(leaf, instance, gain_range)][0]:>{width}.0f}" for name in names)
        lines.append(f"{leaf + ' ' + instance:<16} {gain_range:<5} {cells}")
    return lines + [rule, ""]


def read_table(path):
    rows = {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["leaf", "instance", "range", "vds", "vdsat", "margin_mv", "note"]:
        raise SystemExit(f"margins: {path} has no margins table")
    for line in lines[1:]:
        leaf, instance, gain_range, vds, vdsat, margin, note = line.split()
        rows[(leaf, instance, gain_range)] = (float(margin), note.replace("_", " ") if note != "-" else "")
    return rows


def main():
    groups = corners()
    names = [name for group in groups for name in group]
    command = ["signoff", "sim", CONFIG, "margins", "--schematic", "--samples", "0",
               "--corner", ",".join(names), "--out", str(OUT.relative_to(ROOT))]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT)

    tables = {}
    for name in names:
        path = OUT / "spec" / "margins" / name / "margins.txt"
        if not path.is_file():
            raise SystemExit(f"margins: no table for corner {name} ({path}); signoff sim exited {result.returncode}")
        tables[name] = read_table(path)

    keys = sorted({key for table in tables.values() for key in table},
                  key=lambda key: (key[0], natural(key[1]), key[2]))
    saturated = [key for key in keys if not tables[names[0]][key][1]]
    excluded = [key for key in keys if tables[names[0]][key][1]]
    misses = [(key, name, tables[name][key][0]) for key in saturated for name in names
              if tables[name][key][0] < LEAST]

    lines = [".. " + "-" * 75,
             ".. margins.rst   saturation margins, written by tools/margins.py",
             ".. " + "-" * 75,
             "",
             "=" * 20, "Saturation margins", "=" * 20, "",
             "The tables below give VDS less VDSAT, in mV, of every device of lna_stage,",
             "lna_bias and lna_steer that must stay saturated, at the operating point of",
             "each corner and crossing in both ranges. They were made by ``make margins``",
             "on the schematic. Every entry must be 100 mV or more.",
             ""]
    lines += table("At the corners of the specification:", groups[0], saturated, tables)
    lines += table("At the crossings:", groups[1], saturated, tables)
    if misses:
        lines += ["These entries are under 100 mV:", ""]
        lines += [f"* {key[0]} {key[1]}, {key[2]} gain, {name}: {margin:.0f} mV" for key, name, margin in misses]
    else:
        lines.append("No entry is under 100 mV.")
    lines += ["", "The devices below are meant to leave saturation, and are not counted:", ""]
    reasons = {}
    for key in excluded:
        device = f"{key[0]} {key[1]}"
        if device not in reasons.setdefault(tables[names[0]][key][1], []):
            reasons[tables[names[0]][key][1]].append(device)
    lines += [f"* {', '.join(devices)}: {reason}" for reason, devices in sorted(reasons.items())]
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(saturated)} entries, {len(misses)} under {LEAST:.0f} mV")
    return 1 if misses or result.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
