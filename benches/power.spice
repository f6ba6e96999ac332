* ----------------------------------------------------------------------------
* power.spice   idle supply power in each range
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.options num_threads=1

* Idle current comes from a transient after a supply ramp, never from an
* operating point, which can settle in the bias's zero-current state.
vsupply  vpin     0        pwl(0 0 1u {vdd})
xpkg     vpin     vdd      package
vgsel    gsel_in  0        pwl(0 0 1u {vdd} 4u {vdd} 4.0001u 0)
rgsel    gsel_in  gsel     50
rsource  rfin     0        50
xlna     rfin     gsel     outp  outn  vdd  0  lna
xload    outp     outn     0     mixer_load

.tran 1n 7u

.control
set num_threads=1
save i(vsupply) vpin
run
let supply_mw = -v(vpin)*i(vsupply)*1e3
meas tran power_hg avg supply_mw from=3u to=4u
meas tran power_lg avg supply_mw from=6u to=7u
echo "power_mw = $&power_hg"
echo "power_mw = $&power_lg"
.endc
.end
