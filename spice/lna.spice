* ----------------------------------------------------------------------------
* lna.spice   2.4 GHz LNA with lumped coils and output transformer
* ----------------------------------------------------------------------------

.include lna_core.spice

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

xcore    gin  src  drn  OUTP OUTN GSEL VDD VSS  lna_core
xlg      RFIN gin                               coil_gate
xls      src  VSS                               coil_degen
xtrans   drn  VDD  OUTP OUTN                    xfmr

.ends lna
