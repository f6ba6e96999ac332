#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Verilog-A model of the LNA against its transistors
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from lnameas import corefit, twotone
from lnameas.noise import noise_figure_db
from lnameas.spicerun import (SPICEINIT, BenchError, complex_at, environment, print_figures, simulate,
                              write_complex)
from lnameas.wrdata import MeasureError, read_table

FREQ        = 2.44e9
EDGES       = (2.40e9, 2.4835e9)
EDGE_LABELS = ("2p40", "2p4835")
ROOT        = Path(__file__).resolve().parent.parent
OSDI        = ROOT / "build" / "model" / "lna.osdi"
TOP         = ROOT / "spice" / "lna.spice"
MODEL_TOP   = ROOT / "model" / "lna_model.spice"
PACKAGE     = ROOT / "benches" / "package.spice"
LOAD        = ROOT / "benches" / "mixer_load.spice"
NODESET     = ROOT / "benches" / "bias_nodeset.spice"
CARD        = "lna_core_fit.spice"
IDD_DESIGN  = 6.1e-3

# Input device's curve from a quasi-static tone at GIN. The tone starts in
# sine phase, at the operating point's 0 V: a cosine start steps the gate by
# the whole amplitude, and the DC block holds that step for about 100 ns.
HARMONIC_FREQ  = 100e6
HARMONIC_LEVEL = 0.035
HARMONIC_PHASE = 0.0
HARMONIC_STEP  = 10e-12
HARMONIC_STOP  = 50e-9
HARMONIC_FROM  = 10e-9


# ---- decks -------------------------------------------------------------------------

def header(paths, title):
    return (f"* {title}\n.include {paths['SIGNOFF_HEADER']}\n.include {paths['SIGNOFF_NETLIST']}\n"
            ".options num_threads=1\n")


def core_nodesets(instance):
    """The whole circuit's starting guess for the bias, moved to a bare core."""
    lines = []
    for line in NODESET.read_text().splitlines():
        if not line.startswith(".nodeset"):
            continue
        terms = [term.replace("xlna.xcore.", f"{instance}.") for term in line.split()[1:]
                 if term.startswith("v(xlna.xcore.")]
        if terms:
            lines.append(".nodeset " + "  ".join(terms))
    return "\n".join(lines)


# supply, ground and range select of the whole LNA, as in the ac bench
LNA_SUPPLY = """\
vsupply  vpin     0        dc {vdd}
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        dc {vdd}
rgsel    gsel_in  gsel     50"""

CORE_PORTS = """\
* supplies and range select
vsupply  vdd   0     dc {vdd}
vgsel    gsel  0     dc {vdd}
"""


def read(workdir, name):
    return read_table(str(Path(workdir) / f"{name}.txt"), min_rows=1)


def checked_current(name, value):
    if not value > IDD_DESIGN / 2:
        raise BenchError(f"core supply current {value * 1e3:.3f} mA in {name} is under half "
                         f"the design value: the bias did not start")
    return value


# ---- core blocks -------------------------------------------------------------------

