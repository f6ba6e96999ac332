#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_views.py   types out the symbols, top sheets and testbench
# ----------------------------------------------------------------------------

import os
import sys

VERSION = "xschem version=3.4.5 file_version=1.2"
RULE = "* " + "-" * 76
NOTE = "typed out by gen_views.py, edit the script and run it again"
STUB = 20

DEVICE_PINS = {
    "devices/res.sym":     {"P": (0, -30, "top"), "M": (0, 30, "bottom")},
    "devices/ind.sym":     {"p": (0, -30, "top"), "m": (0, 30, "bottom")},
    "devices/vsource.sym": {"p": (0, -30, "top"), "m": (0, 30, "bottom")},
    "sky130_fd_pr/diode.sym": {"d0": (0, 30, "bottom"), "d1": (0, -30, "top")},
}


def header(file_name, title):
    return [f"v {{{VERSION}", RULE, f"* {file_name}   {title}", f"* {NOTE}", RULE, "}"]


# ---- symbols ---------------------------------------------------------------

class Symbol:
    def __init__(self, cell, title, netlist_name=None):
        self.cell = cell
        self.title = title
        self.netlist_name = netlist_name
        self.pins = {}
        self.order = None
        self.body = []

    def pin(self, name, x, y, side, direction):
        self.pins[name] = (x, y, side, direction)

    def line(self, x1, y1, x2, y2):
        self.body.append(f"L 4 {x1} {y1} {x2} {y2} {{}}")

    def arc(self, x, y, radius, start, sweep, fill=False):
        self.body.append(f"A 4 {x} {y} {radius} {start} {sweep} {{{'fill=true' if fill else ''}}}")

    def text(self, words, x, y, size=0.2, flip=0, centre=False):
        attributes = "hcenter=true" if centre else ""
        self.body.append(f"T {{{words}}} {x} {y} 0 {flip} {size} {size} {{{attributes}}}")

    def lines(self):
        if self.netlist_name:
            kind = f'type=primitive\nformat="@name @pinlist {self.netlist_name}"'
        else:
            kind = 'type=subcircuit\nformat="@name @pinlist @symname"'
        lines = header(f"{self.cell}.sym", self.title)
        lines += ["G {}", f'K {{{kind}\ntemplate="name=x1"\n}}', "V {}", "S {}", "E {}"]
        lines += self.body
        for name in self.order or self.pins:
            x, y, side, direction = self.pins[name]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        return lines


def box(cell, title, order, left=(), right=(), top=(), bottom=(), half_width=90, directions=None,
        netlist_name=None, caption="@symname"):
    symbol = Symbol(cell, title, netlist_name)
    symbol.order = order
    rows = max(len(left), len(right), 1)
    half_height = 10 * rows + 20
    symbol.line(-half_width, -half_height, half_width, -half_height)
    symbol.line(half_width, -half_height, half_width, half_height)
    symbol.line(half_width, half_height, -half_width, half_height)
    symbol.line(-half_width, half_height, -half_width, -half_height)

    # side pins
    for names, sign in ((left, -1), (right, 1)):
        for index, name in enumerate(names):
            y = 20 * index - 10 * (len(names) - 1)
            x = sign * (half_width + STUB)
            symbol.line(x, y, sign * half_width, y)
            symbol.text(name, sign * (half_width - 5), y - 7, flip=1 if sign > 0 else 0)
            direction = (directions or {}).get(name, "inout")
            symbol.pin(name, x, y, "left" if sign < 0 else "right", direction)

    # supply pins
    for names, sign in ((top, -1), (bottom, 1)):
        for index, name in enumerate(names):
            x = 60 * index - 30 * (len(names) - 1)
            y = sign * (half_height + STUB)
            symbol.line(x, y, x, sign * half_height)
            symbol.text(name, x, sign * half_height + (4 if sign < 0 else -17), centre=True)
            symbol.pin(name, x, y, "top" if sign < 0 else "bottom", "inout")

    symbol.text(caption, 0, -10, 0.3, centre=True)
    symbol.text("@name", -half_width, -half_height - 18)
    return symbol


