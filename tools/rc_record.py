#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rc_record.py   ac and noise at tt on the RC extraction
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT   = Path(__file__).resolve().parent.parent
OUT    = Path("build/rc")
REPORT = Path("doc/rc.rst")

# figure: (label, unit, agreement, how the agreement is counted)
FIGURES = {
    "gain_hg":     ("High-gain gain, band, least",       "dB",  0.3,  "dB"),
    "step_least":  ("Gain step, band, least",            "dB",  0.3,  "dB"),
    "step_most":   ("Gain step, band, most",             "dB",  0.3,  "dB"),
    "s11_hg":      ("S11, high gain, band, most",        "dB",  None, "dB"),
    "s11_lg":      ("S11, low gain, band, most",         "dB",  None, "dB"),
    "peak_hg":     ("High-gain peak",                    "GHz", 0.010, "GHz"),
    "nf_hg":       ("Noise figure, high gain, band, most", "dB", 0.3, "dB"),
    "idd_hg":      ("Supply current, high gain",         "mA",  2.0,  "%"),
    "idd_lg":      ("Supply current, low gain",          "mA",  2.0,  "%"),
}

# row of values.csv, and figure printed by the ac deck, to figure
ROWS    = {"gain_hg": "gain_hg", "s11_hg": "s11_hg", "s11_lg": "s11_lg",
           "peak_hg": "peak_hg", "nf_hg": "nf_hg"}
PRINTED = {"idd_op_hg_ma": "idd_hg", "idd_op_lg_ma": "idd_lg"}
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# RC runs with one group of nets shorted: label, nets, whether the gate
# resistor of spice/lna.spice comes back, benches
VARIANTS = {
    "gate":    ("Gate at 3.3 ohm", ["xstage_gate"], True, ["ac", "noise"]),
    "bodies":  ("Bodies at VSS", "bodies", False, ["ac", "noise"]),
    "cascode": ("Cascode node", ["xstage_casc"], False, ["ac", "noise"]),
    "drain":   ("DRN and outputs", ["DRN", "OUTP", "OUTN"], False, ["ac"]),
}

# resistances of the RC netlist: label, net, and the two groups, each a node
# or the nets that a device must also reach for its pins on net to count
RESISTANCES = [
    ("M1's gate, DC block plates to M1's gate pins", "xstage_gate", ["GIN"], ["SRC"]),
    ("M1's body, VSS pin to M1's body pins", "VSS", "VSS", ["SRC"]),
    ("M1's source, SRC pin to M1's source pins", "SRC", "SRC", ["xstage_gate"]),
    ("Cascode node, M1's drains to the load fingers", "xstage_casc", ["SRC"], ["vcas"]),
    ("Cascode node, M1's drains to the dump fingers", "xstage_casc", ["SRC"], ["vsteer"]),
]


class RecordError(RuntimeError):
    pass


# ============================================================================
# Copies of the configuration, decks and top level for the RC run
# ============================================================================

def edited(text, edits, where):
    """text with each (pattern, replacement) applied exactly once."""
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise RecordError(f"{where}: '{pattern}' found {count} times, where once was expected")
    return text


def rc_configuration(text, decks, extracted=None):
    """signoff/lna.toml with the core taken from Magic's RC extraction, or
    from the given copy of it, and the benches' decks from the given paths."""
    core = 'parasitics = "rc"\n' + (f'extracted = "{extracted}"\n' if extracted else "")
    edits = [(r'^extracted = "build/pex/lna_core\.spice"\n', core)]
    edits += [(rf'^deck = "benches/{bench}\.spice"$', f'deck = "{path}"') for bench, path in decks.items()]
    return edited(text, edits, "signoff/lna.toml")


def rc_top(text):
    """spice/lna.spice without the gate resistor, because the RC netlist
    carries M1's gate resistance itself."""
    return edited(text, [
        (r'^\.include lna_core\.spice$', '.include spice/lna_core.spice'),
        (r'^rgate(\s+)gate_coil(\s+)gin(\s+)\S+$', r'vgate\1gate_coil\2gin\3 0'),
    ], "spice/lna.spice")


