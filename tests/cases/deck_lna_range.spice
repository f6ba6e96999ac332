* deck_lna_range.spice   ideal amplifier with a gain set by GSEL

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* input conductance, 50 ohm in high gain, 80 ohm in low gain
bin      RFIN  VSS   i = v(RFIN, VSS) * (v(GSEL, VSS) > 0.9 ? 0.02 : 0.0125)

* low-gain path through a buffered LC low-pass
ebuf     buf   VSS   RFIN  VSS   1
lfilt    buf   filt  5n
cfilt    filt  VSS   1p
rfilt    filt  VSS   100

* balanced output, 40 ohm a side
bp       p     VSS   v = v(GSEL, VSS) > 0.9 ? 3 * v(RFIN, VSS) : 0.5 * v(filt, VSS)
bn       n     VSS   v = v(GSEL, VSS) > 0.9 ? -3 * v(RFIN, VSS) : -0.5 * v(filt, VSS)
routp    p     OUTP  40
routn    n     OUTN  40

* feedback from the output to the input
gfb      RFIN  VSS   OUTP  OUTN  1m

* 7 mA of supply current
rbias    VDD   VSS   257
.ends lna
