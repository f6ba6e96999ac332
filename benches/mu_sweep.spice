* ----------------------------------------------------------------------------
* mu_sweep.spice   mu-factor from 0.1 to 10 GHz, for plots
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/bias_nodeset.spice
.options num_threads=1

* The two-port of the stability bench: port 2 alone terminates the secondary,
* and the 1 Gohm resistor only gives it a DC path.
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
set wr_vecnames
set wr_singlescale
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

* The same guard as the stability bench: the operating points count only
* where a 1 us supply ramp reaches the same running bias.
tran 5n 4u
meas tran idd_ramp avg i(vsupply) from=3.5u to=4u
let ramp_ma = -idd_ramp*1e3
echo "idd_ramp_ma = $&ramp_ma"

* ---- tables ------------------------------------------------------------------

if (op1.idd_hg < idd_design/2) | (op2.idd_lg < idd_design/2) | (ramp_ma < idd_design*1e3/2)
  echo "operating point under half the design current: no tables written"
else
  echo "mu_hg_min = $&sp1.mu_hg"
  echo "mu_lg_min = $&sp2.mu_lg"
  setplot sp1
  wrdata mu_hg.txt mu
  setplot sp2
  wrdata mu_lg.txt mu
end
.endc
.end
