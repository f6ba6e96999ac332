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

* ESD diodes of the RFIN pad, two fingers of 25 um by 1 um each
* (71 fF at 0 V and 31 fF at 1.8 V reverse, tt)
xesdp    RFIN  VDD   sky130_fd_pr__diode_pd2nw_05v5  area=50 perim=104
xesdn    VSS   RFIN  sky130_fd_pr__diode_pw2nd_05v5  area=50 perim=104

* parasitic estimates of the transistor view
rgate    gate_coil  gin       3.3
lroute   src        src_coil  0.1n

.ends lna_model