def coil_across(cell, title):
    symbol = Symbol(cell, title)
    for index in range(4):
        symbol.arc(-22.5 + 15 * index, 0, 7.5, 0, 180)
    symbol.line(-50, 0, -30, 0)
    symbol.line(30, 0, 50, 0)
    symbol.pin("A", -50, 0, "left", "inout")
    symbol.pin("B", 50, 0, "right", "inout")
    symbol.text("@symname", 0, 12, centre=True)
    symbol.text("@name", 0, -30, centre=True)
    return symbol


def coil_down(cell, title):
    symbol = Symbol(cell, title)
    for index in range(4):
        symbol.arc(0, -22.5 + 15 * index, 7.5, 270, 180)
    symbol.line(0, -50, 0, -30)
    symbol.line(0, 30, 0, 50)
    symbol.pin("A", 0, -50, "top", "inout")
    symbol.pin("B", 0, 50, "bottom", "inout")
    symbol.text("@symname", 14, -5)
    symbol.text("@name", 14, -22)
    return symbol


def transformer():
    symbol = Symbol("xfmr", "symbol of the lumped output transformer")
    for index in range(4):
        symbol.arc(-20, -22.5 + 15 * index, 7.5, 270, 180)
        symbol.arc(20, -22.5 + 15 * index, 7.5, 90, 180)
    for x, name, side in ((-20, ("P1", "P2"), "left"), (20, ("S1", "S2"), "right")):
        outer = -60 if x < 0 else 60
        symbol.line(outer, -40, x, -40)
        symbol.line(x, -40, x, -30)
        symbol.line(x, 30, x, 40)
        symbol.line(x, 40, outer, 40)
        symbol.pin(name[0], outer, -40, side, "inout")
        symbol.pin(name[1], outer, 40, side, "inout")
        symbol.text(name[0], outer + (4 if x < 0 else -4), -56, flip=0 if x < 0 else 1)
        symbol.text(name[1], outer + (4 if x < 0 else -4), 42, flip=0 if x < 0 else 1)

    # dots at P1 and S1
    symbol.arc(-30, -32, 2.5, 0, 360, fill=True)
    symbol.arc(30, -32, 2.5, 0, 360, fill=True)
    symbol.text("@symname", 0, 56, centre=True)
    symbol.text("@name", 0, -70, centre=True)
    return symbol


SYMBOLS = [
    box("lna_stage", "symbol of the input device and steered cascode",
        ("GIN", "SRC", "DRN", "VBN", "VCAS", "VSTEER", "VDD", "VSS"),
        left=("GIN", "VBN", "VCAS", "VSTEER"), right=("DRN", "SRC"), top=("VDD",), bottom=("VSS",)),
    box("lna_steer", "symbol of the GSEL buffer and replica leg",
        ("GSEL", "IREF", "VSTEER", "VDD", "VSS"),
        left=("GSEL", "IREF"), right=("VSTEER",), top=("VDD",), bottom=("VSS",)),
    box("lna_bias", "symbol of the constant-gm bias with start-up",
        ("VBN", "VCAS", "IREF", "VDD", "VSS"),
        right=("VBN", "VCAS", "IREF"), top=("VDD",), bottom=("VSS",)),
    box("lna_decap", "symbol of the damped supply decoupling", ("VDD", "VSS"),
        top=("VDD",), bottom=("VSS",), half_width=70),
    box("lna_tune", "symbol of the secondary tuning capacitor", ("OUTP", "OUTN"),
        left=("OUTP", "OUTN")),
    coil_across("coil_gate", "symbol of the lumped gate coil"),
    coil_down("coil_degen", "symbol of the lumped degeneration coil"),
    transformer(),
    box("lna_core", "symbol of the drawn LNA core",
        ("GIN", "SRC", "DRN", "OUTP", "OUTN", "GSEL", "VDD", "VSS"),
        left=("GIN", "GSEL"), right=("DRN", "SRC", "OUTP", "OUTN"), top=("VDD",), bottom=("VSS",),
        directions={"GIN": "in", "GSEL": "in"}),
    box("lna", "symbol of the whole 2.4 GHz LNA",
        ("RFIN", "GSEL", "OUTP", "OUTN", "VDD", "VSS"),
        left=("RFIN", "GSEL"), right=("OUTP", "OUTN"), top=("VDD",), bottom=("VSS",),
        directions={"RFIN": "in", "GSEL": "in", "OUTP": "out", "OUTN": "out"}),

    # bench fixtures, netlisted as the subcircuits of the bench files
    box("package_supply", "VDD bond wire of the package, benches only", ("PIN", "DIE"),
        left=("PIN",), right=("DIE",), half_width=70, netlist_name="package", caption="package"),
    box("package_ground", "ground down-bonds of the package, benches only", ("DIE", "BOARD"),
        top=("DIE",), bottom=("BOARD",), half_width=70, netlist_name="package_ground", caption="package"),
    box("package_rfin", "RFIN bond wire and pad, benches only", ("PIN", "DIE", "VSS"),
        left=("PIN",), right=("DIE",), bottom=("VSS",), half_width=70, netlist_name="package_rfin",
        caption="package"),
    box("mixer_load", "mixer input fixture, benches only", ("P", "N", "VSS"),
        left=("P", "N"), bottom=("VSS",), half_width=80, netlist_name="mixer_load"),
]


