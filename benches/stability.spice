* ----------------------------------------------------------------------------
* stability.spice   mu-factor of the LNA from 0.1 to 10 GHz
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/bias_nodeset.spice
.options num_threads=1

* Port 2 alone terminates the secondary. The mixer load stays out: inside the
* two-port it would hide a negative output conductance of the amplifier.
* The 1 Gohm resistor only gives the floating secondary a DC path.
vsupply  vpin     0        dc {vdd} pwl(0 0 1u {vdd})
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        dc {vdd} pwl(0 0 1u {vdd})
rgsel    gsel_in  gsel     50
vport1   rfpin    0        dc 0 ac 1 portnum 1 z0 50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
vport2   outp     outn     dc 0 ac 1 portnum 2 z0 100
rfloat   outn     vss      1g

.control
set num_threads=1
let idd_design = 6.1e-3

* ---- high gain ---------------------------------------------------------------

op
let idd_hg = -i(vsupply)
sp dec 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu    = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_hg = vecmin(mu)

* ---- low gain ----------------------------------------------------------------

alter vgsel dc = 0
op
let idd_lg = -i(vsupply)
sp dec 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu    = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_lg = vecmin(mu)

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

let idd_hg_ma = op1.idd_hg*1e3
let idd_lg_ma = op2.idd_lg*1e3
echo "idd_op_hg_ma = $&idd_hg_ma"
echo "idd_op_lg_ma = $&idd_lg_ma"

* An unbiased LNA is a passive network whose mu is above 1, so an operating
* point that did not start gives no figures at all.
if (op1.idd_hg < idd_design/2) | (op2.idd_lg < idd_design/2) | (ramp_ma < idd_design*1e3/2)
  echo "operating point under half the design current: no figures printed"
else
  echo "mu_hg_min = $&sp1.mu_hg"
  echo "mu_lg_min = $&sp2.mu_lg"
end
.endc
.end
