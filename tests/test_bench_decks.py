# ----------------------------------------------------------------------------
# test_bench_decks.py   known answers of the small-signal, power and GSEL benches
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lnameas.noise import noise_figure_db, worst_in_band
from lnameas.thresholds import thresholds
from lnameas.wrdata import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

VDD            = 1.8
DESIGN_CURRENT = 6.1e-3
SOURCE_OHMS    = 50.0
PORT_OHMS      = (50.0, 100.0)
MIXER_OHMS     = (50.0, 200.0)
BAND           = (2.40e9, 2.4835e9)
MU_SPAN        = (0.1e9, 10e9)

GAIN_TOLERANCE_DB = 0.02
ISOLATION_FLOOR_DB = -200.0
NOISE_TOLERANCE_DB = 0.01
BOLTZMANN          = 1.380649e-23
ROOM               = 300.15
MU_TOLERANCE      = 1e-3
CURRENT_TOLERANCE = 1e-3

AC_FIGURES        = ["gain_hg_db", "gain_lg_db", "step_db", "s11_hg_db", "s11_lg_db", "peak_hg_ghz"]
STABILITY_FIGURES = ["mu_hg_min", "mu_lg_min", "s12_hg_db", "s12_lg_db", "s22_hg_db", "s22_lg_db"]
CURRENTS          = ["idd_op_hg_ma", "idd_op_lg_ma", "idd_ramp_ma"]
POWER_FIGURES     = ["power_mw", "idd_hg_ma", "idd_lg_ma"]

# includes other than the LNA, and what the copy takes instead (None drops the line)
INCLUDES = {
    "ac": {
        "benches/package.spice":      ROOT / "benches" / "package.spice",
        "benches/mixer_load.spice":   CASES / "deck_mixer_load.spice",
        "benches/bias_nodeset.spice": None,
    },
    "stability": {
        "benches/package.spice":      ROOT / "benches" / "package.spice",
        "benches/bias_nodeset.spice": None,
    },
    "noise": {
        "benches/package.spice":      ROOT / "benches" / "package.spice",
        "benches/mixer_load.spice":   CASES / "deck_mixer_load.spice",
        "benches/bias_nodeset.spice": None,
    },
    "power": {
        "benches/package.spice":      ROOT / "benches" / "package.spice",
        "benches/mixer_load.spice":   CASES / "deck_mixer_load.spice",
    },
    "gsel": {
        "benches/package.spice":      ROOT / "benches" / "package.spice",
        "benches/mixer_load.spice":   CASES / "deck_mixer_load.spice",
        "benches/bias_nodeset.spice": None,
    },
}


# ---- copies of the benches -------------------------------------------------------

def bench_text(bench):
    return (ROOT / "benches" / f"{bench}.spice").read_text()


def make_copy(text, bench, lna_case):
    """The bench with the LNA and the mixer load swapped for known networks."""
    targets = {"spice/lna.spice": CASES / lna_case, **INCLUDES[bench]}
    found = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            name = " ".join(words[1:])
            assert name in targets, f"{bench}.spice includes {name}, which the copy does not know"
            found.add(name)
            if targets[name] is not None:
                lines.append(f".include {targets[name]}")
            continue
        lines.append(line)
    for name in targets:
        assert name in found, f"{bench}.spice has no line .include {name}"

    # the title line stays first
    lines.insert(1, f".param vdd={VDD}")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    runs = {}

    def run(bench, lna_case):
        if (bench, lna_case) not in runs:
            workdir = tmp_path_factory.mktemp(f"{bench}_{lna_case.replace('.spice', '')}")
            deck = workdir / f"{bench}.spice"
            deck.write_text(make_copy(bench_text(bench), bench, lna_case))
            runs[bench, lna_case] = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                                   capture_output=True, text=True, timeout=60)
            runs[bench, lna_case].workdir = workdir
        return runs[bench, lna_case]

    return run


# ---- printed figures --------------------------------------------------------------

LINE   = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*")


