* ----------------------------------------------------------------------------
* power.spice   idle supply power and current in each range
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.options num_threads=1

* Idle current comes from a transient after a supply ramp, never from an
* operating point, which can settle in the bias's zero-current state.
vsupply  vpin     0        pwl(0 0 1u {vdd})
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        pwl(0 0 1u {vdd} 4u {vdd} 4.0001u 0)
rgsel    gsel_in  gsel     50
rsource  rfpin    0        50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
xload    outp     outn     vss   mixer_load

.tran 1n 7u

.control
set num_threads=1
let branch_design = 0.09
save i(vsupply) vpin xlna.xcore.xbias_ksource
run
let supply_mw = -v(vpin)*i(vsupply)*1e3
meas tran power_hg  avg supply_mw from=3u to=4u
meas tran power_lg  avg supply_mw from=6u to=7u
meas tran supply_hg avg i(vsupply) from=3u to=4u
meas tran supply_lg avg i(vsupply) from=6u to=7u
meas tran branch_hg avg xlna.xcore.xbias_ksource from=3u to=4u
meas tran branch_lg avg xlna.xcore.xbias_ksource from=6u to=7u
echo "branch_hg_v = $&branch_hg"
echo "branch_lg_v = $&branch_lg"
let idd_hg_ma = -supply_hg*1e3
let idd_lg_ma = -supply_lg*1e3

* A bias that never started draws almost nothing, which would pass, so the
* figure needs the beta multiplier's branch current (the voltage across its
* resistor) at half its design value or more.
if (branch_hg < branch_design/2) | (branch_lg < branch_design/2)
  echo "bias branch under half its design current: no power printed"
else
  echo "power_mw = $&power_hg"
  echo "power_mw = $&power_lg"
  echo "idd_hg_ma = $&idd_hg_ma"
  echo "idd_lg_ma = $&idd_lg_ma"
end
.endc
.end
