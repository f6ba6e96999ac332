#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   Verilog-A model of the LNA against its transistors
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from lnameas import corefit, twotone
from lnameas.noise import noise_figure_db
from lnameas.spicerun import (SPICEINIT, BenchError, complex_at, environment, print_figures, simulate,
                              write_complex)
from lnameas.wrdata import MeasureError, read_table

FREQ       = 2.44e9
ROOT       = Path(__file__).resolve().parent.parent
OSDI       = ROOT / "build" / "model" / "lna.osdi"
TOP        = ROOT / "spice" / "lna.spice"
MODEL_TOP  = ROOT / "model" / "lna_model.spice"
PACKAGE    = ROOT / "benches" / "package.spice"
LOAD       = ROOT / "benches" / "mixer_load.spice"
NODESET    = ROOT / "benches" / "bias_nodeset.spice"
CARD       = "lna_core_fit.spice"
IDD_DESIGN = 6.1e-3

# input device's curve from a quasi-static tone at GIN, cosine phase to keep
# the start-up step of the gate's DC block small
HARMONIC_FREQ  = 100e6
HARMONIC_LEVEL = 0.035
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


def core_harmonics(paths, gate):
    """k2 and k3 of M1's channel current from a quasi-static tone at GIN, high gain."""
    deck = header(paths, "input device harmonics, 100 MHz at GIN, high gain") + f"""
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
{core_nodesets('xcore')}

{CORE_PORTS}
vgin     gin   0     dc 0 sin(0 {HARMONIC_LEVEL} {HARMONIC_FREQ:.6e} 0 0 90)
vsrc     src   0     dc 0
vdrn     vdd   drn   dc 0
voutp    outp  0     dc 0
voutn    outn  0     dc 0
xcore    gin   src   drn  outp  outn  gsel  vdd  0  lna_core

.control
set wr_vecnames
set wr_singlescale
save v(xcore.{gate}) i(vsrc)
tran {HARMONIC_STEP:.3e} {HARMONIC_STOP:.3e} 0 {HARMONIC_STEP:.3e}
wrdata core_harmonics.txt v(xcore.{gate}) i(vsrc)
.endc
.end
"""
    table = simulate(paths["SIGNOFF_DIR"], "core_harmonics", deck, min_rows=100)
    return corefit.nonlinearity(table.scale, table.data[:, 1], table.data[:, 2], HARMONIC_FROM)


def fit(paths, gate):
    drives, idd = core_admittances(paths, gate)
    noise = core_noise(paths)
    k2, k3 = core_harmonics(paths, gate)
    high = corefit.range_parameters(FREQ, drives["hg"], noise["hg"])
    low = corefit.range_parameters(FREQ, drives["lg"], noise["lg"])
    card = corefit.model_card("lna_core_fit", high, low, k2, k3, idd["hg"], idd["lg"])
    (paths["SIGNOFF_DIR"] / CARD).write_text(card)


# ---- whole LNA -----------------------------------------------------------------------

def whole(paths, kind):
    """Gain of both ranges and high-gain noise figure at 2.44 GHz, transistors or model."""
    workdir = paths["SIGNOFF_DIR"]
    if kind == "transistors":
        # the top's own .include of the core's schematic is dropped, so the core
        # is the one that signoff hands over (extracted, or the schematic)
        top = workdir / "lna.spice"
        top.write_text("".join(line for line in TOP.read_text().splitlines(keepends=True)
                               if not line.lower().startswith(".include")))
        cell, extra, load_osdi = "lna", f".include {NODESET}", []
    else:
        top, cell = MODEL_TOP, "lna_model"
        extra, load_osdi = f".include {workdir / CARD}", [f"pre_osdi {OSDI}"]

    power = "0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))"
    control = [".control", *load_osdi, "set wr_vecnames", "set wr_singlescale",
               "op", "let idd_hg = -i(vsupply)",
               f"ac lin 1 {FREQ:.6e} {FREQ:.6e}", f"let gain_hg = 10*log10(8*50*{power})",
               f"noise v(outp, outn) vrf lin 1 {FREQ:.6e} {FREQ:.6e}",
               "alter vgsel dc = 0",
               "op", "let idd_lg = -i(vsupply)",
               f"ac lin 1 {FREQ:.6e} {FREQ:.6e}", f"let gain_lg = 10*log10(8*50*{power})",
               "setplot noise1", "let inoise = inoise_spectrum",
               f"wrdata whole_{kind}.txt inoise op1.idd_hg ac1.gain_hg op2.idd_lg ac2.gain_lg",
               ".endc", ".end", ""]

    deck = f"""* whole LNA at 2.44 GHz, {kind}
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
    row = table.data[0]
    return {"nf_hg_db": float(noise_figure_db(row[1], 50.0)),
            "idd_hg_ma": row[2] * 1e3, "gain_hg_db": row[3],
            "idd_lg_ma": row[4] * 1e3, "gain_lg_db": row[5]}


# ---- linearity of the model --------------------------------------------------------------

TONES       = (2.440e9, 2.450e9)
PRODUCTS    = (2.430e9, 2.460e9)
LEVELS_DBM  = (-35.0, -30.0, -25.0)
TONE_STEP   = 2e-12
TONE_FROM   = 20e-9
TONE_STOP   = 120e-9


def two_tone(paths, level_dbm):
    """Fundamental and third-order output of the model's LNA, high gain, one level
    a tone (available power from the 50 ohm source), in dBm into the mixer load."""
    workdir = paths["SIGNOFF_DIR"]
    amplitude = math.sqrt(8 * 50 * 10 ** ((level_dbm - 30) / 10))
    name = f"tone_{abs(level_dbm):g}".replace(".", "p")
    deck = f"""* model LNA, two tones of {level_dbm:g} dBm at 2.440 and 2.450 GHz, high gain
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {MODEL_TOP}
.include {PACKAGE}
.include {LOAD}
.include {workdir / CARD}
.options num_threads=1 reltol=1e-5 abstol=1e-12 vntol=1e-8

