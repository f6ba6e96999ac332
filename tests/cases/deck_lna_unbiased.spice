* deck_lna_unbiased.spice   the matched pad drawing 2.9 mA, under half the design current

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* T pad between 50 ohm ports
rin      RFIN  mid   25.97
rshunt   mid   VSS   35.14
rout     mid   pri   25.97

* ideal 1:1.414 transformer, 50 ohm to 100 ohm
esec     OUTP  sec   pri   VSS   1.414214
vsec     sec   OUTN  0
fpri     VSS   pri   vsec  1.414214

* 2.9 mA of supply current
rbias    VDD   VSS   620
.ends lna
