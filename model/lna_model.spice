* ----------------------------------------------------------------------------
* lna_model.spice   behavioural view of the LNA, Verilog-A core
* ----------------------------------------------------------------------------

* The core is the OSDI device lna_core_va, compiled from model/lna.va; the
* bench that fits it writes the .model card lna_core_fit. The coils,
* transformer and decoupling are the same netlists that the transistor
* benches use, wired as in the transistor view.

.subckt lna_model RFIN GSEL OUTP OUTN VDD VSS

* core, coils, transformer and decoupling
ncore    gin  src  drn  OUTP OUTN GSEL VDD VSS  lna_core_fit
xlg      RFIN gate_coil                         coil_gate
xls      src_coil  VSS                          coil_degen
xtrans   drn  VDD  OUTP OUTN                    xfmr
xdecap   VDD  VSS                               lna_decap

* parasitic estimates of the transistor view
rgate    gate_coil  gin       2.1
lroute   src        src_coil  0.1n

.ends lna_model
