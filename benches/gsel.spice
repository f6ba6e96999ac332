* ----------------------------------------------------------------------------
* gsel.spice   GSEL input thresholds from DC sweeps up and down
* ----------------------------------------------------------------------------

.include spice/lna.spice
.include benches/package.spice
.include benches/mixer_load.spice
.include benches/bias_nodeset.spice
.options num_threads=1

vsupply  vpin     0        dc {vdd}
xpkg     vpin     vdd      package
xgnd     vss      0        package_ground
vgsel    gsel_in  0        dc 0
rgsel    gsel_in  gsel     50
rsource  rfpin    0        50
xrfpad   rfpin    rfin     vss   package_rfin
xlna     rfin     gsel     outp  outn  vdd  vss  lna
xload    outp     outn     vss   mixer_load

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let idd_design = 6.1e-3
let supply = @vsupply[dc]
save gsel xlna.xcore.vsteer i(vsupply)

* ---- sweeps ------------------------------------------------------------------

* 5 mV steps, each point starting from the last, so a hysteresis would show
dc vgsel 0 $&supply 5m
set up_sweep = $curplot
dc vgsel $&supply 0 -5m
set down_sweep = $curplot

* ---- figures -----------------------------------------------------------------

* The tables get a step count as their scale, because the reader wants a
* rising scale and the down sweep falls.
let idd_up   = {$up_sweep}.i(vsupply)
let idd_down = {$down_sweep}.i(vsupply)
let idd_least = vecmin(-idd_up)
if vecmin(-idd_down) < idd_least
  let idd_least = vecmin(-idd_down)
end
let idd_least_ma = idd_least*1e3
echo "idd_least_ma = $&idd_least_ma"
if idd_least < idd_design/2
  echo "supply current under half the design current: no sweep written"
else
  setplot $up_sweep
  let step = vector(length(gsel))
  let vsteer = xlna.xcore.vsteer
  setscale step
  wrdata gsel_up.txt gsel vsteer
  setplot $down_sweep
  let step = vector(length(gsel))
  let vsteer = xlna.xcore.vsteer
  setscale step
  wrdata gsel_down.txt gsel vsteer
end
.endc
.end
