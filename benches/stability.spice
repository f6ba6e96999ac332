* ----------------------------------------------------------------------------
* stability.spice   mu-factor, isolation and output match of the LNA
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

* S12 and S22 in the band are given against 200 ohm across the secondary,
* the mixer's resistance, by renormalising port 2 from 100 ohm. 1e-20 is
* added to |S12| because db() refuses the exact 0 of a unilateral network.
let port_ohms  = 100
let mixer_ohms = 200
let ratio      = (mixer_ohms - port_ohms)/(mixer_ohms + port_ohms)

* ---- high gain ---------------------------------------------------------------

op
let idd_hg = -i(vsupply)
sp dec 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu    = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_hg = vecmin(mu)
sp lin 168 2.40e9 2.4835e9
let s12_hg = db(mag(s_1_2*sqrt(1 - ratio^2)/(1 - ratio*s_2_2)) + 1e-20)
let s22_hg = db((s_2_2 - ratio)/(1 - ratio*s_2_2))

* ---- low gain ----------------------------------------------------------------

alter vgsel dc = 0
op
let idd_lg = -i(vsupply)
sp dec 100 0.1e9 10e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu    = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_lg = vecmin(mu)
sp lin 168 2.40e9 2.4835e9
let s12_lg = db(mag(s_1_2*sqrt(1 - ratio^2)/(1 - ratio*s_2_2)) + 1e-20)
let s22_lg = db((s_2_2 - ratio)/(1 - ratio*s_2_2))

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

let s12_hg_worst = vecmax(sp2.s12_hg)
let s12_lg_worst = vecmax(sp4.s12_lg)
let s22_hg_worst = vecmax(sp2.s22_hg)
let s22_lg_worst = vecmax(sp4.s22_lg)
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
  echo "mu_lg_min = $&sp3.mu_lg"
  echo "s12_hg_db = $&s12_hg_worst"
  echo "s12_lg_db = $&s12_lg_worst"
  echo "s22_hg_db = $&s22_hg_worst"
  echo "s22_lg_db = $&s22_lg_worst"
end
.endc
.end
