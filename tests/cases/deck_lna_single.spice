* deck_lna_single.spice   single-ended output through a series capacitor

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* input termination and coupling capacitor
rin      RFIN  VSS   50
cseries  RFIN  OUTP  1p

* OUTN held at VSS
vshort   OUTN  VSS   0

* 7 mA of supply current
rbias    VDD   VSS   257
.ends lna