def rc_deck(text, top, klu, where):
    """A bench deck on the given top level. KLU, where asked for, factors
    the ac analyses of the RC netlist's 22,000 resistors far faster than
    Sparse (the whole ac deck took 1.9 against 11.5 min before the RFIN pad
    was added). The start-up transient goes back to Sparse, because with the
    pad's ESD diodes KLU takes 1408 time points where Sparse takes 838, and
    twice the time. KLU is never set where the deck runs .noise."""
    edits = [(r'^\.include spice/lna\.spice$', f'.include {top}')] if top != "spice/lna.spice" else []
    if klu:
        edits.append((r'^(\.options num_threads=1)$', r'\1 klu'))
        edits.append((r'^(tran .*)$', 'option sparse\n\\1'))
    return edited(text, edits, where) if edits else text


def shorted(text, nets):
    """RC netlist text with every node of the given nets joined into the
    net's own node, so that their resistors drop out. Magic names a net's
    nodes NET and NET__suffix."""
    def node(name):
        return name.split("__")[0] if name.split("__")[0] in nets else name

    count = 0
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if line[:1] in "Rr" and len(tokens) == 4 and node(tokens[1]) == node(tokens[2]) \
                and node(tokens[1]) in nets:
            count += 1
            continue
        if line[:1] in "RrCcXx" and len(tokens) > 2:
            tokens = [tokens[0]] + [node(token) if "=" not in token else token for token in tokens[1:]]
            line = " ".join(tokens)
        lines.append(line)
    if count == 0:
        raise RecordError(f"no resistor inside {', '.join(nets)}")
    return "\n".join(lines) + "\n"


def prepare():
    folder = ROOT / OUT
    folder.mkdir(parents=True, exist_ok=True)
    lna, ac, noise = (ROOT / name for name in ("signoff/lna.toml", "benches/ac.spice", "benches/noise.spice"))
    top = f"{OUT}/lna.spice"
    files = {
        "lna.toml":          rc_configuration(lna.read_text(), {"ac": f"{OUT}/ac.spice", "noise": f"{OUT}/noise.spice"}),
        "lna.spice":         rc_top((ROOT / "spice/lna.spice").read_text()),
        "ac.spice":          rc_deck(ac.read_text(), top, True, "benches/ac.spice"),
        "noise.spice":       rc_deck(noise.read_text(), top, False, "benches/noise.spice"),
        "ac_estimate.spice": rc_deck(ac.read_text(), "spice/lna.spice", True, "benches/ac.spice"),
    }
    for name, (_, nets, estimate, _) in VARIANTS.items():
        decks = {"ac": f"{OUT}/ac_estimate.spice" if estimate else f"{OUT}/ac.spice",
                 "noise": "benches/noise.spice" if estimate else f"{OUT}/noise.spice"}
        files[f"{name}.toml"] = rc_configuration(lna.read_text(), decks, f"{OUT}/{name}.spice")
    for name, text in files.items():
        (folder / name).write_text(text)


def tied_bodies(text):
    """RC netlist text with every MOS body on VSS moved to the VSS pin's own
    node. The bodies carry no DC current, so the bias stays as it is."""
    count = 0
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if line[:1] in "Xx" and len(tokens) > 5 and re.search(r"__[np]fet_", tokens[5]) \
                and tokens[4].split("__")[0] == "VSS" and tokens[4] != "VSS":
            tokens[4] = "VSS"
            line = " ".join(tokens)
            count += 1
        lines.append(line)
    if count == 0:
        raise RecordError("no MOS body on a node of VSS")
    return "\n".join(lines) + "\n"


def prepare_variants():
    """The RC netlist with the resistors of each variant's nets shorted, or
    with the bodies tied to the VSS pin."""
    text = (ROOT / OUT / "extracted" / "lna_core.spice").read_text()
    for name, (_, nets, _, _) in VARIANTS.items():
        (ROOT / OUT / f"{name}.spice").write_text(tied_bodies(text) if nets == "bodies" else shorted(text, nets))


# ============================================================================
# Resistance between terminals
# ============================================================================

def terminals(text, net, spec):
    """Nodes of net on the devices that also have a pin on every net of
    spec, or the node itself where spec is a node name."""
    if isinstance(spec, str):
        return {spec}
    found = set()
    for line in text.splitlines():
        tokens = line.split()
        if line[:1] not in "Xx" or len(tokens) < 3:
            continue
        pins = [token for token in tokens[1:] if "=" not in token][:-1]
        nets = {pin.split("__")[0] for pin in pins}
        if net in nets and set(spec) <= nets:
            found.update(pin for pin in pins if pin.split("__")[0] == net)
    return found


