* tone_switch.spice   tone through a two-range ideal gain, ngspice time steps
.options num_threads=1

* -40 dBm available from 50 ohm is 6.325 mV of EMF; the matched input sees half
vrf     emf    0      dc 0 sin(0 6.3246m 2.44g)
rsource emf    in     50
rinput  in     0      50

* gain 2 (6.02 dB over P_avs into 100 ohm a side) with GSEL high, 0.6325 (-3.98 dB) low
vgsel   gsel   0      pwl(0 1.8 40n 1.8 40.1n 0 80n 0 80.1n 1.8)
boutp   outp   0      v = v(in) * (v(gsel) > 0.9 ? 2 : 0.6325)
boutn   outn   0      v = -v(in) * (v(gsel) > 0.9 ? 2 : 0.6325)
vloadp  outp   loadp  0
vloadn  outn   loadn  0
rloadp  loadp  0      100
rloadn  loadn  0      100
vcas    vcas   0      1.1
vsteer  vsteer 0      0

.tran 5p 120n 0 5p

.control
set wr_vecnames
set wr_singlescale
run
wrdata tone_switch.txt outp outn i(vloadp) i(vloadn) vcas vsteer gsel
.endc
.end
