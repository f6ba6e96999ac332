#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_parallel.py   parallel MOS fingers of an extracted netlist, merged
# ----------------------------------------------------------------------------
"""Merge the MOS fingers of a flat extracted netlist that share their four
nets, model, W, L and every other parameter into one instance with m and
mult set to their count. m multiplies the device; mult is the kit's own
parameter, which scales the mismatch draw as for N fingers. Junction areas
and perimeters are averaged over the fingers, each finger's taken on the
merged device's drain and source, so the merged device has the same total
junction. Every other line is copied as it is.

A drawn mirror of 128 fingers is one BSIM4 evaluation instead of 128: the
extracted core simulates about twenty times faster, with the same nets and
wiring capacitors."""

import argparse
import re
import sys
from pathlib import Path

MOS      = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
JUNCTION = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
TURNED   = {**JUNCTION, "nrd": "nrs", "nrs": "nrd"}
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")
SCALE    = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(RuntimeError):
    pass


def parameters(tokens, where):
    found = {}
    for token in tokens:
        name, sep, value = token.partition("=")
        if not sep or not name or not value:
            raise MergeError(f"{where}: '{token}' is not name=value")
        found[name.lower()] = value
    return found


def number(value, where):
    """A SPICE number, with its scale suffix (m is milli, meg is mega)."""
    found = NUMBER.fullmatch(value.lower())
    if not found:
        raise MergeError(f"{where}: '{value}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2) or ""]


def merge_subcircuit(body, where):
    """Lines of one subcircuit body with parallel MOS fingers merged, the
    number of merged devices and the number of fingers."""
    out = []
    groups = {}
    for line in body:
        tokens = line.split()
        model = tokens[5] if line[:1] in "Xx" and len(tokens) > 5 else ""
        if not MOS.match(model):
            out.append(line)
            continue
        place = f"{where}: {tokens[0]}"
        name, drain, gate, source, bulk = tokens[:5]
        params = parameters(tokens[6:], place)
        for needed in ("w", "l"):
            if needed not in params:
                raise MergeError(f"{place}: no {needed}=")
        for taken in ("m", "mult", "nf"):
            if taken in params:
                raise MergeError(f"{place}: already has {taken}=, so its fingers are not its own lines")
        if drain > source:
            drain, source = source, drain
            params = {TURNED.get(key, key): value for key, value in params.items()}
        junction = {key: number(params.pop(key, "0"), place) for key in JUNCTION}
        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sum": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for item, value in junction.items():
            group["sum"][item] += value

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        drain, gate, source, bulk, model, params = item
        group = groups[item]
        count = group["count"]
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{key}={group['sum'][key] / count:.6g}" for key in ("ad", "pd", "as", "ps")]
        fields += [f"{key}={value}" for key, value in params]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(fields))
    return lines, len(groups), sum(group["count"] for group in groups.values())


def merge(text, where="netlist"):
    """Whole netlist text in, merged text and (fingers, devices) out."""
    lines = []
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{where}:{number_}: continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    result, body, fingers, devices, open_name = [], None, 0, 0, None
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if body is not None:
                raise MergeError(f"{where}: .subckt {line.split()[1]} inside {open_name}")
            open_name = line.split()[1] if len(line.split()) > 1 else "?"
            result.append(line)
            body = []
        elif word == ".ends":
            if body is None:
                raise MergeError(f"{where}: .ends with no .subckt")
            merged, count, total = merge_subcircuit(body, f"{where}, {open_name}")
            result += merged
            devices += count
            fingers += total
            result.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            result.append(line)
    if body is not None:
        raise MergeError(f"{where}: .subckt {open_name} has no .ends")
    if fingers == 0:
        raise MergeError(f"{where}: no MOS device in any subcircuit")
    return "\n".join(result) + "\n", fingers, devices


def main(argv):
    parser = argparse.ArgumentParser(
        prog="merge_parallel.py",
        description="Merge the parallel MOS fingers of a flat extracted netlist into instances with m.")
    parser.add_argument("netlist", help="extracted netlist, one line for each finger")
    parser.add_argument("-o", "--output", required=True, help="merged netlist to write")
    args = parser.parse_args(argv)

    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise MergeError(f"no netlist at {source}")
        text, fingers, devices = merge(source.read_text(), str(source))
    except MergeError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = (f"* {Path(args.output).name}: generated by tools/merge_parallel.py from {source},\n"
              f"* {fingers} MOS fingers merged into {devices} devices; do not edit\n")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(header + text)
    print(f"merge_parallel: {fingers} MOS fingers merged into {devices} devices in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