{LNA_SUPPLY}
vtone1   rf_a     0        dc 0 sin(0 {amplitude:.6e} {TONES[0]:.6e})
vtone2   rf_in    rf_a     dc 0 sin(0 {amplitude:.6e} {TONES[1]:.6e})
rsource  rf_in    rfpin    50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna_model
xload    outp     outn     vss   mixer_load

.control
pre_osdi {OSDI}
set wr_vecnames
set wr_singlescale
save outp outn
tran {TONE_STEP:.3e} {TONE_STOP:.3e} 0 {TONE_STEP:.3e}
let vout = v(outp) - v(outn)
wrdata {name}.txt vout
.endc
.end
"""
    table = simulate(workdir, name, deck, min_rows=1000)
    amplitudes = twotone.tone_amplitudes(table.scale, table.column("vout"), TONES + PRODUCTS,
                                         TONE_FROM, TONE_STOP)
    power = [10 * math.log10(value ** 2 / (2 * 200.0) / 1e-3) for value in amplitudes]
    return (power[0] + power[1]) / 2, (power[2] + power[3]) / 2


def model_iip3(paths):
    fundamental, products = zip(*(two_tone(paths, level) for level in LEVELS_DBM))
    for level, wanted, third in zip(LEVELS_DBM, fundamental, products):
        print(f"model two tones at {level:g} dBm: fundamental {wanted:.2f} dBm, "
              f"third order {third:.2f} dBm", file=sys.stderr)
    result = twotone.intercept(list(LEVELS_DBM), list(fundamental), list(products))

    # the intercept means nothing off the square law, where the floor or
    # compression sets the products
    if abs(result["slope_fundamental"] - 1) > 0.1 or abs(result["slope_im3"] - 3) > 0.3:
        raise BenchError(f"slopes {result['slope_fundamental']:.3f} and {result['slope_im3']:.3f} "
                         "are off the square law (1 and 3)")
    return result


# ---- figures ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python benches/model.py",
                                     description="Fit the Verilog-A core to the core's netlist, then "
                                                 "compare the model's LNA with the transistors.")
    parser.add_argument("--gate", default="xstage_gate",
                        help="M1's gate inside lna_core, as the core's netlist names it")
    parser.add_argument("--iip3", action="store_true",
                        help="print the model's high-gain IIP3 in place of the comparison")
    arguments = parser.parse_args()

    paths = environment(OSDI, TOP, MODEL_TOP, PACKAGE, LOAD, NODESET)
    (paths["SIGNOFF_DIR"] / ".spiceinit").write_text(SPICEINIT)
    fit(paths, arguments.gate)

    if arguments.iip3:
        result = model_iip3(paths)
        print_figures({"iip3_dbm": result["iip3_dbm"], "oip3_dbm": result["oip3_dbm"],
                       "slope_fundamental": result["slope_fundamental"],
                       "slope_im3": result["slope_im3"]})
        return

    transistors = whole(paths, "transistors")
    model = whole(paths, "model")

    print_figures({
        "gain_error_db":    model["gain_hg_db"] - transistors["gain_hg_db"],
        "gain_error_lg_db": model["gain_lg_db"] - transistors["gain_lg_db"],
        "nf_error_db":      model["nf_hg_db"] - transistors["nf_hg_db"],
        "gain_hg_db":       transistors["gain_hg_db"],
        "gain_lg_db":       transistors["gain_lg_db"],
        "nf_hg_db":         transistors["nf_hg_db"],
        "idd_hg_ma":        transistors["idd_hg_ma"],
        "model_gain_hg_db": model["gain_hg_db"],
        "model_gain_lg_db": model["gain_lg_db"],
        "model_nf_hg_db":   model["nf_hg_db"],
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
