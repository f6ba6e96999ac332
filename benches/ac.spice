* ----------------------------------------------------------------------------
* ac.spice   gain, gain step, input match and peak of the LNA
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.include benches/bias_nodeset.spice
.options num_threads=1

vsupply  vpin     0        dc {vdd} pwl(0 0 1u {vdd})
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        dc {vdd} pwl(0 0 1u {vdd})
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
let idd_design = 6.1e-3

* ---- high gain ---------------------------------------------------------------

op
let idd_hg = -i(vsupply)
echo "supply current at the operating point, high gain: $&idd_hg A"
ac lin 168 2.40e9 2.4835e9
let pload  = 0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))
let gt_hg  = pload*8*50
let s11_hg = db(2*v(rfpin) - 1)
ac lin 1001 2e9 3e9
let pwide  = 0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))
let peak   = vecmax(pwide)
let index  = 0
let found  = 0
while index < length(pwide)
  if pwide[index] >= peak
    let found = index
  end
  let index = index + 1
end
let peak_ghz = frequency[found]/1e9

* ---- low gain ----------------------------------------------------------------

alter vgsel dc = 0
op
let idd_lg = -i(vsupply)
echo "supply current at the operating point, low gain: $&idd_lg A"
ac lin 168 2.40e9 2.4835e9
let pload  = 0.5*real((v(outp)-v(vss))*conj(i(vloadp)) + (v(outn)-v(vss))*conj(i(vloadn)))
let gt_lg  = pload*8*50
let s11_lg = db(2*v(rfpin) - 1)

* ---- start-up from a supply ramp ----------------------------------------------

* The operating points above are only trusted where the same circuit also
* starts on a 1 us supply ramp, because an operating point can find a
* running bias that power-up never reaches. The ramp runs last: an operating
* point taken after a transient was seen to keep a wrong state.
tran 5n 4u
meas tran idd_ramp avg i(vsupply) from=3.5u to=4u
let ramp_ma = -idd_ramp*1e3
echo "idd_ramp_ma = $&ramp_ma"

* ---- figures -----------------------------------------------------------------

let gain_hg = 10*log10(ac1.gt_hg)
let gain_lg = 10*log10(ac3.gt_lg)
let step    = gain_hg - gain_lg
let gain_hg_worst = vecmin(gain_hg)
let gain_lg_worst = vecmin(gain_lg)
let step_least    = vecmin(step)
let step_most     = vecmax(step)
let s11_hg_worst  = vecmax(ac1.s11_hg)
let s11_lg_worst  = vecmax(ac3.s11_lg)
let idd_hg_ma     = op1.idd_hg*1e3
let idd_lg_ma     = op2.idd_lg*1e3

* An unbiased LNA is a passive network, so an operating point that did not
* start gives no figures at all.
if (op1.idd_hg < idd_design/2) | (op2.idd_lg < idd_design/2) | (ramp_ma < idd_design*1e3/2)
  echo "operating point under half the design current: no figures printed"
else
  echo "gain_hg_db = $&gain_hg_worst"
  echo "gain_lg_db = $&gain_lg_worst"
  echo "step_db = $&step_least"
  echo "step_db = $&step_most"
  echo "s11_hg_db = $&s11_hg_worst"
  echo "s11_lg_db = $&s11_lg_worst"
  echo "peak_hg_ghz = $&ac2.peak_ghz"
end
echo "idd_op_hg_ma = $&idd_hg_ma"
echo "idd_op_lg_ma = $&idd_lg_ma"
.endc
.end