def core_admittances(paths, gate):
    """Port currents and gate voltage of the core with each port driven alone, both ranges."""
    probes = [(port, f"-i(v{port})") for port in corefit.PORTS] + [("gate", f"v(xcore.{gate})")]
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    for name, select in (("hg", None), ("lg", "alter vgsel dc = 0")):
        if select:
            control.append(select)
        control += ["op", f"let idd_{name} = -i(vsupply)", f"wrdata core_idd_{name}.txt idd_{name}"]
        for drive in corefit.PORTS:
            control += [f"alter v{drive} ac = 1", f"ac lin 1 {FREQ:.6e} {FREQ:.6e}"]
            control += write_complex(f"y_{name}_{drive}",
                                     [(f"{name}_{port}", expression) for port, expression in probes])
            control.append(f"alter v{drive} ac = 0")
    control += [".endc", ".end", ""]

    deck = header(paths, "core admittances at 2.44 GHz, each port driven alone") + f"""
{core_nodesets('xcore')}

{CORE_PORTS}
* ports: SRC and DRN through bias tees, the rest straight to ground
vgin     gin   0     dc 0 ac 0
lsrc     src   0     1
csrc     src   psrc  1
vsrc     psrc  0     dc 0 ac 0
ldrn     vdd   drn   1
cdrn     drn   pdrn  1
vdrn     pdrn  0     dc 0 ac 0
voutp    outp  0     dc 0 ac 0
voutn    outn  0     dc 0 ac 0
xcore    gin   src   drn  outp  outn  gsel  vdd  0  lna_core

""" + "\n".join(control)
    workdir = paths["SIGNOFF_DIR"]
    simulate(workdir, "core_y", deck, table="y_lg_outn")
    idd = {name: checked_current(name, float(read(workdir, f"core_idd_{name}").column(f"idd_{name}")[0]))
           for name in ("hg", "lg")}

    drives = {}
    for name in ("hg", "lg"):
        drives[name] = {}
        for drive in corefit.PORTS:
            table = read(workdir, f"y_{name}_{drive}")
            drives[name][drive] = {port: complex_at(table, f"{name}_{port}") for port, _ in probes}
    return drives, idd


def core_noise(paths):
    """Noise density of the current into DRN with GIN and SRC grounded, both ranges."""
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    for name, select in (("hg", None), ("lg", "alter vgsel dc = 0")):
        if select:
            control.append(select)
        control += ["op", f"noise v(vdd, drn) vgin lin 1 {FREQ:.6e} {FREQ:.6e}"]
        control += [f"let density_{name} = onoise_spectrum^2",
                    f"wrdata core_noise_{name}.txt density_{name}"]
    control += [".endc", ".end", ""]

    deck = header(paths, "core drain noise at 2.44 GHz, inputs grounded") + f"""
{core_nodesets('xcore')}

{CORE_PORTS}
* the probe is noiseless and small against the drain's own impedance
vgin     gin   0     dc 0 ac 1
vsrc     src   0     dc 0
rprobe   vdd   drn   1 noisy=0
voutp    outp  0     dc 0
voutn    outn  0     dc 0
xcore    gin   src   drn  outp  outn  gsel  vdd  0  lna_core

""" + "\n".join(control)
    workdir = paths["SIGNOFF_DIR"]
    simulate(workdir, "core_noise", deck, table="core_noise_lg")
    return {name: float(read(workdir, f"core_noise_{name}").column(f"density_{name}")[0])
            for name in ("hg", "lg")}


def core_harmonics(paths, gate, cascode):
    """k2 and k3 of M1's channel current and kc2 and kc3 of the cascode node from a
    quasi-static tone at GIN, high gain."""
    deck = header(paths, "input device harmonics, 100 MHz at GIN, high gain") + f"""
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
{core_nodesets('xcore')}

{CORE_PORTS}
vgin     gin   0     dc 0 sin(0 {HARMONIC_LEVEL} {HARMONIC_FREQ:.6e} 0 0 {HARMONIC_PHASE:g})
vsrc     src   0     dc 0
vdrn     vdd   drn   dc 0
voutp    outp  0     dc 0
voutn    outn  0     dc 0
xcore    gin   src   drn  outp  outn  gsel  vdd  0  lna_core

.control
set wr_vecnames
set wr_singlescale
save v(xcore.{gate}) v(xcore.{cascode}) i(vsrc) i(vdrn)
tran {HARMONIC_STEP:.3e} {HARMONIC_STOP:.3e} 0 {HARMONIC_STEP:.3e}
wrdata core_harmonics.txt v(xcore.{gate}) v(xcore.{cascode}) i(vsrc) i(vdrn)
.endc
.end
"""
    table = simulate(paths["SIGNOFF_DIR"], "core_harmonics", deck, min_rows=100)
    k2, k3 = corefit.nonlinearity(table.scale, table.column(f"xcore.{gate}"), table.column("i(vsrc)"),
                                  HARMONIC_FROM)
    kc2, kc3 = corefit.cascode_curve(table.scale, table.column("i(vdrn)"), table.column(f"xcore.{cascode}"),
                                     HARMONIC_FROM)
    return {"k2": k2, "k3": k3, "kc2": kc2, "kc3": kc3}