def resistance(text, net, first, second):
    """Resistance of net's resistors between two groups of its nodes, each
    group taken as one node."""
    groups = [terminals(text, net, first), terminals(text, net, second)]
    for group, spec in zip(groups, (first, second)):
        if not group:
            raise RecordError(f"no node of {net} on {spec}")
    if groups[0] & groups[1]:
        raise RecordError(f"{net}: {first} and {second} share a node")
    index = {("group", 0): 0, ("group", 1): 1}
    edges = []
    for line in text.splitlines():
        tokens = line.split()
        if line[:1] not in "Rr" or len(tokens) != 4:
            continue
        if tokens[1].split("__")[0] != net or tokens[2].split("__")[0] != net:
            continue
        ends = []
        for node in tokens[1:3]:
            key = ("group", 0) if node in groups[0] else ("group", 1) if node in groups[1] else node
            ends.append(index.setdefault(key, len(index)))
        edges.append((ends[0], ends[1], 1.0 / finite(tokens[3], tokens[0])))

    # only the part of the net that the second group reaches by resistors
    links = {}
    for a, b, _ in edges:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    reached = {1}
    frontier = [1]
    while frontier:
        for other in links.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if 0 not in reached:
        raise RecordError(f"{net}: the two groups are not joined by resistors")
    order = {node: place for place, node in enumerate(sorted(reached))}
    size = len(order)
    matrix = numpy.zeros((size, size))
    for a, b, conductance in edges:
        if a in reached and b in reached:
            a, b = order[a], order[b]
            matrix[a, a] += conductance
            matrix[b, b] += conductance
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance
    keep = [node for node in range(size) if node != order[1]]
    drive = numpy.zeros(len(keep))
    drive[keep.index(order[0])] = 1.0
    voltage = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], drive)
    return float(voltage[keep.index(order[0])])


# ============================================================================
# Figures of one run
# ============================================================================

def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where} is '{text}'")
    return value


def read_values(text, where):
    """Figures from a values.csv of signoff sim at tt."""
    found = {}
    steps = []
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise RecordError(f"{where}: no row, where and value columns")
    for entry in reader:
        if (entry["where"] or "").split()[:1] != ["tt"]:
            continue
        value = finite(entry["value"], f"{where}: row {entry['row']}")
        if entry["row"] == "gain_step":
            steps.append(value)
        elif entry["row"] in ROWS:
            if ROWS[entry["row"]] in found:
                raise RecordError(f"{where}: row {entry['row']} twice at tt")
            found[ROWS[entry["row"]]] = value
    if steps:
        found["step_least"] = min(steps)
        found["step_most"] = max(steps)
    return found


