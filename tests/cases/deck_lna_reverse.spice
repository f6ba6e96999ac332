* deck_lna_reverse.spice   reverse and output paths through band-pass filters

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* input termination and forward transconductor
rin      RFIN  VSS   50
gout     OUTN  OUTP  RFIN  VSS   20m
rout     OUTP  OUTN  200

* band-pass copies of the output voltage at 2.25 and 2.62 GHz
ebuf     bo    VSS   OUTP  OUTN  1
la       bo    ma    10n
ca       ma    fa    0.5p
ra       fa    VSS   20
lb       bo    mb    10n
cb       mb    fb    0.369p
rb       fb    VSS   20

* reverse transconductance and output conductance, through the lower
* filter in high gain and the upper one in low gain
brev     RFIN  VSS   i = 2m * (v(GSEL, VSS) > 0.9 ? v(fa, VSS) : v(fb, VSS))
bload    OUTP  OUTN  i = 3m * (v(GSEL, VSS) > 0.9 ? v(fa, VSS) : v(fb, VSS))

* 7 mA of supply current
rbias    VDD   VSS   257
.ends lna
