* deck_lna_missing.spice   defines no subcircuit lna

.subckt lna_spare RFIN GSEL OUTP OUTN VDD VSS
rin      RFIN  VSS   50
rbias    VDD   VSS   257
.ends lna_spare
