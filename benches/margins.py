#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# margins.py   saturation margin of every biased device
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
LEAVES      = ("lna_stage", "lna_bias", "lna_steer")
IDD_DESIGN  = 6.1e-3

# Devices that are meant to be out of saturation, and why.
NOT_SATURATED = {
    "xmi1p":   "GSEL buffer, a logic gate",
    "xmi1n":   "GSEL buffer, a logic gate",
    "xmi2p":   "GSEL buffer, a logic gate",
    "xmi2n":   "GSEL buffer, a logic gate",
    "xmswp":   "range switch, in triode when on",
    "xmswn":   "range switch, in triode when on",
    "xmsu1":   "start-up pull-up, idle once the bias runs",
    "xmsu2":   "start-up sense, in triode once the bias runs",
    "xmstart": "start-up device, off once the bias runs",
}

# The dump units carry no current while their gates sit at VSS.
OFF_IN_HIGH_GAIN = re.compile(r"xmd\d+$")


class BenchError(RuntimeError):
    pass


# ---- netlist -------------------------------------------------------------------

def devices(netlist_text):
    """MOS instances of the biased leaves as (leaf, instance, model)."""
    found = []
    leaf = None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            leaf = words[1].lower() if words[1].lower() in LEAVES else None
        elif keyword == ".ends":
            leaf = None
        elif leaf and keyword.startswith("x"):
            model = next((word.lower() for word in words[1:]
                          if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", word.lower())), None)
            if model:
                found.append((leaf, keyword, model))
    missing = [leaf for leaf in LEAVES if leaf not in {entry[0] for entry in found}]
    if missing:
        raise BenchError(f"the netlist holds no MOS device of {', '.join(missing)}")
    return found


def probe(leaf, instance, model):
    block = {"lna_stage": "xstage", "lna_bias": "xbias", "lna_steer": "xsteer"}[leaf]
    return f"@m.xlna.xcore.{block}.{instance}.m{model}"


# ---- deck ------------------------------------------------------------------------

def top_level(netlist_text):
    """spice/lna.spice without its include, and lna_core where the netlist lacks it."""
    text = "\n".join(line for line in (ROOT / "spice" / "lna.spice").read_text().splitlines()
                     if not line.lower().startswith(".include"))
    if not re.search(r"^\.subckt\s+lna_core\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        text = (ROOT / "spice" / "lna_core.spice").read_text() + "\n" + text
    return text


def deck(header, netlist, netlist_text, parts):
    prints = "\n".join(f"print {probe(*part)}[vds] {probe(*part)}[vdsat]" for part in parts)
    return f"""* saturation margins of the LNA's biased devices
.include {header}
.include {netlist}
{top_level(netlist_text)}
.include {ROOT / 'benches' / 'package.spice'}
.include {ROOT / 'benches' / 'mixer_load.spice'}
.include {ROOT / 'benches' / 'bias_nodeset.spice'}
.options num_threads=1

vsupply  vpin     0        dc {{vdd}}
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        dc {{vdd}}
rgsel    gsel_in  gsel     50
rsource  rfpin    0        50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
xload    outp     outn     vss   mixer_load

.control
set num_threads=1
op
echo "range = high"
print -i(vsupply)
{prints}
alter vgsel dc = 0
op
echo "range = low"
print -i(vsupply)
{prints}
.endc
.end
"""


# ---- reading ---------------------------------------------------------------------

def read_log(text, parts):
    """Margins as {(range, instance path): (vds, vdsat)} and the supply current of each range."""
    values = {}
    currents = {}
    gain_range = None
    for line in text.splitlines():
        match = re.match(r"\s*range = (high|low)\s*$", line)
        if match:
            gain_range = match.group(1)
            continue
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match or gain_range is None:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name == "-i(vsupply)":
            currents[gain_range] = value
        else:
            values[(gain_range, name)] = value

    results = {}
    for gain_range in ("high", "low"):
        if gain_range not in currents:
            raise BenchError(f"no supply current printed in {gain_range} gain")
        if currents[gain_range] < IDD_DESIGN / 2:
            raise BenchError(f"{gain_range} gain: supply current {currents[gain_range] * 1e3:.3f} mA "
                             f"is under half the design value, so the bias did not start")
        for part in parts:
            name = probe(*part)
            try:
                vds = values[(gain_range, f"{name}[vds]")]
                vdsat = values[(gain_range, f"{name}[vdsat]")]
            except KeyError:
                raise BenchError(f"{gain_range} gain: no vds or vdsat printed for {name}") from None
            results[(gain_range, part)] = (vds, vdsat)
    return results, currents


def margin_rows(results):
    """One row a device and range: leaf, instance, range, vds, vdsat, margin, note."""
    rows = []
    for (gain_range, (leaf, instance, model)), (vds, vdsat) in sorted(results.items()):
        note = NOT_SATURATED.get(instance, "")
        if not note and gain_range == "high" and OFF_IN_HIGH_GAIN.fullmatch(instance):
            note = "off in high gain"
        margin = abs(vds) - abs(vdsat)
        rows.append((leaf, instance[1:].upper(), gain_range, abs(vds), abs(vdsat), margin, note))
    return rows


def least(rows):
    """The saturated device with the least margin."""
    saturated = [row for row in rows if not row[6]]
    if not saturated:
        raise BenchError("no device is meant to be saturated")
    return min(saturated, key=lambda row: row[5])


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("leaf instance range vds vdsat margin_mv note\n")
        for leaf, instance, gain_range, vds, vdsat, margin, note in rows:
            handle.write(f"{leaf} {instance} {gain_range} {vds:.4f} {vdsat:.4f} {margin * 1e3:.1f} "
                         f"{note.replace(' ', '_') or '-'}\n")


# ---- main ------------------------------------------------------------------------

def main():
    try:
        paths = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
            paths[name] = Path(os.environ[name]).resolve()
        netlist_text = paths["SIGNOFF_NETLIST"].read_text()
        parts = devices(netlist_text)

        workdir = paths["SIGNOFF_DIR"]
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "margins.spice").write_text(deck(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                                                    netlist_text, parts))
        # ngspice's notes on stderr would split the printed lines, so they go apart
        with open(workdir / "margins.log", "w") as log, open(workdir / "margins.err", "w") as notes:
            result = subprocess.run(["ngspice", "-b", "margins.spice"], cwd=workdir, stdout=log,
                                    stderr=notes, stdin=subprocess.DEVNULL)
        text = (workdir / "margins.log").read_text(errors="replace")
        notes = (workdir / "margins.err").read_text(errors="replace")
        errors = [line.strip() for line in (text + notes).splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.I)]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed: {errors[0] if errors else result.returncode} "
                             f"(log in {workdir / 'margins.log'})")

        results, currents = read_log(text, parts)
        rows = margin_rows(results)
        write_table(workdir / "margins.txt", rows)
        least(rows)
    except (BenchError, OSError) as error:
        print(f"margins: error: {error}", file=sys.stderr)
        return 1

    print(f"margin_least_mv = {least(rows)[5] * 1e3:.1f}")
    print(f"idd_hg_ma = {currents['high'] * 1e3:.4f}")
    print(f"idd_lg_ma = {currents['low'] * 1e3:.4f}")
    for leaf, instance, gain_range, vds, vdsat, margin, note in rows:
        if not note and margin < 0.1:
            print(f"under 100 mV: {leaf} {instance} {gain_range} gain, {margin * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
