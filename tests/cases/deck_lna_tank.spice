* deck_lna_tank.spice   transconductor into a parallel LC tank at 2.58 GHz

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* input termination through a coupling capacitor
cin      RFIN  in    3.3p
rin      in    VSS   50

* transconductor into the tank
gout     OUTN  OUTP  RFIN  VSS   20m
ltank    OUTP  OUTN  2n
ctank    OUTP  OUTN  1.9p
rtank    OUTP  OUTN  400

* 7 mA of supply current
rbias    VDD   VSS   257
.ends lna