def read_figures(text, names=AC_FIGURES + STABILITY_FIGURES + CURRENTS + POWER_FIGURES):
    """Every value printed as `name = number` for the names given, in order."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in names:
            continue
        if not NUMBER.fullmatch(match[2]):
            raise ValueError(f"figure line does not parse: {line!r}")
        figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def figures_of(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return read_figures(result.stdout)


# ---- element values from SPICE text -------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def read_subcircuits(path):
    """Subcircuits made of plain R, L and C, as pins and elements."""
    subcircuits = {}
    name = None
    for line in path.read_text().lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            subcircuits[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0][0] in "rlc" and len(words) == 4:
            subcircuits[name][1].append((words[0], tuple(words[1:3]), spice_number(words[3])))
        else:
            raise ValueError(f"{path.name}: {line.strip()!r} is not a plain R, L or C in a subcircuit")
    return subcircuits


def sweeps(text, kind):
    """Points and limits of every `kind` sweep in the bench's control code."""
    found = []
    for line in text.lower().splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == kind:
            found.append((words[1], int(words[2]), spice_number(words[3]), spice_number(words[4])))
    return found


def ac_grids():
    band, wide, band_lg = sweeps(bench_text("ac"), "ac")
    assert band == band_lg, "the two ranges are swept over different grids"
    assert band[0] == wide[0] == "lin"
    assert band[2:] == pytest.approx(BAND, abs=1.0), "the band sweep does not span the band"
    return np.linspace(*band[2:], band[1]), np.linspace(*wide[2:], wide[1])


def stability_grids(spacing):
    grids = [grid for grid in sweeps(bench_text("stability"), "sp") if grid[0] == spacing]
    assert len(grids) == 2 and len(set(grids)) == 1, f"the two ranges get different {spacing} sweeps"
    return grids[0]


def mu_grid():
    spacing, points, start, stop = stability_grids("dec")
    assert (start, stop) == pytest.approx(MU_SPAN, abs=1.0)
    steps = np.arange(int(math.floor(points * math.log10(stop / start) + 1e-6)) + 1)
    return start * 10.0 ** (steps / points)


def port_grid():
    _, points, start, stop = stability_grids("lin")
    assert (start, stop) == pytest.approx(BAND, abs=1.0), "the port sweep does not span the band"
    return np.linspace(start, stop, points)


# ---- nodal analysis ----------------------------------------------------------------

class Solution:
    def __init__(self, index, values):
        self.index = index
        self.values = values

    def v(self, node):
        if node == "0":
            return np.zeros(self.values.shape[0])
        return self.values[:, self.index[node]]

    def i(self, name):
        return self.values[:, self.index[name]]


def solve(elements, frequencies, sources=None, injections=None):
    """Modified nodal analysis of R, L, C, V, E, F and G elements.

    V sources take their value from sources (0 otherwise), and injections
    drive a current into a node. Branch currents follow SPICE: i(V) flows into
    the positive node of V."""
    nodes = sorted({node for _, _, pins, _ in elements for node in pins[:4] if node != "0"}
                   | set(injections or {}))
    index = {node: number for number, node in enumerate(nodes)}
    for kind, name, _, _ in elements:
        if kind in "VEL":
            index[name] = len(index)
    size = len(index)
    conductance = np.zeros((size, size))
    susceptance = np.zeros((size, size))
    excitation = np.zeros(size)

    def stamp(matrix, row, column, value):
        if row != "0" and column != "0":
            matrix[index[row], index[column]] += value

    for kind, name, pins, value in elements:
        a, b = pins[:2]
        if kind == "R":
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                stamp(conductance, row, column, sign / value)
        elif kind == "C":
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                stamp(susceptance, row, column, sign * value)
        elif kind in "VEL":
            stamp(conductance, a, name, 1)
            stamp(conductance, b, name, -1)
            stamp(conductance, name, a, 1)
            stamp(conductance, name, b, -1)
            if kind == "L":
                stamp(susceptance, name, name, -value)
            elif kind == "E":
                stamp(conductance, name, pins[2], -value)
                stamp(conductance, name, pins[3], value)
            else:
                excitation[index[name]] = (sources or {}).get(name, 0.0)
        elif kind == "G":
            for row, column, sign in ((a, pins[2], 1), (a, pins[3], -1), (b, pins[2], -1), (b, pins[3], 1)):
                stamp(conductance, row, column, sign * value)
        elif kind == "F":
            control, gain = value
            stamp(conductance, a, control, gain)
            stamp(conductance, b, control, -gain)
        else:
            raise ValueError(f"no stamp for {name}")
    for node, current in (injections or {}).items():
        excitation[index[node]] += current

    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    matrices = conductance + 1j * omega[:, None, None] * susceptance
    values = np.linalg.solve(matrices, np.broadcast_to(excitation, (len(omega), size))[..., None])[..., 0]
    return Solution(index, values)


