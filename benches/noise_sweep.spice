* ----------------------------------------------------------------------------
* noise_sweep.spice   high-gain noise from 2.2 to 2.7 GHz, for plots
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.include benches/bias_nodeset.spice
.options num_threads=1

* As in the noise bench, the source resistor is noiseless and the 290 K
* source term is added when the table is read.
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

op
let idd = -i(vsupply)
let idd_ma = idd*1e3
echo "idd_op_hg_ma = $&idd_ma"

noise v(outp,outn) vrf lin 501 2.2e9 2.7e9

* ---- start-up from a supply ramp ----------------------------------------------

* The same guard as the noise bench: the operating point counts only where a
* 1 us supply ramp reaches the same running bias.
tran 5n 4u
meas tran idd_ramp avg i(vsupply) from=3.5u to=4u
let ramp_ma = -idd_ramp*1e3
echo "idd_ramp_ma = $&ramp_ma"

* ---- table -------------------------------------------------------------------

if (op1.idd < idd_design/2) | (ramp_ma < idd_design*1e3/2)
  echo "operating point under half the design current: no noise written"
else
  setplot noise1
  wrdata noise_sweep.txt inoise_spectrum
end
.endc
.end
