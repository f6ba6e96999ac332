* ----------------------------------------------------------------------------
* noise_divider.spice   resistive divider with known noise shares
* ----------------------------------------------------------------------------
* With rtop 1k and rbottom 3k the output noise power splits 75 % (rtop)
* and 25 % (rbottom).

.param rtop=1k rbottom=3k
vin   in   0    dc 0 ac 1
rsrc  in   a    1m  noisy=0
rtop  a    out  {rtop}
rbot  out  0    {rbottom}

.control
set wr_vecnames
set wr_singlescale
noise v(out) vin lin 2 1e6 2e6 1
setplot noise2
wrdata noise_divider.txt all
.endc
.end
