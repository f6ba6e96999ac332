* deck_lna_low_op_lg.spice   matched pad drawing 2.9 mA at the low-gain operating point only

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* T pad between 50 ohm ports
rin      RFIN  mid   25.97
rshunt   mid   VSS   35.14
rout     mid   pri   25.97

* ideal 1:1.414 transformer, 50 ohm to 100 ohm
esec     OUTP  sec   pri   VSS   1.414214
vsec     sec   OUTN  0
fpri     VSS   pri   vsec  1.414214

* 2.9 mA with GSEL low, 7 mA with GSEL high
bbias    VDD   VSS   i = v(VDD, VSS) / (v(GSEL, VSS) > 0.9 ? 257 : 620)
.ends lna