def instance(prefix, pins, elements, nodes):
    """Elements of a subcircuit placed as instance `prefix` on nodes."""
    mapping = dict(zip(pins, nodes))

    def rename(node):
        return mapping.get(node, node if node == "0" else f"{prefix}.{node}")

    placed = []
    for name, local_pins, value in elements:
        kind = name[0].upper()
        if kind == "B":
            kind = "G"
        if kind == "F":
            value = (f"{prefix}.{value[0]}", value[1])
        placed.append((kind, f"{prefix}.{name}", tuple(rename(node) for node in local_pins), value))
    return placed


def top(*elements):
    return [(name[0].upper(), name, pins, value) for name, pins, value in elements]


# ---- the benches as networks --------------------------------------------------------

PACKAGE    = read_subcircuits(ROOT / "benches" / "package.spice")
MIXER_LOAD = read_subcircuits(CASES / "deck_mixer_load.spice")["mixer_load"]
LNA_PINS   = ["rfin", "gsel", "outp", "outn", "vdd", "vss"]


def supply(lna):
    """Supply, package, range select, RFIN pad and the LNA, common to both benches."""
    return (top(("vsupply", ("vpin", "0"), None),
                ("vgsel", ("gsel_in", "0"), None),
                ("rgsel", ("gsel_in", "gsel"), 50.0))
            + instance("xpkg", *PACKAGE["package"], ("vpin", "vdd"))
            + instance("xgnd", *PACKAGE["package_ground"], ("vss", "0"))
            + instance("xrfpad", *PACKAGE["package_rfin"], ("rfpin", "rfin", "vss"))
            + instance("xlna", LNA_PINS, lna, LNA_PINS))


def ac_bench(lna, driven=True):
    load = instance("xload", *MIXER_LOAD, ("loadp", "loadn", "vss"))
    sensed = top(("vloadp", ("outp", "loadp"), None), ("vloadn", ("outn", "loadn"), None))
    source = top(("vrf", ("rf_in", "0"), None), ("rsource", ("rf_in", "rfpin"), SOURCE_OHMS))
    return supply(lna) + sensed + load + (source if driven else []), load


def stability_bench(lna):
    return supply(lna) + top(("rfloat", ("outn", "vss"), 1e9))


def noise_bench(lna):
    load = instance("xload", *MIXER_LOAD, ("outp", "outn", "vss"))
    source = top(("vrf", ("rf_in", "0"), None), ("rsource", ("rf_in", "rfpin"), SOURCE_OHMS))
    return supply(lna) + load + source


def power_bench(lna):
    load = instance("xload", *MIXER_LOAD, ("outp", "outn", "vss"))
    return supply(lna) + load + top(("rsource", ("rfpin", "0"), SOURCE_OHMS))


def supply_current(lna, gsel, bench=None):
    elements = bench(lna) if bench else ac_bench(lna)[0]
    return -solve(elements, [0.0], {"vsupply": VDD, "vgsel": gsel}).i("vsupply")[0].real


# ---- known networks -----------------------------------------------------------------

def transformer(primary, ratio):
    """Ideal transformer onto OUTP and OUTN, as in the case files."""
    return [("esec", ("outp", "sec", primary, "vss"), ratio),
            ("vsec", ("sec", "outn"), None),
            ("fpri", ("vss", primary), ("vsec", ratio))]


def pad(selection):
    return [("rin", ("rfin", "mid"), 25.97),
            ("rshunt", ("mid", "vss"), 35.14),
            ("rout", ("mid", "pri"), 25.97),
            *transformer("pri", 1.414214),
            ("rbias", ("vdd", "vss"), 257.0)]


def mismatch(selection):
    return [("rshunt1", ("rfin", "vss"), 200.0),
            ("rseries", ("rfin", "pri"), 33.0),
            ("rshunt2", ("pri", "vss"), 47.0),
            *transformer("pri", 1.414214),
            ("rbias", ("vdd", "vss"), 257.0)]


