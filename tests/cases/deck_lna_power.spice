* deck_lna_power.spice   resistive load with 0.9 mA more in low gain

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* 6 mA, and 0.5 mS across VDD to GSEL
rbias    VDD   VSS   300
glow     VDD   VSS   VDD   GSEL  0.5m

* the bias branch probed by the bench, 90 mV at 1.8 V
xcore    VDD   VSS   branch_probe
.ends lna

.subckt branch_probe VDD VSS
rtop     VDD            xbias_ksource  19k
rbottom  xbias_ksource  VSS            1k
.ends branch_probe
