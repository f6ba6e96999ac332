#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_leaves.py   types out the stage, coil and decap schematics
# ----------------------------------------------------------------------------

import math
import os
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

NFET_AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
              "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
              "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X")

# ---- design values ---------------------------------------------------------

LOAD_FINGERS   = 6
DUMP_FINGERS   = 16
UNIT_WIDTH     = 30
UNIT_FINGERS   = 6
DRAIN_CAP_SIDE = 9.5
BIAS_RES_L     = 20

FREQUENCY      = 2.44e9
GATE_COIL      = (7.9e-9, 15)
DEGEN_COIL     = (0.35e-9, 10)

BARE_CAPS      = 6
DAMPED_CAPS    = 6
DAMP_RESISTORS = 16


# ---- sheet writer ----------------------------------------------------------

class Sheet:
    def __init__(self, title):
        self.lines = [HEADER, f"T {{{title}}} 0 -260 0 0 0.4 0.4 {{}}",
                      "T {typed out by gen_leaves.py, edit the script and run it again} 0 -220 0 0 0.2 0.2 {}"]
        self.labels = 0
        self.pins = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
                          f"{{name=l{self.labels} lab={net}}}")

    def port(self, net):
        self.lines.append(f"C {{devices/iopin.sym}} 0 {40 * self.pins} 0 0 "
                          f"{{name=p{self.pins + 1} lab={net}}}")
        self.pins += 1

    def nfet(self, name, x, y, drain, gate, source, body, width, length, fingers):
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={width} L={length} nf={fingers} mult=1\n{NFET_AREAS}}}")
        self.label(x + 20, y - 30, drain, True)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y + 30, source, True)
        self.label(x + 20, y, body, True)

    def mim(self, name, x, y, top, bottom, side):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={side} L={side} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)

    def poly(self, name, model, x, y, plus, minus, body, length):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={length} model={model} spiceprefix=X mult=1}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)
        self.label(x - 20, y, body, False)

    def lumped(self, symbol, name, x, y, plus, minus, value):
        self.lines.append(f"C {{devices/{symbol}.sym}} {x} {y} 0 0 {{name={name} value={value} m=1}}")
        self.label(x, y - 30, plus, True)
        self.label(x, y + 30, minus, True)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


# ---- lna_stage -------------------------------------------------------------

def lna_stage():
    sheet = Sheet("lna_stage.sch   input device, steered cascode, drain tuning")
    for net in ("GIN", "SRC", "DRN", "VBN", "VCAS", "VSTEER", "VDD", "VSS"):
        sheet.port(net)

    sheet.text("Input device and gate bias", 300, -160, 0.3)
    sheet.mim("CB1", 320, 0, "GIN", "GATE", 30)
    sheet.mim("CB2", 440, 0, "GIN", "GATE", 30)
    sheet.text("DC block, 2 x 1.8 pF, its 18 ohm is tuned out by the gate coil", 510, -10)
    sheet.poly("RB", "res_high_po_0p35", 360, 160, "VBN", "GATE", "VSS", BIAS_RES_L)
    sheet.text("21 kohm, adds under 0.1 dB to the noise figure", 430, 150)
    sheet.nfet("M1", 360, 320, "CASC", "GATE", "SRC", "VSS", 320, 0.15, 64)
    sheet.text("64 x 5 um fingers, 5.5 mA at VGS 0.83 V, gm 66 mS", 450, 310)

    sheet.text("Cascode fingers", 1100, -200, 0.3)
    sheet.text("unit of 6 x 5 um keeps CASC near 0.47 V with VCAS at 1.37 V", 1100, -150)
    sheet.text("6 load and 16 dump fingers give a 10.2 dB step at 2.44 GHz, the two extra dump fingers "
               "make up for the higher current density of the load fingers in high gain", 1100, -120)
    for index in range(LOAD_FINGERS):
        sheet.nfet(f"ML{index + 1}", 1100 + 200 * index, 0, "DRN", "VCAS", "CASC", "VSS",
                   UNIT_WIDTH, 0.15, UNIT_FINGERS)
    for index in range(DUMP_FINGERS):
        sheet.nfet(f"MD{index + 1}", 1100 + 200 * (index % 7), 200 + 160 * (index // 7),
                   "VDD", "VSTEER", "CASC", "VSS", UNIT_WIDTH, 0.15, UNIT_FINGERS)

    sheet.text("Drain tuning", 300, 520, 0.3)
    sheet.mim("CD", 360, 640, "DRN", "VDD", DRAIN_CAP_SIDE)
    sheet.text("186 fF, with the drain wiring it puts the high-gain peak at 2.45 GHz", 430, 630)
    return sheet


# ---- coils -----------------------------------------------------------------

def coil(cell, title, values, inductor_note):
    inductance, quality = values
    resistance = 2 * math.pi * FREQUENCY * inductance / quality
    sheet = Sheet(f"{cell}.sch   {title}")
    sheet.port("A")
    sheet.port("B")
    sheet.lumped("ind", "L1", 300, 0, "A", "WINDING", f"{inductance * 1e9:.4g}n")
    sheet.text(f"{inductance * 1e9:.4g} nH {inductor_note}", 370, -10)
    sheet.lumped("res", "R1", 300, 120, "WINDING", "B", f"{resistance:.4g}")
    sheet.text(f"{resistance:.4g} ohm, Q of {quality} at {FREQUENCY / 1e9:.2f} GHz", 370, 110)
    return sheet


# ---- lna_decap -------------------------------------------------------------

def lna_decap():
    sheet = Sheet("lna_decap.sch   damped supply decoupling")
    sheet.port("VDD")
    sheet.port("VSS")

    sheet.text("Undamped bank", 300, -160, 0.3)
    sheet.text("6 x 15.8 pF keeps the die supply under 1 ohm across the band", 300, -120)
    for index in range(BARE_CAPS):
        sheet.nfet(f"MC{index + 1}", 300 + 200 * index, 0, "VSS", "VDD", "VSS", "VSS", 1000, 2, 200)
    sheet.text("200 x 5 um fingers, the 2 um length keeps the channel resistance low", 300, 70)

    sheet.text("Damped bank", 300, 200, 0.3)
    sheet.text("16 x 101 ohm in front of 6 x 15.8 pF hold the package resonance near 0.43 GHz "
               "to a Q of 2.5", 300, 240)
    for index in range(DAMP_RESISTORS):
        sheet.poly(f"RD{index + 1}", "res_high_po_5p73", 320 + 120 * (index % 8), 340 + 120 * (index // 8),
                   "VDD", "DAMP", "VSS", 0.5)
    sheet.text("shortest 5.73 um strip, 101 ohm each", 300, 580)
    for index in range(DAMPED_CAPS):
        sheet.nfet(f"MR{index + 1}", 300 + 200 * index, 700, "VSS", "DAMP", "VSS", "VSS", 1000, 2, 200)
    sheet.text("same MOS cap unit as the undamped bank", 300, 770)
    return sheet


def main(folder):
    lna_stage().write(os.path.join(folder, "lna_stage.sch"))
    coil("coil_gate", "gate coil, lumped", GATE_COIL,
         "with the RFIN bond and pad, L_s and the wiring tunes the input").write(
        os.path.join(folder, "coil_gate.sch"))
    coil("coil_degen", "degeneration coil, lumped", DEGEN_COIL,
         "with the source route and the ground bonds sets the 50 ohm input resistance").write(
        os.path.join(folder, "coil_degen.sch"))
    lna_decap().write(os.path.join(folder, "lna_decap.sch"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
