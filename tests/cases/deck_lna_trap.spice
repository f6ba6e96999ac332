* deck_lna_trap.spice   transconductor with series LC traps at input and output

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* input termination and trap at 2.438 GHz
rin      RFIN  VSS   50
rtrapin  RFIN  in1   20
ltrapin  in1   in2   30n
ctrapin  in2   VSS   0.142p

* transconductor into a differential output
gout     OUTN  OUTP  RFIN  VSS   40m
rout     OUTP  OUTN  100

* output trap at 2.451 GHz
rtrapout OUTP  out1  20
ltrapout out1  out2  8n
ctrapout out2  OUTN  0.527p

* 7 mA of supply current
rbias    VDD   VSS   257
.ends lna