# ---- sheets ----------------------------------------------------------------

SIDES = {"left": (-1, 0), "right": (1, 0), "top": (0, -1), "bottom": (0, 1)}


def turn(x, y, rotation):
    for _ in range(rotation):
        x, y = -y, x
    return x, y


class Sheet:
    def __init__(self, cell, title, pins):
        self.lines = header(f"{cell}.sch", title) + ["G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines.append(f"T {{{cell}.sch   {title}}} 0 -260 0 0 0.4 0.4 {{}}")
        self.lines.append(f"T {{{NOTE}}} 0 -220 0 0 0.2 0.2 {{}}")
        for index, (net, kind) in enumerate(pins):
            self.lines.append(f"C {{devices/{kind}.sym}} 0 {40 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def place(self, symbol, x, y, name, nets, attributes="", rotation=0):
        pins = DEVICE_PINS.get(symbol) or {pin: value[:3] for pin, value in SYMBOL_PINS[symbol].items()}
        extra = f" {attributes}" if attributes else ""
        self.lines.append(f"C {{{symbol}}} {x} {y} {rotation} 0 {{name={name}{extra}}}")
        for pin, net in nets.items():
            pin_x, pin_y, side = pins[pin]
            pin_x, pin_y = turn(pin_x, pin_y, rotation)
            step_x, step_y = turn(*SIDES[side], rotation)
            self.stub(x + pin_x, y + pin_y, step_x, step_y, net, f"{name}_{pin}")

    def stub(self, x, y, step_x, step_y, net, label):
        end_x, end_y = x + STUB * step_x, y + STUB * step_y
        self.lines.append(f"N {x} {y} {end_x} {end_y} {{lab={net}}}")
        if net == "0":
            self.lines.append(f"C {{devices/gnd.sym}} {end_x} {end_y} 0 0 {{name={label} lab=0}}")
            return
        rotation, flip = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (3, 1), (0, 1): (1, 1)}[(step_x, step_y)]
        self.lines.append(f"C {{devices/lab_pin.sym}} {end_x} {end_y} {rotation} {flip} "
                          f"{{name={label} lab={net}}}")

    def block(self, symbol, x, y, name, value):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} only_toplevel=false\nvalue=\"{value}\"}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


SYMBOL_PINS = {f"{symbol.cell}.sym": symbol.pins for symbol in SYMBOLS}


