* ----------------------------------------------------------------------------
* corefit_known.spice   core of known elements for the model fit
* ----------------------------------------------------------------------------

* The elements of the model's equations, each with its value from the
* parameters that a test writes into the header. Only rnoise makes noise.

.subckt lna_core GIN SRC DRN OUTP OUTN GSEL VDD VSS

* input network
cblock   GIN          xstage_gate  {known_cb}
cin      GIN          VSS          {known_cin}
cfb      GIN          DRN          {known_cfb}
cgs      xstage_gate  SRC          {known_cgs}
rgs      xstage_gate  SRC          {1/known_ggs}  noisy=0
cg       xstage_gate  VSS          {known_cg}
rg       xstage_gate  VSS          {1/known_gg}   noisy=0
csb      SRC          VSS          {known_csb}

* channel current and its noise
* products, not powers: in transient ngspice takes x^3 of a negative x as |x|^3
* The quartic term makes the cubic change with the gate voltage, as in a real
* device: the local k3 at a swing v is known_k3 + 4 known_k4 v.
bchannel cascode  SRC  i = {known_gm}*(v(xstage_gate,SRC)
+                          + {known_k2}*v(xstage_gate,SRC)*v(xstage_gate,SRC)
+                          + {known_k3}*v(xstage_gate,SRC)*v(xstage_gate,SRC)*v(xstage_gate,SRC)
+                          + {known_k4}*v(xstage_gate,SRC)*v(xstage_gate,SRC)*v(xstage_gate,SRC)*v(xstage_gate,SRC))
+                          - {known_gmb}*v(SRC,VSS)
rnoise   noise    VSS  {known_rnoise}
gnoise   cascode  SRC  noise  VSS  {known_gnoise}

* cascode node and steering: share 1 with GSEL high, known_share_lg with it low,
* and a curve of known_cc2 and known_cc3 in the node's voltage
ccascode cascode  VSS  {known_tau*known_gmc}
bload    DRN  cascode  i = (v(GSEL,VSS) > 0.9 ? 1 : {known_share_lg})*{known_gmc}*(v(VSS,cascode)
+                          + {known_cc2}*v(VSS,cascode)*v(VSS,cascode)
+                          + {known_cc3}*v(VSS,cascode)*v(VSS,cascode)*v(VSS,cascode))
bdump    VDD  cascode  i = (v(GSEL,VSS) > 0.9 ? 0 : 1 - {known_share_lg})*{known_gmc}*(v(VSS,cascode)
+                          + {known_cc2}*v(VSS,cascode)*v(VSS,cascode)
+                          + {known_cc3}*v(VSS,cascode)*v(VSS,cascode)*v(VSS,cascode))

* output and tuning capacitor
cd       DRN   VDD   {known_cd}
rd       DRN   VDD   {1/known_gd}  noisy=0
ct       OUTP  OUTN  {known_ct}
cpo      OUTP  VSS   {known_cpo}
cno      OUTN  VSS   {known_cno}

* supply current of the bias
rsupply  VDD   VSS   250  noisy=0

.ends lna_core
