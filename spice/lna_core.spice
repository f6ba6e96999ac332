* ----------------------------------------------------------------------------
* lna_core.spice   drawn core of the LNA with estimated wiring
* ----------------------------------------------------------------------------

.subckt lna_core GIN SRC DRN OUTP OUTN GSEL VDD VSS

* blocks
xstage   gin_s  src_s  drn_s  vbn vcas vsteer VDD VSS  lna_stage
xsteer   GSEL   iref   vsteer VDD VSS                  lna_steer
xbias    vbn    vcas   iref   VDD VSS                  lna_bias
xtune    OUTP   OUTN                                   lna_tune

* estimated wiring on the RF nets
* Series resistance and capacitance to the substrate of the routes from the
* core's edge to the stage, until the layout is extracted.
rw_gin   GIN    gin_s   0.5
cw_gin   gin_s  VSS     25f
rw_src   SRC    src_s   0.3
cw_src   src_s  VSS     20f
rw_drn   DRN    drn_s   0.5
cw_drn   drn_s  VSS     30f
cw_outp  OUTP   VSS     10f
cw_outn  OUTN   VSS     10f

.ends lna_core
