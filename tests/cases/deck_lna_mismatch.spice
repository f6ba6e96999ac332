* deck_lna_mismatch.spice   resistive pi pad, mismatched at both ports

.subckt lna RFIN GSEL OUTP OUTN VDD VSS

* pi pad
rshunt1  RFIN  VSS   200
rseries  RFIN  pri   33
rshunt2  pri   VSS   47

* ideal 1:1.414 transformer
esec     OUTP  sec   pri   VSS   1.414214
vsec     sec   OUTN  0
fpri     VSS   pri   vsec  1.414214

* 7 mA of supply current
rbias    VDD   VSS   257
.ends lna
