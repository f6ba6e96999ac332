* ----------------------------------------------------------------------------
* function.spice   whole LNA in transient: start-up, tone, range changes
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.options num_threads=1

* -40 dBm available from 50 ohm is 6.325 mV of source EMF.
* GSEL falls at 2.9 us (low gain) and rises at 3.5 us (high gain).
vsupply  vpin     0        pwl(0 0 1u {vdd})
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        pwl(0 0 1u {vdd} 2.9u {vdd} 2.9001u 0 3.5u 0 3.5001u {vdd})
rgsel    gsel_in  gsel     50
vrf      rf_in    0        dc 0 sin(0 6.325m 2.44g)
rsource  rf_in    rfpin    50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
vloadp   outp     loadp    0
vloadn   outn     loadn    0
xload    loadp    loadn    vss   mixer_load

.tran 8p 3.8u 2.5u 8p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save outp outn vss i(vloadp) i(vloadn) xlna.xcore.vcas xlna.xcore.vsteer gsel
run

* The mixer load returns to the die's VSS, behind the ground bonds, so its
* voltages are taken from there.
let outp_die = v(outp) - v(vss)
let outn_die = v(outn) - v(vss)
wrdata function.txt outp_die outn_die i(vloadp) i(vloadn) xlna.xcore.vcas xlna.xcore.vsteer gsel
.endc
.end
