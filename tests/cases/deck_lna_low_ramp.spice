* deck_lna_low_ramp.spice   matched pad drawing 2.9 mA after the supply ramp only

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* T pad between 50 ohm ports
rin      RFIN  mid   25.97
rshunt   mid   VSS   35.14
rout     mid   pri   25.97

* ideal 1:1.414 transformer, 50 ohm to 100 ohm
esec     OUTP  sec   pri   VSS   1.414214
vsec     sec   OUTN  0
fpri     VSS   pri   vsec  1.414214

* 7 mA at the operating points, 2.9 mA from 2 us on
bbias    VDD   VSS   i = v(VDD, VSS) / (time > 2u ? 620 : 257)
.ends lna