def ranged(selection):
    high = selection == "hg"
    return [("gin", ("rfin", "vss", "rfin", "vss"), 0.02 if high else 0.0125),
            ("ebuf", ("buf", "vss", "rfin", "vss"), 1.0),
            ("lfilt", ("buf", "filt"), 5e-9),
            ("cfilt", ("filt", "vss"), 1e-12),
            ("rfilt", ("filt", "vss"), 100.0),
            ("ep", ("p", "vss", "rfin", "vss") if high else ("p", "vss", "filt", "vss"), 3.0 if high else 0.5),
            ("en", ("n", "vss", "rfin", "vss") if high else ("n", "vss", "filt", "vss"), -3.0 if high else -0.5),
            ("routp", ("p", "outp"), 40.0),
            ("routn", ("n", "outn"), 40.0),
            ("gfb", ("rfin", "vss", "outp", "outn"), 1e-3),
            ("rbias", ("vdd", "vss"), 257.0)]


def trap(selection):
    return [("rin", ("rfin", "vss"), 50.0),
            ("rtrapin", ("rfin", "in1"), 20.0),
            ("ltrapin", ("in1", "in2"), 30e-9),
            ("ctrapin", ("in2", "vss"), 0.142e-12),
            ("gout", ("outn", "outp", "rfin", "vss"), 40e-3),
            ("rout", ("outp", "outn"), 100.0),
            ("rtrapout", ("outp", "out1"), 20.0),
            ("ltrapout", ("out1", "out2"), 8e-9),
            ("ctrapout", ("out2", "outn"), 0.527e-12),
            ("rbias", ("vdd", "vss"), 257.0)]


def tank(selection):
    return [("cin", ("rfin", "in"), 3.3e-12),
            ("rin", ("in", "vss"), 50.0),
            ("gout", ("outn", "outp", "rfin", "vss"), 20e-3),
            ("ltank", ("outp", "outn"), 2e-9),
            ("ctank", ("outp", "outn"), 1.9e-12),
            ("rtank", ("outp", "outn"), 400.0),
            ("rbias", ("vdd", "vss"), 257.0)]


def single(selection):
    return [("rin", ("rfin", "vss"), 50.0),
            ("cseries", ("rfin", "outp"), 1e-12),
            ("vshort", ("outn", "vss"), None),
            ("rbias", ("vdd", "vss"), 257.0)]


def reverse(selection):
    filtered = "fa" if selection == "hg" else "fb"
    return [("rin", ("rfin", "vss"), 50.0),
            ("gout", ("outn", "outp", "rfin", "vss"), 20e-3),
            ("rout", ("outp", "outn"), 200.0),
            ("ebuf", ("bo", "vss", "outp", "outn"), 1.0),
            ("la", ("bo", "ma"), 10e-9),
            ("ca", ("ma", "fa"), 0.5e-12),
            ("ra", ("fa", "vss"), 20.0),
            ("lb", ("bo", "mb"), 10e-9),
            ("cb", ("mb", "fb"), 0.369e-12),
            ("rb", ("fb", "vss"), 20.0),
            ("brev", ("rfin", "vss", filtered, "vss"), 2e-3),
            ("bload", ("outp", "outn", filtered, "vss"), 3e-3),
            ("rbias", ("vdd", "vss"), 257.0)]


def powered(selection):
    return [("rbias", ("vdd", "vss"), 300.0),
            ("glow", ("vdd", "vss", "vdd", "gsel"), 0.5e-3),
            ("rtop", ("vdd", "xcore.xbias_ksource"), 19e3),
            ("rbottom", ("xcore.xbias_ksource", "vss"), 1e3)]


NETWORKS = {
    "deck_lna_pad.spice":      pad,
    "deck_lna_mismatch.spice": mismatch,
    "deck_lna_range.spice":    ranged,
    "deck_lna_trap.spice":     trap,
    "deck_lna_tank.spice":     tank,
    "deck_lna_single.spice":   single,
    "deck_lna_reverse.spice":  reverse,
}
BALANCED = ["deck_lna_pad.spice", "deck_lna_mismatch.spice", "deck_lna_range.spice",
            "deck_lna_trap.spice", "deck_lna_tank.spice"]


# ---- known answers ------------------------------------------------------------------

