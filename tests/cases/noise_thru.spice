* noise_thru.spice   noiseless source straight into a noiseless load
.options num_threads=1
.temp 27

vsource  emf  0    dc 0 ac 1
rsource  emf  out  50  noisy=0
rload    out  0    50  noisy=0

.control
set wr_vecnames
set wr_singlescale
noise v(out) vsource lin 5 2.40e9 2.4835e9
setplot noise1
wrdata noise_thru.txt inoise_spectrum
.endc
.end
