* ----------------------------------------------------------------------------
* twotone_cubic.spice   cubic amplifier driven by two tones
* ----------------------------------------------------------------------------

* y = a1 x + a3 x^3 with a1 = 10 and a3 = -(4/3) a1 / A_ip3^2, where A_ip3 is
* the peak of -5 dBm in 50 ohm (0.17783 V). Each copy gets two tones of equal
* peak at -40, -35 and -30 dBm in 50 ohm. The cube is written as a product,
* because ngspice takes x^3 of a negative x as |x|^3, which has no odd part.
.param a1=10 a3=-421.637

v1a  in1  mid1  dc 0 sin(0 3.16228e-3 2.44e9)
v1b  mid1 0     dc 0 sin(0 3.16228e-3 2.45e9)
v2a  in2  mid2  dc 0 sin(0 5.62341e-3 2.44e9)
v2b  mid2 0     dc 0 sin(0 5.62341e-3 2.45e9)
v3a  in3  mid3  dc 0 sin(0 1.00000e-2 2.44e9)
v3b  mid3 0     dc 0 sin(0 1.00000e-2 2.45e9)

b1   out1 0     v = a1*v(in1) + a3*v(in1)*v(in1)*v(in1)
b2   out2 0     v = a1*v(in2) + a3*v(in2)*v(in2)*v(in2)
b3   out3 0     v = a1*v(in3) + a3*v(in3)*v(in3)*v(in3)
r1   out1 0     1k
r2   out2 0     1k
r3   out3 0     1k

.options num_threads=1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 200n 90n 2p
wrdata twotone_cubic.txt out1 out2 out3
.endc
.end
