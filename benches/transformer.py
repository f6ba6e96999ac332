#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transformer.py   transformer gain into the tuned load against G_Tmax
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from balun import BalunError, extract
from lnameas.spicerun import (SPICEINIT, BenchError, complex_at, environment, print_figures, simulate,
                              write_complex)
from lnameas.wrdata import MeasureError

FREQ      = 2.44e9
ROOT      = Path(__file__).resolve().parent.parent


def one_point(table, saves, columns):
    """Control block: one ac point at FREQ, each (name, expression) written to
    TABLE.txt as the columns name_re and name_im."""
    lines = [".control", "set wr_vecnames", "set wr_singlescale",
             "save " + " ".join(saves), f"ac lin 1 {FREQ:.6e} {FREQ:.6e}"]
    lines += write_complex(table, columns)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- Z-parameters of xfmr ----------------------------------------------------------

def z_parameters(paths):
    control = one_point("zparams", ["p1a", "s1a", "p1b", "s1b"],
                        [("z11", "v(p1a)"), ("z12", "v(p1b)"), ("z21", "v(s1a)"), ("z22", "v(s1b)")])
    deck = f"""* xfmr Z-parameters by current injection at each port
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.options num_threads=1

* port 1 driven
iport1  0  p1a  dc 0 ac 1
xport1  p1a  0  s1a  0  xfmr

* port 2 driven
iport2  0  s1b  dc 0 ac 1
xport2  p1b  0  s1b  0  xfmr

{control}"""
    table = simulate(paths["SIGNOFF_DIR"], "zparams", deck)
    return [[complex_at(table, "z11"), complex_at(table, "z12")],
            [complex_at(table, "z21"), complex_at(table, "z22")]]


# ---- transducer gain with the conjugate source ---------------------------------------

def transducer_gain(paths, source):
    if source.real <= 0 or source.imag >= 0:
        raise BenchError(f"source impedance {source:.4g} ohm is not a resistor with a capacitor")
    capacitance = -1 / (2 * math.pi * FREQ * source.imag)
    control = one_point("gt", ["loadp", "loadn", "vloadp#branch", "vloadn#branch"],
                        [("vp", "v(loadp)"), ("vn", "v(loadn)"), ("ip", "i(vloadp)"), ("in", "i(vloadn)")])
    deck = f"""* xfmr transducer gain into the core's tuning capacitor and the mixer load
.include {paths['SIGNOFF_HEADER']}
.include {paths['SIGNOFF_NETLIST']}
.include {paths['LOAD']}
.options num_threads=1

* conjugate source of the primary, P2 grounded
vsource  emf     0       dc 0 ac 1
rsource  emf     series  {source.real:.9g}
csource  series  p1      {capacitance:.9g}
xxfmr    p1      0       outp   outn  xfmr

* unpowered core: only C_t and its wiring load OUTP and OUTN
xcore    0  0  0  outp  outn  0  0  0  lna_core

* the load's own current, through 0 V ammeters
vloadp   outp    loadp   0
vloadn   outn    loadn   0
xload    loadp   loadn   0      mixer_load

{control}"""
    table = simulate(paths["SIGNOFF_DIR"], "gt", deck)
    power = 0.0
    for side in ("p", "n"):
        voltage = complex_at(table, f"v{side}")
        current = complex_at(table, f"i{side}")
        power += 0.5 * (voltage * current.conjugate()).real
    available = 1.0 / (8 * source.real)
    if not power > 0:
        raise BenchError(f"load power {power:.4g} W is not positive")
    return power / available


def main():
    load = ROOT / "benches" / "mixer_load.spice"
    paths = environment(load)
    paths["LOAD"] = load
    (paths["SIGNOFF_DIR"] / ".spiceinit").write_text(SPICEINIT)

    transformer = extract(z_parameters(paths), FREQ)
    gain = transducer_gain(paths, transformer.source_impedance)

    figures = {
        "gt_error_db": 10 * math.log10(gain) - 10 * math.log10(transformer.gt_max),
        "gt_db":       10 * math.log10(gain),
        "gtmax_db":    10 * math.log10(transformer.gt_max),
        "ctopt_ff":    transformer.ct_opt * 1e15,
    }
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BalunError, MeasureError, OSError) as error:
        print(f"transformer: error: {error}", file=sys.stderr)
        sys.exit(1)
