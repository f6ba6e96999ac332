* ----------------------------------------------------------------------------
* startup_wave.spice   start-up waveforms with the die supply, for plots
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* devices under test
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.options num_threads=1

* The circuit of the startup bench, with the die supply of each copy also
* written. The beta multiplier's branch current is read as the voltage across
* its resistor (ksource).
vsupply_hg  vpin_hg  0        pwl(0 0 {ramp_us*1u} {vdd})
xpkg_hg     vpin_hg  vdd_hg   package
xgnd_hg     vss_hg   0        package_ground
rgsel_hg    vpin_hg  gsel_hg  50
xlna_hg     rfin_hg  gsel_hg  outp_hg  outn_hg  vdd_hg  vss_hg  lna
rsource_hg  rfpin_hg 0        50
xrfpad_hg   rfpin_hg rfin_hg  vss_hg   package_rfin
xload_hg    outp_hg  outn_hg  vss_hg   mixer_load

vsupply_lg  vpin_lg  0        pwl(0 0 {ramp_us*1u} {vdd})
xpkg_lg     vpin_lg  vdd_lg   package
xgnd_lg     vss_lg   0        package_ground
rgsel_lg    gsel_lg  0        50
xlna_lg     rfin_lg  gsel_lg  outp_lg  outn_lg  vdd_lg  vss_lg  lna
rsource_lg  rfpin_lg 0        50
xrfpad_lg   rfpin_lg rfin_lg  vss_lg   package_rfin
xload_lg    outp_lg  outn_lg  vss_lg   mixer_load

.tran 2n {(ramp_us + 6)*1u}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vdd_hg xlna_hg.xcore.xbias_ksource xlna_hg.xcore.xstage_gate xlna_hg.xcore.vbn xlna_hg.xcore.vcas
+    vdd_lg xlna_lg.xcore.xbias_ksource xlna_lg.xcore.xstage_gate xlna_lg.xcore.vbn xlna_lg.xcore.vcas
+    xlna_lg.xcore.vsteer
run
wrdata wave_hg.txt vdd_hg xlna_hg.xcore.xbias_ksource xlna_hg.xcore.xstage_gate xlna_hg.xcore.vbn xlna_hg.xcore.vcas
wrdata wave_lg.txt vdd_lg xlna_lg.xcore.xbias_ksource xlna_lg.xcore.xstage_gate xlna_lg.xcore.vbn xlna_lg.xcore.vcas xlna_lg.xcore.vsteer
.endc
.end