def fit(paths, gate, cascode):
    drives, idd = core_admittances(paths, gate)
    noise = core_noise(paths)
    curves = core_harmonics(paths, gate, cascode)
    high = corefit.range_parameters(FREQ, drives["hg"], noise["hg"])
    low = corefit.range_parameters(FREQ, drives["lg"], noise["lg"])
    card = corefit.model_card("lna_core_fit", high, low, curves, idd["hg"], idd["lg"])
    (paths["SIGNOFF_DIR"] / CARD).write_text(card)


# ---- whole LNA -----------------------------------------------------------------------

def lna_top(paths, kind):
    """Top file, cell name and extra deck lines of the transistor or the model view."""
    workdir = paths["SIGNOFF_DIR"]
    if kind == "transistors":
        # the top's own .include of the core's schematic is dropped, so the core
        # is the one that signoff hands over (extracted, or the schematic)
        top = workdir / "lna.spice"
        top.write_text("".join(line for line in TOP.read_text().splitlines(keepends=True)
                               if not line.lower().startswith(".include")))
        return top, "lna", f".include {NODESET}", []
    return MODEL_TOP, "lna_model", f".include {workdir / CARD}", [f"pre_osdi {OSDI}"]


def whole(paths, kind):
    """Gain of both ranges and high-gain noise figure and S11 at 2.44 GHz, and the
    high-gain gain and S11 at the band edges, transistors or model."""
    workdir = paths["SIGNOFF_DIR"]
    top, cell, extra, load_osdi = lna_top(paths, kind)

    # Each result's plot is taken from $curplot. ngspice's plot numbers shift
    # with the analyses (the noise run takes an op number of its own), so fixed
    # names such as op2 broke when the band-edge analyses were added.
    power = "0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))"
    control = [".control", *load_osdi, "set wr_vecnames", "set wr_singlescale"]
    written = []

    def analysis(command, name, *lets):
        control.append(command)
        control.extend(f"let {vector} = {expression}" for vector, expression in lets)
        control.append(f"set plot_{name} = $curplot")
        written.extend(f"{{$plot_{name}}}.{vector}" for vector, _ in lets)

    analysis("op", "op_hg", ("idd_hg", "-i(vsupply)"))
    analysis(f"ac lin 1 {FREQ:.6e} {FREQ:.6e}", "ac_hg",
             ("gain_hg", f"10*log10(8*50*{power})"), ("s11_hg", "db(2*v(rfpin) - 1)"))
    for freq, label in zip(EDGES, EDGE_LABELS):
        analysis(f"ac lin 1 {freq:.6e} {freq:.6e}", f"ac_{label}",
                 (f"gain_{label}", f"10*log10(8*50*{power})"), (f"s11_{label}", "db(2*v(rfpin) - 1)"))
    analysis(f"noise v(outp, outn) vrf lin 1 {FREQ:.6e} {FREQ:.6e}", "noise_hg",
             ("inoise", "inoise_spectrum"))
    control.append("alter vgsel dc = 0")
    analysis("op", "op_lg", ("idd_lg", "-i(vsupply)"))
    analysis(f"ac lin 1 {FREQ:.6e} {FREQ:.6e}", "ac_lg", ("gain_lg", f"10*log10(8*50*{power})"))
    control += [f"wrdata whole_{kind}.txt " + " ".join(written), ".endc", ".end", ""]

    deck = f"""* whole LNA at 2.44 GHz and the band edges, {kind}
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {top}
.include {PACKAGE}
.include {LOAD}
{extra}
.options num_threads=1

* the source resistor is noiseless: the 290 K source term is added afterwards
{LNA_SUPPLY}
vrf      rf_in    0        dc 0 ac 1
rsource  rf_in    rfpin    50  noisy=0
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  {cell}
vloadp   outp     loadp    0
vloadn   outn     loadn    0
xload    loadp    loadn    vss   mixer_load

""" + "\n".join(control)
    table = simulate(workdir, f"whole_{kind}", deck)

    def value(name):
        return float(table.column(name)[0])

    figures = {"nf_hg_db": float(noise_figure_db(value("inoise"), 50.0)),
               "idd_hg_ma": value("idd_hg") * 1e3, "gain_hg_db": value("gain_hg"),
               "s11_hg_db": value("s11_hg"),
               "idd_lg_ma": value("idd_lg") * 1e3, "gain_lg_db": value("gain_lg")}
    for label in EDGE_LABELS:
        figures[f"gain_hg_{label}_db"] = value(f"gain_{label}")
        figures[f"s11_hg_{label}_db"] = value(f"s11_{label}")
    return figures