def read_printed(text, where):
    """Supply currents printed by the ac deck."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in PRINTED:
            found[PRINTED[match.group(1)]] = finite(match.group(2), f"{where}: {match.group(1)}")
    return found


def figures(folders, names=tuple(FIGURES)):
    """The named figures from signoff sim folders, one of which ran the ac
    bench."""
    found = {}
    logs = [Path(folder) / "spec" / "ac" / "tt" / "run.log" for folder in folders]
    if not any(log.is_file() for log in logs):
        raise RecordError(f"no {logs[0]}")
    for folder in folders:
        values = Path(folder) / "spec" / "values.csv"
        if not values.is_file():
            raise RecordError(f"no {values}")
        found.update(read_values(values.read_text(), str(values)))
    for log in logs:
        if log.is_file():
            found.update(read_printed(log.read_text(), str(log)))
    folder = ", ".join(str(folder) for folder in folders)
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{folder}: no figure for {', '.join(missing)}")
    return {name: found[name] for name in names}


# ============================================================================
# Agreement and the record
# ============================================================================

def difference(name, c_only, rc):
    """RC less C-only, in the unit that the agreement counts."""
    if FIGURES[name][3] == "%":
        if c_only == 0:
            raise RecordError(f"{name}: C-only value is 0, so no relative difference")
        return 100.0 * (rc - c_only) / c_only
    return rc - c_only


def agreement(c_only, rc):
    """{figure: (difference, within)} with within None where no agreement is set."""
    result = {}
    for name, (_, _, allowed, _) in FIGURES.items():
        delta = difference(name, c_only[name], rc[name])
        result[name] = (delta, None if allowed is None else abs(delta) <= allowed + 1e-12)
    return result


def number(value, unit):
    return f"{value:.3f}" if unit == "GHz" else f"{value:.2f}"


def shown(name, value, signed=False):
    unit, counted = FIGURES[name][1], FIGURES[name][3]
    if signed and counted == "%":
        return f"{value:+.2f} %"
    if unit == "GHz":
        return f"{value * 1e3:+.0f} MHz" if signed else f"{value:.3f}"
    return f"{value:+.2f}" if signed else f"{value:.2f}"


def record(c_only, rc, variants, resistances, commands, minutes, resistors):
    """Text of doc/rc.rst, and the labels of the figures outside their agreement."""
    result = agreement(c_only, rc)
    rule = f"{'=' * 37} {'=' * 4} {'=' * 8} {'=' * 8} {'=' * 10} {'=' * 9} {'=' * 6}"
    lines = [".. " + "-" * 75,
             ".. rc.rst   C-only and RC extraction at tt, written by tools/rc_record.py",
             ".. " + "-" * 75,
             "",
             "=" * 28, "RC extraction of the core", "=" * 28, "",
             "1. Run",
             "======", "",
             "The core is signed off on Magic's C-only extraction with its fingers",
             "merged. This record compares it with Magic's RC extraction of the same",
             f"layout ({resistors} resistors, fingers not merged) on the ac and noise benches",
             "at tt, with the coils, transformer and decoupling as in sign-off. Both",
             "are extracted. It was made by ``make rc``, which ran the commands below.", ""]
    lines += [f"    {command}" for command in commands]
    lines += ["",
              "The RC runs leave out the gate resistor of ``spice/lna.spice``, because",
              "the RC netlist carries M1's gate resistance itself. Their ac deck factors",
              "the ac analyses with KLU and its start-up transient with Sparse, which",
              "takes fewer steps there. The noise deck keeps Sparse, as KLU breaks",
              "``.noise``. The RC runs, one bench each and two at a time, took",
              f"{minutes:.1f} min of wall time.", "",
              "2. Results",
              "==========", "",
              "The table gives each figure of both extractions, the difference (RC less",
              "C-only) and the agreement that the RC run is held to.", "",
              rule,
              f"{'Figure':<37} {'Unit':<4} {'C-only':>8} {'RC':>8} {'Difference':>10} "
              f"{'Agreement':>9} {'Within':<6}",
              rule]
    outside = []
    for name, (label, unit, allowed, counted) in FIGURES.items():
        delta, within = result[name]
        if allowed is None:
            shown_allowed, shown_within = "", ""
        else:
            shown_allowed = f"{allowed:g} %" if counted == "%" else \
                (f"{allowed * 1e3:g} MHz" if unit == "GHz" else f"{allowed:g}")
            shown_within = "yes" if within else "no"
            if not within:
                outside.append(label)
        lines.append(f"{label:<37} {unit:<4} {shown(name, c_only[name]):>8} {shown(name, rc[name]):>8} "
                     f"{shown(name, delta, True):>10} {shown_allowed:>9} {shown_within:<6}")
    lines += [rule, ""]
    if outside:
        lines += ["The figures below differ by more than their agreement. \"LNA design",
                  "notes\", note 24, gives the cause.", ""] + [f"* {label}" for label in outside] + [""]
    else:
        lines += ["Every figure agrees within its agreement.", ""]

    lines += ["3. Resistances",
              "==============", "",
              "The C-only extraction holds each net as one node. The RC netlist has the",
              "resistances below between the named groups of pins, each group taken as",
              "one node.", "",
              f"{'=' * 48} {'=' * 11} {'=' * 9}",
              f"{'Path':<48} {'Net':<11} {'ohm':>9}",
              f"{'=' * 48} {'=' * 11} {'=' * 9}"]
    for label, net, value in resistances:
        lines.append(f"{label:<48} {net:<11} {value:>9.3f}")
    lines += [f"{'=' * 48} {'=' * 11} {'=' * 9}", "",
              "4. Effect of each net",
              "=====================", "",
              "Each RC run below joins the nodes of one group of nets of the RC netlist",
              "into one, so that their resistors drop out. The gate run also puts the",
              "3.3 ohm estimate of ``spice/lna.spice`` back, and the body run ties every",
              "NMOS body to the VSS pin's node in place of the substrate network. The",
              "table gives each run's figures less those of the RC run of section 2.", ""]
    width = max(len(label) for label, _, _, _ in VARIANTS.values())
    header = f"{'=' * 37} {'=' * 8} " + " ".join("=" * width for _ in VARIANTS)
    lines += [header,
              f"{'Figure':<37} {'RC':>8} " + " ".join(f"{label:>{width}}" for label, _, _, _ in VARIANTS.values()),
              header]
    for name in FIGURES:
        if not any(name in found for found in variants.values()):
            continue
        cells = [f"{shown(name, difference(name, rc[name], variants[variant][name]), True):>{width}}"
                 if name in variants[variant] else f"{'':>{width}}" for variant in VARIANTS]
        lines.append(f"{FIGURES[name][0]:<37} {shown(name, rc[name]):>8} " + " ".join(cells))
    lines += [header]
    return "\n".join(line.rstrip() for line in lines) + "\n", outside


def resistor_count(path):
    if not path.is_file():
        raise RecordError(f"no RC netlist at {path}")
    return sum(1 for line in path.read_text().splitlines() if line[:1] in "Rr")


def run(command):
    print(" ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise RecordError(f"'{' '.join(command)}' failed with exit {result.returncode}")
    return (time.monotonic() - start) / 60.0


def run_two_at_a_time(commands):
    """Run the commands two at a time, one core each; minutes of wall time."""
    start = time.monotonic()
    waiting = list(commands)
    running = []
    failed = []
    while waiting or running:
        while waiting and len(running) < 2:
            command = waiting.pop(0)
            print(" ".join(command), flush=True)
            running.append((command, subprocess.Popen(command, cwd=ROOT)))
        time.sleep(2)
        for item in list(running):
            command, job = item
            if job.poll() is not None:
                running.remove(item)
                if job.returncode != 0:
                    failed.append(f"'{' '.join(command)}' failed with exit {job.returncode}")
    if failed:
        raise RecordError("; ".join(failed))
    return (time.monotonic() - start) / 60.0


def main(argv):
    parser = argparse.ArgumentParser(prog="rc_record.py", description="ac and noise at tt, C-only against RC.")
    parser.add_argument("--from-runs", action="store_true",
                        help="write the record again from the runs already in build/rc")
    args = parser.parse_args(argv)
    tt = ["--corner", "tt", "--samples", "0", "-j", "1"]
    extract = ["signoff", "extract", f"{OUT}/lna.toml", "lna_core", "--to", f"{OUT}/extracted", "--out", f"{OUT}/extract"]
    c_only = ["signoff", "sim", "signoff/lna.toml", "ac", "noise", "--corner", "tt", "--samples", "0", "-j", "2",
              "--out", f"{OUT}/sim_c"]

    # every RC run, one bench a run, the noise runs first as they take longest
    benches = {"rc": ["ac", "noise"], **{name: entry[3] for name, entry in VARIANTS.items()}}
    runs = {(name, bench): ["signoff", "sim", f"{OUT}/{name if name != 'rc' else 'lna'}.toml", bench, *tt,
                            "--out", f"{OUT}/sim_{name}_{bench}"]
            for name, names in benches.items() for bench in names}
    order = sorted(runs, key=lambda key: key[1] != "noise")
    clock = ROOT / OUT / "minutes.txt"
    try:
        if args.from_runs:
            if not clock.is_file():
                raise RecordError(f"no {clock}: run make rc first")
            minutes = finite(clock.read_text().strip(), str(clock))
        else:
            prepare()
            run(extract)
            prepare_variants()
            run(c_only)
            minutes = run_two_at_a_time([runs[key] for key in order])
            clock.write_text(f"{minutes:.2f}\n")
        netlist = (ROOT / OUT / "extracted" / "lna_core.spice").read_text()
        resistances = [(label, net, resistance(netlist, net, first, second))
                       for label, net, first, second in RESISTANCES]

        def folders(name):
            return [ROOT / OUT / f"sim_{name}_{bench}" for bench in benches[name]]

        variants = {name: figures(folders(name), [figure for figure in FIGURES
                                                  if figure != "nf_hg" or "noise" in benches[name]])
                    for name in VARIANTS}
        commands = [" ".join(command) for command in (extract, c_only, *(runs[key] for key in order))]
        text, outside = record(figures([ROOT / OUT / "sim_c"]), figures(folders("rc")), variants, resistances,
                               commands, minutes, resistor_count(ROOT / OUT / "extracted" / "lna_core.spice"))
    except RecordError as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 1
    (ROOT / REPORT).write_text(text)
    print(f"wrote {REPORT}: {len(outside)} figures outside their agreement")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
