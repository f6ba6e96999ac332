* ----------------------------------------------------------------------------
* lna_core.spice   drawn core of the LNA
* ----------------------------------------------------------------------------

.subckt lna_core GIN SRC DRN OUTP OUTN GSEL VDD VSS

* blocks
xstage   GIN    SRC    DRN    vbn  vcas  vsteer  VDD  VSS  lna_stage
xsteer   GSEL   iref   vsteer VDD  VSS                     lna_steer
xbias    vbn    vcas   iref   VDD  VSS                     lna_bias
xtune    OUTP   OUTN                                       lna_tune

.ends lna_core
