* ----------------------------------------------------------------------------
* noise.spice   noise figure of the LNA in both ranges
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.include benches/bias_nodeset.spice
.options num_threads=1

* The source resistor is noiseless: the measurement adds the 290 K source
* term itself, because an instance temp= here gives 317 K.
vsupply  vpin     0        dc {vdd} pwl(0 0 1u {vdd})
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        dc {vdd} pwl(0 0 1u {vdd})
rgsel    gsel_in  gsel     50
vrf      rf_in    0        dc 0 ac 1
rsource  rf_in    rfpin    50  noisy=0
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
xload    outp     outn     vss   mixer_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let idd_design = 6.1e-3

* ---- high gain ---------------------------------------------------------------

op
let idd_hg = -i(vsupply)
let idd_hg_ma = idd_hg*1e3
echo "idd_op_hg_ma = $&idd_hg_ma"

* band, for the figure
noise v(outp,outn) vrf lin 168 2.40e9 2.4835e9

* per-device contributions at 2.44 GHz, in a 1 MHz band
noise v(outp,outn) vrf lin 2 2.4395e9 2.4405e9 1
setplot noise4
wrdata noise_devices.txt all

* ---- low gain ----------------------------------------------------------------

* Every .noise takes an operating point of its own, which moves the plot
* numbers, so the low-gain plots are found by name.
alter vgsel dc = 0
op
set lowgain_op = $curplot
let idd_lg = -i(vsupply)
let idd_lg_ma = idd_lg*1e3
echo "idd_op_lg_ma = $&idd_lg_ma"
noise v(outp,outn) vrf lin 168 2.40e9 2.4835e9
setplot previous
set lowgain_noise = $curplot

* ---- start-up from a supply ramp ----------------------------------------------

* The operating point above is only trusted where the same circuit also
* starts on a 1 us supply ramp, because an operating point can find a
* running bias that power-up never reaches. The ramp runs last: an operating
* point taken after a transient was seen to keep a wrong state.
tran 5n 4u
meas tran idd_ramp avg i(vsupply) from=3.5u to=4u
let ramp_ma = -idd_ramp*1e3
echo "idd_ramp_ma = $&ramp_ma"

* ---- figures -----------------------------------------------------------------

let idd_lg_op = {$lowgain_op}.idd_lg
if (op1.idd_hg < idd_design/2) | (idd_lg_op < idd_design/2) | (ramp_ma < idd_design*1e3/2)
  echo "operating point under half the design current: no noise written"
else
  setplot noise1
  wrdata noise_hg.txt inoise_spectrum
  setplot $lowgain_noise
  wrdata noise_lg.txt inoise_spectrum
end
.endc
.end
