* deck_lna_gsel_low.spice   the same range signal with 2.9 mA of supply current

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* 2.9 mA of supply current
rbias    VDD   VSS   620

* the steering voltage probed by the bench, 1.2 V in low gain and 0 in high gain
xcore    GSEL  VSS   steer_model
.ends lna

.subckt steer_model GSEL VSS
bsteer   vsteer  VSS  v = 0.6 * (1 - tanh((v(GSEL, VSS) - 0.8) / 0.02))
.ends steer_model