# ---- linearity -------------------------------------------------------------------------

TONES       = (2.440e9, 2.450e9)
LINES       = (2.430e9, 2.440e9, 2.450e9, 2.460e9)
LEVELS_DBM  = (-40.0, -35.0, -30.0)
TONE_STEP   = 2e-12
EARLIER     = (20e-9, 120e-9)
WINDOW      = (120e-9, 220e-9)

# The transistors run at the default tolerances, which keep their floor about
# 60 dB under the products. The model costs little, so it runs tighter.
TONE_OPTIONS = {"transistors": "", "model": " reltol=1e-5 abstol=1e-12 vntol=1e-8"}


def tone_run(paths, kind, level_dbm, tones):
    """Lines at 2.430, 2.440, 2.450 and 2.460 GHz in dBm into the mixer load, in the
    window and in the window before it, with TONES of level_dbm available power
    each from the 50 ohm source, high gain."""
    workdir = paths["SIGNOFF_DIR"]
    top, cell, extra, load_osdi = lna_top(paths, kind)
    amplitude = math.sqrt(8 * 50 * 10 ** ((level_dbm - 30) / 10))
    name = f"tones_{kind}_{len(tones)}_{abs(level_dbm):g}".replace(".", "p")
    sources = [f"vtone1   rf_a     0        dc 0 sin(0 {amplitude:.6e} {tones[0]:.6e})",
               f"vtone2   rf_in    rf_a     dc 0 sin(0 {amplitude:.6e} {tones[1]:.6e})" if len(tones) > 1
               else "vtone2   rf_in    rf_a     dc 0"]
    deck = f"""* whole LNA, {kind}, {len(tones)} tones of {level_dbm:g} dBm from 2.440 GHz, high gain
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {top}
.include {PACKAGE}
.include {LOAD}
{extra}
.options num_threads=1{TONE_OPTIONS[kind]}

* The tones start at the operating point in sine phase, so the gate's DC
* block sees no step.
{LNA_SUPPLY}
{sources[0]}
{sources[1]}
rsource  rf_in    rfpin    50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  {cell}
xload    outp     outn     vss   mixer_load

.control
{chr(10).join(load_osdi)}
set wr_vecnames
set wr_singlescale
save outp outn vsupply#branch
tran {TONE_STEP:.3e} {WINDOW[1]:.3e} 0 {TONE_STEP:.3e}
let vout = v(outp) - v(outn)
let idd = -i(vsupply)
wrdata {name}.txt vout idd
.endc
.end
"""
    table = simulate(workdir, name, deck, min_rows=1000)
    inside = (table.scale >= WINDOW[0]) & (table.scale <= WINDOW[1])
    checked_current(f"{name} in the window", float(np.mean(table.column("idd")[inside])))

    def lines(window):
        amplitudes = twotone.tone_amplitudes(table.scale, table.column("vout"), LINES, *window)
        return [10 * math.log10(max(value, 1e-30) ** 2 / (2 * 200.0) / 1e-3) for value in amplitudes]

    return lines(WINDOW), lines(EARLIER)