def lna_core():
    sheet = Sheet("lna_core", "drawn core of the LNA",
                  [("GIN", "ipin"), ("SRC", "iopin"), ("DRN", "iopin"), ("OUTP", "iopin"),
                   ("OUTN", "iopin"), ("GSEL", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")])
    sheet.place("lna_bias.sym", 350, 40, "xbias",
                {"VBN": "vbn", "VCAS": "vcas", "IREF": "iref", "VDD": "VDD", "VSS": "VSS"})
    sheet.place("lna_steer.sym", 350, 330, "xsteer",
                {"GSEL": "GSEL", "IREF": "iref", "VSTEER": "vsteer", "VDD": "VDD", "VSS": "VSS"})
    sheet.place("lna_stage.sym", 750, 150, "xstage",
                {"GIN": "GIN", "SRC": "SRC", "DRN": "DRN", "VBN": "vbn", "VCAS": "vcas",
                 "VSTEER": "vsteer", "VDD": "VDD", "VSS": "VSS"})
    sheet.place("lna_tune.sym", 1200, 400, "xtune", {"OUTP": "OUTP", "OUTN": "OUTN"})
    return sheet


def lna():
    sheet = Sheet("lna", "2.4 GHz LNA with lumped coils and output transformer",
                  [("RFIN", "ipin"), ("GSEL", "ipin"), ("OUTP", "opin"), ("OUTN", "opin"),
                   ("VDD", "iopin"), ("VSS", "iopin")])
    sheet.place("coil_gate.sym", 250, 100, "xlg", {"A": "RFIN", "B": "gate_coil"})
    sheet.place("devices/res.sym", 560, 100, "rgate", {"P": "gate_coil", "M": "gin"}, "value=3.3 m=1", 3)
    sheet.place("lna_core.sym", 850, 100, "xcore",
                {"GIN": "gin", "SRC": "src", "DRN": "drn", "OUTP": "OUTP", "OUTN": "OUTN",
                 "GSEL": "GSEL", "VDD": "VDD", "VSS": "VSS"})
    sheet.place("devices/ind.sym", 1050, 260, "lroute", {"p": "src", "m": "src_coil"}, "value=0.1n m=1")
    sheet.place("coil_degen.sym", 1050, 560, "xls", {"A": "src_coil", "B": "VSS"})
    sheet.place("xfmr.sym", 1300, 60, "xtrans", {"P1": "drn", "P2": "VDD", "S1": "OUTP", "S2": "OUTN"})
    sheet.place("lna_decap.sym", 1300, 360, "xdecap", {"VDD": "VDD", "VSS": "VSS"})
    sheet.place("sky130_fd_pr/diode.sym", 100, -120, "xesdp", {"d0": "RFIN", "d1": "VDD"},
                "model=diode_pd2nw_05v5 area=50 perim=104 spiceprefix=\"\"")
    sheet.place("sky130_fd_pr/diode.sym", 100, 240, "xesdn", {"d0": "VSS", "d1": "RFIN"},
                "model=diode_pw2nd_05v5 area=50 perim=104 spiceprefix=\"\"")

    sheet.text("Parasitics that the extraction leaves out", 250, 300, 0.3)
    sheet.text("M1's gate resistance, 64 fingers of 5 um with one poly licon at each end\n"
               "of every finger: R_sheet W_f / (12 n L) + R_licon / (2 n)\n"
               "= 48 * 5 / (12 * 64 * 0.15) + 152 / (2 * 64) = 2.08 + 1.19 = 3.3 ohm.\n"
               "M1's source contacts, 14 licons on each of its 33 source strips, come to\n"
               "R_licon / (14 * 33) = 185 / 462 = 0.4 ohm in series with the source; they\n"
               "are not in this netlist.\n"
               "Magic extracts no inductance, so the source route from M1 to the coil is\n"
               "an estimate, 150 um of wide metal at about 0.7 nH/mm.", 250, 340)
    return sheet


FIXTURES = ("tcleval(.include [file normalize [xschem get current_dirname]/../benches/package.spice]\n"
            ".include [file normalize [xschem get current_dirname]/../benches/mixer_load.spice]\n"
            ".options num_threads=1\n)")

CONTROL = r""".control
set num_threads=1
let idd_design = 6.1e-3

op
let idd_hg = -i(vsupply)
echo \\"supply current at the operating point, high gain: $&idd_hg A\\"

ac lin 301 1e9 4e9
let pload   = 0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))
let gain_db = 10*log10(pload*8*50)
let s11_db  = db(2*v(rfpin) - 1)

if op1.idd_hg < idd_design/2
  echo \\"operating point under half the design current: no figures printed\\"
else
  meas ac gain_hg_db find gain_db at=2.44e9
  meas ac s11_hg_db find s11_db at=2.44e9
end
.endc"""


def lna_tb():
    sheet = Sheet("lna_tb", "AC testbench of the LNA at the typical corner", [])
    sheet.place("lna.sym", 650, 120, "xlna",
                {"RFIN": "rfin", "GSEL": "gsel", "OUTP": "outp", "OUTN": "outn", "VDD": "vdd", "VSS": "vss"})

    # supply and package
    sheet.place("devices/vsource.sym", 100, -60, "vsupply", {"p": "vpin", "m": "0"}, "value=\"dc 1.8\"")
    sheet.place("package_supply.sym", 350, -60, "xpkg", {"PIN": "vpin", "DIE": "vdd"})
    sheet.place("package_ground.sym", 650, 400, "xgnd", {"DIE": "vss", "BOARD": "0"})

    # source and range select
    sheet.place("devices/vsource.sym", 100, 180, "vrf", {"p": "rf_in", "m": "0"}, "value=\"dc 0 ac 1\"")
    sheet.place("devices/res.sym", 300, 110, "rsource", {"P": "rf_in", "M": "rfpin"}, "value=50 m=1", 3)
    sheet.place("package_rfin.sym", 450, 110, "xrfpad", {"PIN": "rfpin", "DIE": "rfin", "VSS": "vss"})
    sheet.place("devices/vsource.sym", 100, 380, "vgsel", {"p": "gsel_in", "m": "0"}, "value=\"dc 1.8\"")
    sheet.place("devices/res.sym", 300, 300, "rgsel", {"P": "gsel_in", "M": "gsel"}, "value=50 m=1", 3)

    # mixer load behind current probes
    sheet.place("devices/vsource.sym", 900, 60, "vloadp", {"p": "outp", "m": "loadp"}, "value=0", 3)
    sheet.place("devices/vsource.sym", 900, 180, "vloadn", {"p": "outn", "m": "loadn"}, "value=0", 3)
    sheet.place("mixer_load.sym", 1150, 120, "xload", {"P": "loadp", "N": "loadn", "VSS": "vss"})

    # models, fixtures and analyses
    sheet.lines.append("C {devices/launcher.sym} 20 480 0 0 {name=h1 descr=\"Netlist and simulate\"\n"
                       "tclcommand=\"set top_is_subckt 0; xschem netlist; set top_is_subckt 1; xschem simulate\"}")
    sheet.text("Netlist with top_is_subckt off, as the launcher does, because the xschemrc of the leaves\n"
               "sets it. ngspice needs the kit's spinit settings (set ngbehavior=hsa, set ng_nomodcheck)\n"
               "in .spiceinit.", 0, 520)
    sheet.lines.append("C {sky130_fd_pr/corner.sym} 0 620 0 0 {name=CORNER only_toplevel=false corner=tt}")
    sheet.block("devices/code_shown.sym", 200, 640, "FIXTURES", FIXTURES)
    sheet.block("devices/code_shown.sym", 900, 640, "ANALYSES", CONTROL)
    return sheet


def main(folder):
    for symbol in SYMBOLS:
        with open(os.path.join(folder, f"{symbol.cell}.sym"), "w") as handle:
            handle.write("\n".join(symbol.lines()) + "\n")
    lna_core().write(os.path.join(folder, "lna_core.sch"))
    lna().write(os.path.join(folder, "lna.sch"))
    lna_tb().write(os.path.join(folder, "lna_tb.sch"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