def gain_and_match(lna, frequencies):
    """Transducer gain and S11 in dB, from the load's own dissipation and from Z_in."""
    elements, load = ac_bench(lna)
    solution = solve(elements, frequencies, {"vrf": 1.0})
    power = sum(0.5 * abs(solution.v(a) - solution.v(b)) ** 2 / ohms for _, _, (a, b), ohms in load)
    available = 1.0 / (8 * SOURCE_OHMS)
    elements, _ = ac_bench(lna, driven=False)
    impedance = solve(elements, frequencies, injections={"rfpin": 1.0}).v("rfpin")
    reflection = (impedance - SOURCE_OHMS) / (impedance + SOURCE_OHMS)
    return 10 * np.log10(power / available), 20 * np.log10(abs(reflection))


def s_parameters(lna, frequencies, ohms=PORT_OHMS):
    """S of port 1 (the RFIN pin to ground) and port 2 (OUTP to OUTN) from the open-port Z."""
    elements = stability_bench(lna)
    first = solve(elements, frequencies, injections={"rfpin": 1.0})
    second = solve(elements, frequencies, injections={"outp": 1.0, "outn": -1.0})
    z = np.empty((len(frequencies), 2, 2), complex)
    for column, solution in enumerate((first, second)):
        z[:, 0, column] = solution.v("rfpin")
        z[:, 1, column] = solution.v("outp") - solution.v("outn")
    scale = np.diag(1 / np.sqrt(ohms))
    normalized = scale @ z @ scale
    identity = np.eye(2)
    return (normalized - identity) @ np.linalg.inv(normalized + identity)


