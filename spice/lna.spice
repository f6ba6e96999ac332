* ----------------------------------------------------------------------------
* lna.spice   2.4 GHz LNA with lumped coils and output transformer
* ----------------------------------------------------------------------------

.include lna_core.spice

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* core, coils, transformer and decoupling
xcore    gin  src  drn  OUTP OUTN GSEL VDD VSS  lna_core
xlg      RFIN gate_coil                         coil_gate
xls      src_coil  VSS                          coil_degen
xtrans   drn  VDD  OUTP OUTN                    xfmr
xdecap   VDD  VSS                               lna_decap

* ESD diodes of the RFIN pad, two fingers of 25 um by 1 um each
* (71 fF at 0 V and 31 fF at 1.8 V reverse, tt)
xesdp    RFIN  VDD   sky130_fd_pr__diode_pd2nw_05v5  area=50 perim=104
xesdn    VSS   RFIN  sky130_fd_pr__diode_pw2nd_05v5  area=50 perim=104

* parasitics that the extraction leaves out
* M1's gate resistance, 64 fingers of 5 um with one poly licon at each end
* of every finger: R_sheet W_f / (12 n L) + R_licon / (2 n)
* = 48 * 5 / (12 * 64 * 0.15) + 152 / (2 * 64) = 2.08 + 1.19 = 3.3 ohm.
* M1's source contacts, 14 licons on each of its 33 source strips, come to
* R_licon / (14 * 33) = 185 / 462 = 0.4 ohm in series with the source; they
* are not in this netlist.
* Magic extracts no inductance, so the source route from M1 to the coil is
* an estimate, 150 um of wide metal at about 0.7 nH/mm.
rgate    gate_coil  gin       3.3
lroute   src        src_coil  0.1n

.ends lna