def linearity(paths, kind):
    """Judged two-tone intercept of the high-gain LNA: two tones at each level, and
    one tone at the lowest level for the numerical floor."""
    present, earlier = zip(*(tone_run(paths, kind, level, TONES) for level in LEVELS_DBM))
    single, _ = tone_run(paths, kind, min(LEVELS_DBM), TONES[:1])
    for level, row in zip(LEVELS_DBM, present):
        print(f"{kind}, two tones of {level:g} dBm: " + ", ".join(
            f"{freq / 1e9:.3f} GHz {line:.2f} dBm" for freq, line in zip(LINES, row)), file=sys.stderr)
    result = twotone.judged_intercept(LEVELS_DBM, present, earlier, max(single[0], single[2], single[3]))
    if result["faults"]:
        raise BenchError(f"the intercept of the {kind} is refused: " + "; ".join(result["faults"]))
    return result


def linearity_figures(result, prefix=""):
    worst = result["worst"]
    return {f"{prefix}iip3_dbm":            worst["iip3_dbm"],
            f"{prefix}oip3_dbm":            worst["oip3_dbm"],
            f"{prefix}iip3_lower_dbm":      result["sides"]["lower"]["iip3_dbm"],
            f"{prefix}iip3_upper_dbm":      result["sides"]["upper"]["iip3_dbm"],
            f"{prefix}slope_fundamental":   worst["slope_fundamental"],
            f"{prefix}slope_im3":           worst["slope_im3"],
            f"{prefix}im3_over_floor_db":   result["floor_margin_db"],
            f"{prefix}settle_change_db":    result["settle_db"]}


# ---- figures ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python benches/model.py",
                                     description="Fit the Verilog-A core to the core's netlist, then "
                                                 "compare the model's LNA with the transistors.")
    parser.add_argument("--gate", default="xstage_gate",
                        help="M1's gate inside lna_core, as the core's netlist names it")
    parser.add_argument("--cascode", default="xstage_casc",
                        help="M1's drain, the cascode node, inside lna_core")
    parser.add_argument("--iip3", action="store_true",
                        help="print the high-gain IIP3 of the transistors and of the model in place "
                             "of the small-signal comparison")
    arguments = parser.parse_args()

    paths = environment(OSDI, TOP, MODEL_TOP, PACKAGE, LOAD, NODESET)
    (paths["SIGNOFF_DIR"] / ".spiceinit").write_text(SPICEINIT)
    fit(paths, arguments.gate, arguments.cascode)

    if arguments.iip3:
        transistors = linearity(paths, "transistors")
        model = linearity(paths, "model")
        figures = linearity_figures(transistors)
        figures["model_iip3_error_db"] = model["worst"]["iip3_dbm"] - transistors["worst"]["iip3_dbm"]
        figures.update(linearity_figures(model, "model_"))
        print_figures(figures)
        return

    transistors = whole(paths, "transistors")
    model = whole(paths, "model")

    figures = {
        "gain_error_db":    model["gain_hg_db"] - transistors["gain_hg_db"],
        "gain_error_lg_db": model["gain_lg_db"] - transistors["gain_lg_db"],
        "nf_error_db":      model["nf_hg_db"] - transistors["nf_hg_db"],
        "s11_error_db":     model["s11_hg_db"] - transistors["s11_hg_db"],
    }
    for label in EDGE_LABELS:
        figures[f"gain_error_{label}_db"] = model[f"gain_hg_{label}_db"] - transistors[f"gain_hg_{label}_db"]
        figures[f"s11_error_{label}_db"] = model[f"s11_hg_{label}_db"] - transistors[f"s11_hg_{label}_db"]
    figures.update(transistors)
    figures.update({f"model_{name}": value for name, value in model.items() if not name.startswith("idd")})
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