def mu_factor(s, port=1):
    """Edwards-Sinsky mu, of the load side (port 1) or the source side (port 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    if port == 2:
        s11, s22 = s22, s11
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def expected_ac(network):
    band, wide = ac_grids()
    gain, match = {}, {}
    for selection in ("hg", "lg"):
        gain[selection], match[selection] = gain_and_match(network(selection), band)
    step = gain["hg"] - gain["lg"]
    wide_gain, _ = gain_and_match(network("hg"), wide)
    return {
        "gain_hg_db":  [gain["hg"].min()],
        "gain_lg_db":  [gain["lg"].min()],
        "step_db":     [step.min(), step.max()],
        "s11_hg_db":   [match["hg"].max()],
        "s11_lg_db":   [match["lg"].max()],
        "peak_hg_ghz": [wide[np.argmax(wide_gain)] / 1e9],
    }


def input_noise(lna, frequencies):
    """Input-referred noise density at the source of the noise bench, every resistor
    but the source at 27 C (controlled sources are noiseless, as in ngspice)."""
    elements = noise_bench(lna)
    solution = solve(elements, frequencies, {"vrf": 1.0})
    gain = solution.v("outp") - solution.v("outn")
    output = np.zeros(len(frequencies))
    for kind, name, (a, b, *_), ohms in elements:
        if kind != "R" or name == "rsource":
            continue
        injected = solve(elements, frequencies, injections={node: sign for node, sign in ((a, 1.0), (b, -1.0))
                                                            if node != "0"})
        output += abs(injected.v("outp") - injected.v("outn")) ** 2 * 4 * BOLTZMANN * ROOM / ohms
    return np.sqrt(output) / abs(gain)


def expected_currents(network):
    high = supply_current(network("hg"), VDD) * 1e3
    low = supply_current(network("lg"), 0.0) * 1e3
    # the ramp ends with GSEL high in both benches
    return {"idd_op_hg_ma": [high], "idd_op_lg_ma": [low], "idd_ramp_ma": [high]}


def isolation_db(s):
    return 20 * np.log10(abs(s[:, 0, 1]) + 1e-20)


def output_match_db(s):
    return 20 * np.log10(abs(s[:, 1, 1]))


def expected_stability(network):
    grid, band = mu_grid(), port_grid()
    figures = {}
    for selection in ("hg", "lg"):
        figures[f"mu_{selection}_min"] = [mu_factor(s_parameters(network(selection), grid)).min()]
    for selection in ("hg", "lg"):
        s = s_parameters(network(selection), band, MIXER_OHMS)
        figures[f"s12_{selection}_db"] = [isolation_db(s).max()]
        figures[f"s22_{selection}_db"] = [output_match_db(s).max()]
    return figures


def tolerance(name):
    if name.startswith("mu_"):
        return dict(rel=MU_TOLERANCE)
    if name.startswith("idd_") or name.startswith("power_"):
        return dict(rel=CURRENT_TOLERANCE)
    if name == "peak_hg_ghz":
        _, wide = ac_grids()
        return dict(abs=1.01 * (wide[1] - wide[0]) / 1e9)
    return dict(abs=GAIN_TOLERANCE_DB)


def agrees(name, got, values):
    # a unilateral network's S12 is numerical noise on both sides, so under the
    # floor only the side of the floor is compared
    if name.startswith("s12_") and len(got) == len(values) == 1 and values[0] < ISOLATION_FLOOR_DB:
        return got[0] < ISOLATION_FLOOR_DB
    return len(got) == len(values) and got == pytest.approx(values, **tolerance(name))


def differences(printed, expected):
    """One line for every figure that is missing or off its known answer."""
    lines = []
    for name, values in expected.items():
        got = printed.get(name, [])
        if not agrees(name, got, values):
            lines.append(f"{name}: printed {got}, known answer {[round(float(value), 5) for value in values]}")
    return lines


# ---- the reader ------------------------------------------------------------------------

def test_reader_takes_named_figures_in_order():
    text = ("idd_ramp            =  -6.997085e-03 from=  3.500000e-06 to=  4.000000e-06\n"
            "step_db = 9.5\nstep_db = 10.25\ngain_hg_db = -1.2e+01\nnoise = 3\n")
    assert read_figures(text) == {"step_db": [9.5, 10.25], "gain_hg_db": [-12.0]}


@pytest.mark.parametrize("line", ["gain_hg_db = ", "gain_hg_db = nan", "gain_hg_db = -1.2.3",
                                  "mu_hg_min = 1.08 dB", "step_db = $&step_least", "peak_hg_ghz = inf"])
def test_reader_refuses_garbled_figure(line):
    with pytest.raises(ValueError, match="does not parse"):
        read_figures(f"idd_op_hg_ma = 7.0\n{line}\n")


@pytest.mark.parametrize("bench", ["ac", "stability"])
def test_copy_needs_lna_include(bench):
    text = bench_text(bench).replace(".include spice/lna.spice", ".include spice/lna_top.spice")
    with pytest.raises(AssertionError, match="includes spice/lna_top.spice"):
        make_copy(text, bench, "deck_lna_pad.spice")
    text = bench_text(bench).replace(".include spice/lna.spice\n", "")
    with pytest.raises(AssertionError, match="no line .include spice/lna.spice"):
        make_copy(text, bench, "deck_lna_pad.spice")


# ---- the cases themselves ----------------------------------------------------------------

def test_cases_tell_the_faults_apart():
    band, wide = ac_grids()

    # swapped S11 and S22, and swapped ports in mu
    s = s_parameters(mismatch("hg"), band)
    assert np.all(abs(abs(s[:, 0, 0]) - abs(s[:, 1, 1])) > 0.05)
    s = s_parameters(mismatch("hg"), mu_grid())
    assert abs(mu_factor(s, port=2).min() / mu_factor(s).min() - 1) > 10 * MU_TOLERANCE

    # S12 against S21, S22 against S11, and S22 against 100 ohm in place of 200 ohm
    margin = 5 * GAIN_TOLERANCE_DB
    s = s_parameters(ranged("hg"), port_grid(), MIXER_OHMS)
    assert isolation_db(s).max() < 20 * np.log10(abs(s[:, 1, 0])).max() - 10
    s = s_parameters(mismatch("hg"), port_grid(), MIXER_OHMS)
    assert output_match_db(s).max() > 20 * np.log10(abs(s[:, 0, 0])).max() + 5
    s, unscaled = (s_parameters(pad("hg"), port_grid(), ohms) for ohms in (MIXER_OHMS, PORT_OHMS))
    assert output_match_db(s).max() > output_match_db(unscaled).max() + 10

    # worst S12 and S22 at the first band point in high gain and at the last in low gain
    for pick in (isolation_db, output_match_db):
        first, last = (pick(s_parameters(reverse(selection), port_grid(), MIXER_OHMS))
                       for selection in ("hg", "lg"))
        assert first.argmax() == 0 and first[0] > first[-1] + 1
        assert last.argmax() == len(last) - 1 and last[-1] > last[0] + 1

    # both ranges differ in gain, step, match and mu
    figures = expected_ac(ranged)
    assert figures["step_db"][0] > 5
    assert figures["step_db"][1] - figures["step_db"][0] > 10 * GAIN_TOLERANCE_DB
    assert abs(figures["s11_hg_db"][0] - figures["s11_lg_db"][0]) > 1
    mu = expected_stability(ranged)
    assert abs(mu["mu_hg_min"][0] / mu["mu_lg_min"][0] - 1) > 10 * MU_TOLERANCE

    # worst points inside the band and the mu span
    gain, match = gain_and_match(trap("hg"), band)
    assert gain.min() < min(gain[0], gain[-1]) - margin
    assert match.max() > max(match[0], match[-1]) + margin
    mu = mu_factor(s_parameters(trap("hg"), mu_grid()))
    assert mu.min() < min(mu[0], mu[-1]) * (1 - 10 * MU_TOLERANCE)

    # worst at the first point in one case and at the last in another
    gain, match = gain_and_match(tank("hg"), band)
    assert gain.argmin() == 0 and gain[-1] > gain[0] + margin
    assert match.argmax() == 0 and match[-1] < match[0] - margin
    gain, _ = gain_and_match(ranged("lg"), band)
    assert gain.argmin() == len(band) - 1 and gain[0] > gain[-1] + margin
    _, match = gain_and_match(pad("hg"), band)
    assert match.argmax() == len(band) - 1 and match[0] < match[-1] - margin

    # a tank peak well inside the wide sweep
    gain, _ = gain_and_match(tank("hg"), wide)
    assert 50 < gain.argmax() < len(wide) - 50


# ---- known answers of the benches ----------------------------------------------------------

@pytest.mark.parametrize("case", BALANCED)
def test_ac_known_answers(simulate, case):
    printed = figures_of(simulate("ac", case))
    expected = {**expected_ac(NETWORKS[case]), **expected_currents(NETWORKS[case])}
    wrong = differences(printed, expected)
    assert not wrong, f"ac bench on {case}:\n" + "\n".join(wrong)


@pytest.mark.parametrize("case", BALANCED + ["deck_lna_single.spice", "deck_lna_reverse.spice"])
def test_stability_known_answers(simulate, case):
    printed = figures_of(simulate("stability", case))
    expected = {**expected_stability(NETWORKS[case]), **expected_currents(NETWORKS[case])}
    wrong = differences(printed, expected)
    assert not wrong, f"stability bench on {case}:\n" + "\n".join(wrong)


def test_ac_single_ended_output(simulate):
    # The load current returns through the die's VSS, which sits behind the
    # ground bonds. Only the gain needs this case, because a balanced output
    # returns no current there.
    case = "deck_lna_single.spice"
    printed = figures_of(simulate("ac", case))
    expected = {**expected_ac(single), **expected_currents(single)}
    wrong = differences(printed, expected)
    assert not wrong, (
        f"ac bench on {case}:\n" + "\n".join(wrong) + "\nThe load power is taken from v(outp) and "
        "v(outn) against ground, but the mixer load returns to VSS, so a load current through the "
        "ground bonds adds v(vss) times that current to the figure.")


@pytest.mark.parametrize("case", ["deck_lna_pad.spice", "deck_lna_range.spice"])
def test_noise_known_answers(simulate, case):
    result = simulate("noise", case)
    assert result.returncode == 0, result.stdout + result.stderr
    band, _ = ac_grids()
    for selection in ("hg", "lg"):
        table = read_table(str(result.workdir / f"noise_{selection}.txt"), min_rows=1)
        assert table.scale == pytest.approx(band, rel=1e-9)
        expected = noise_figure_db(input_noise(NETWORKS[case](selection), band), SOURCE_OHMS).max()
        printed = worst_in_band(table, SOURCE_OHMS, *BAND)
        assert printed == pytest.approx(expected, abs=NOISE_TOLERANCE_DB), f"{case}, {selection}"


def test_noise_cases_tell_the_ranges_apart():
    band, _ = ac_grids()
    high, low = (noise_figure_db(input_noise(ranged(selection), band), SOURCE_OHMS).max() for selection in ("hg", "lg"))
    assert abs(high - low) > 1


def test_power_known_answers(simulate):
    # the ramp and GSEL edge of the bench settle long before the windows
    printed = figures_of(simulate("power", "deck_lna_power.spice"))
    high, low = (supply_current(powered(None), gsel, power_bench) for gsel in (VDD, 0.0))
    assert low > high * 1.1
    expected = {"power_mw": [VDD * high * 1e3, VDD * low * 1e3],
                "idd_hg_ma": [high * 1e3], "idd_lg_ma": [low * 1e3]}
    wrong = differences(printed, expected)
    assert not wrong, "power bench on deck_lna_power.spice:\n" + "\n".join(wrong)


# ---- bad input -----------------------------------------------------------------------------

# bias resistance at the high-gain and low-gain operating points and after the ramp
GUARDS = {
    "deck_lna_unbiased.spice":  (620.0, 620.0, 620.0),
    "deck_lna_low_op_hg.spice": (620.0, 257.0, 257.0),
    "deck_lna_low_op_lg.spice": (257.0, 620.0, 257.0),
    "deck_lna_low_ramp.spice":  (257.0, 257.0, 620.0),
}


@pytest.mark.parametrize("case", GUARDS)
@pytest.mark.parametrize("bench, figures", [("ac", AC_FIGURES), ("stability", STABILITY_FIGURES)])
def test_low_supply_current_prints_no_figure(simulate, bench, figures, case):
    result = simulate(bench, case)
    printed = figures_of(result)
    assert not set(printed) & set(figures), f"figures printed under half the design current: {printed}"
    assert "under half the design current" in result.stdout
    currents = [supply_current([("rbias", ("vdd", "vss"), ohms)], VDD) * 1e3 for ohms in GUARDS[case]]
    assert min(currents) < DESIGN_CURRENT * 1e3 / 2
    expected = dict(zip(["idd_op_hg_ma", "idd_op_lg_ma", "idd_ramp_ma"], [[current] for current in currents]))
    wrong = differences(printed, expected)
    assert not wrong, f"{bench} bench on {case}:\n" + "\n".join(wrong)


def test_gsel_known_thresholds(simulate):
    result = simulate("gsel", "deck_lna_gsel.spice")
    printed = read_figures(result.stdout, ["idd_least_ma"])
    assert printed["idd_least_ma"] == pytest.approx([supply_current([("rbias", ("vdd", "vss"), 257.0)], VDD) * 1e3],
                                                    rel=CURRENT_TOLERANCE)
    up, down = (read_table(str(result.workdir / f"gsel_{sweep}.txt")) for sweep in ("up", "down"))
    assert up.column("gsel")[0] == pytest.approx(0, abs=1e-9) and up.column("gsel")[-1] == pytest.approx(VDD)
    assert down.column("gsel")[0] == pytest.approx(VDD) and down.column("gsel")[-1] == pytest.approx(0, abs=1e-9)
    figures = thresholds(up, down, "gsel", "vsteer", VDD)
    # vsteer = 0.6 (1 - tanh((GSEL - 0.8 V) / 20 mV)) in the case
    offset = 0.02 * np.arctanh(0.8)
    assert figures["gsel_vil_v"] == pytest.approx(0.8 - offset, abs=1e-3)
    assert figures["gsel_vih_v"] == pytest.approx(0.8 + offset, abs=1e-3)


def test_gsel_low_current_writes_no_sweep(simulate):
    result = simulate("gsel", "deck_lna_gsel_low.spice")
    assert "under half the design current" in result.stdout
    assert not list(result.workdir.glob("gsel_*.txt"))


def test_dead_bias_prints_no_power(simulate):
    result = simulate("power", "deck_lna_power_dead.spice")
    printed = figures_of(result)
    assert not set(printed) & set(POWER_FIGURES), f"power printed with a dead bias branch: {printed}"
    assert "bias branch under half its design current" in result.stdout


@pytest.mark.parametrize("case", GUARDS)
def test_noise_low_supply_current_writes_no_noise(simulate, case):
    result = simulate("noise", case)
    assert "under half the design current" in result.stdout
    assert not list(result.workdir.glob("noise_[hl]g.txt"))


@pytest.mark.parametrize("bench", ["ac", "stability"])
def test_missing_lna_prints_no_figure(simulate, bench):
    result = simulate(bench, "deck_lna_missing.spice")
    printed = read_figures(result.stdout)
    assert not set(printed) & set(AC_FIGURES + STABILITY_FIGURES), f"figures printed without an LNA: {printed}"
