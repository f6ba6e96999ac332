* deck_lna_power_dead.spice   the same load with a bias branch at 9 mV

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* 6 mA, and 0.5 mS across VDD to GSEL
rbias    VDD   VSS   300
glow     VDD   VSS   VDD   GSEL  0.5m

* the bias branch probed by the bench, 9 mV at 1.8 V
xcore    VDD   VSS   branch_probe
.ends lna

.subckt branch_probe VDD VSS
rtop     VDD            xbias_ksource  199k
rbottom  xbias_ksource  VSS            1k
.ends branch_probe
