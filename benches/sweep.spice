* ----------------------------------------------------------------------------
* sweep.spice   gain and input match from 1 to 4 GHz, for plots
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.include benches/bias_nodeset.spice
.options num_threads=1

vsupply  vpin     0        {vdd}
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        {vdd}
rgsel    gsel_in  gsel     50
vrf      rf_in    0        dc 0 ac 1
rsource  rf_in    rfpin    50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
vloadp   outp     loadp    0
vloadn   outn     loadn    0
xload    loadp    loadn    vss   mixer_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* high gain, then low gain
op
ac lin 301 1e9 4e9
let gain_db = 10*log10(4*50*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn))))
let s11_db  = db(2*v(rfpin) - 1)
wrdata sweep_hg.txt gain_db s11_db
let peak_hg = vecmax(gain_db)
echo "gain_peak_hg_db = $&peak_hg"
alter vgsel dc = 0
op
ac lin 301 1e9 4e9
let gain_db = 10*log10(4*50*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn))))
let s11_db  = db(2*v(rfpin) - 1)
wrdata sweep_lg.txt gain_db s11_db
let peak_lg = vecmax(gain_db)
echo "gain_peak_lg_db = $&peak_lg"
.endc
.end
