* noise_pad_27.spice   matched 3 dB T pad in 50 ohm at 27 C
.options num_threads=1
.temp 27

* series arms 50 (K - 1) / (K + 1), shunt arm 100 K / (K^2 - 1), K = 10^(3/20)
vsource  emf     0       dc 0 ac 1
rsource  emf     in      50  noisy=0
rseries1 in      middle  8.549868
rshunt   middle  0       141.9262
rseries2 middle  out     8.549868
rload    out     0       50  noisy=0

.control
set wr_vecnames
set wr_singlescale
noise v(out) vsource lin 5 2.40e9 2.4835e9
setplot noise1
wrdata noise_pad_27.txt inoise_spectrum
.endc
.end
