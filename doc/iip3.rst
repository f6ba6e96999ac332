.. ---------------------------------------------------------------------------
.. iip3.rst   linearity at the typical corner, written by tools/iip3.py
.. ---------------------------------------------------------------------------

===============================
Linearity at the typical corner
===============================

The third-order intercept (IIP3) and the 1 dB compression point (P1dB) of the
LNA are given below for both gain ranges at tt, 27 C and VDD 1.80 V, on the
schematic core. Every figure comes from one run of ``make iip3``, whose decks
and logs are kept in build/iip3/. The run took 29.2 min with at most 3
simulations at a time.

1. Results
----------

The table below gives the figures of both ranges. The IIP3 of a range is that
of the weaker side, the product at 2.430 GHz or at 2.460 GHz.

============================== =========== ===========
Figure                           High gain    Low gain
============================== =========== ===========
Gain at -40 dBm, 2.44 GHz (dB)       17.94        7.56
IIP3 (dBm)                           -4.42       -2.77
OIP3 (dBm)                           13.54        4.64
Input P1dB (dBm)                    -14.40      -10.84
============================== =========== ===========

The high-gain IIP3 of -4.42 dBm meets the stretch limit of the specification,
-10 dBm or more.

2. Conditions
-------------

The whole LNA was simulated in ngspice transient: the core's leaf schematics
as xschem netlists them (with junction areas, without wiring capacitance), the
lumped coils and transformer, the decoupling, the bond wires of the package
and the mixer load of 200 ohm and 0.1 pF. The tones come from a 50 ohm source
and GSEL is driven through 50 ohm. The models are the kit's combined library
at tt. The settings of the runs are listed below.

================== ===================================================
Setting            Value
================== ===================================================
Supply             ramp from 0 to 1.80 V in 0.2 us
GSEL               ramps with the supply (high gain) or 0 V (low gain)
Tones              2.440 and 2.450 GHz, equal available power
Products           2.430 and 2.460 GHz
Tones start        1.4 us, after the bias has settled
Window             1.6 to 1.7 us, one period of 10 MHz
High-gain levels   -40 to -30 dBm a tone, 5 levels
Low-gain levels    -30 to -20 dBm a tone, 5 levels
Time step          at most 2 ps (tmax), default tolerances
================== ===================================================

Each line is read by DFT over the window from the differential voltage across
the mixer load, and given as the power that it delivers into 200 ohm. Input
levels are the available power of each tone.

3. Two-tone levels
------------------

The output lines at each level in high gain are given below, in dBm, with the
supply current in the window.

============ =========== =========== =========== =========== ===========
Input (dBm)    2.430 GHz   2.440 GHz   2.450 GHz   2.460 GHz    IDD (mA)
============ =========== =========== =========== =========== ===========
-40               -94.06      -22.06      -22.03      -93.09        5.83
-37.5             -86.43      -19.56      -19.53      -85.53        5.85
-35               -78.93      -17.07      -17.04      -78.29        5.87
-32.5             -71.12      -14.59      -14.55      -70.89        5.89
-30               -63.46      -12.11      -12.08      -63.27        5.93
============ =========== =========== =========== =========== ===========

The output lines at each level in low gain are given below, in dBm, with the
supply current in the window.

============ =========== =========== =========== =========== ===========
Input (dBm)    2.430 GHz   2.440 GHz   2.450 GHz   2.460 GHz    IDD (mA)
============ =========== =========== =========== =========== ===========
-30               -76.32      -22.48      -22.44      -76.25        6.32
-27.5             -68.99      -20.02      -19.98      -68.90        6.40
-25               -61.88      -17.59      -17.55      -61.78        6.55
-22.5             -55.00      -15.21      -15.16      -54.90        6.82
-20               -48.51      -12.89      -12.84      -48.45        7.29
============ =========== =========== =========== =========== ===========

The fits of each side are given below. The slopes are the free least-squares
slopes of the output lines against the input level. The intercept comes from
lines of slope 1 and 3 fitted through the points.

======================== =========== =========== =========== ===========
Range, product           Slope, tone  Slope, IM3  IIP3 (dBm)  OIP3 (dBm)
======================== =========== =========== =========== ===========
High, 2.430 GHz                0.995       3.060       -4.14       13.78
High, 2.460 GHz                0.995       2.971       -4.42       13.54
Low, 2.430 GHz                 0.961       2.784       -2.75        4.61
Low, 2.460 GHz                 0.961       2.784       -2.77        4.64
======================== =========== =========== =========== ===========

The highest two-tone level lies 15.6 dB under the input P1dB in high gain and
9.2 dB under it in low gain (section 4).

4. Compression
--------------

A single tone at 2.44 GHz was raised in steps, one every 150 ns from 1.4 us,
and the gain was read over the last 50 ns of each step. The gains of both
ranges are given below.

============ ============== ==============
Input (dBm)  High gain (dB)  Low gain (dB)
============ ============== ==============
-40                   17.94           7.56
-30                   17.93           7.55
-24                   17.87           7.50
-22                   17.82           7.46
-20                   17.74           7.40
-18                   17.56           7.31
-16                   17.30           7.17
-14                   16.85           6.99
-12                   16.17           6.76
-10                   15.18           6.42
-8                    13.99           5.96
-6                    12.63           5.33
-4                    11.12           4.49
============ ============== ==============

P1dB is the input level at which the gain has fallen 1 dB from its value at
-40 dBm, interpolated linearly between the steps. It is -14.40 dBm in high
gain and -10.84 dBm in low gain.

5. Numerical checks
-------------------

The checks below show that the runs had settled and that the time step and
tolerances leave the products well above the numerical floor. The floor is the
strongest line at 2.430, 2.450 or 2.460 GHz from a single tone at 2.440 GHz at
the lowest level of the range, where the circuit itself makes no line. The
fine run repeats the lowest high-gain level at 1 ps and reltol 1e-4, and its
IIP3 change is that of the high-gain fit with the fine run in place of that
level.

============================== ============ ============ ============
Check                             High gain     Low gain        Limit
============================== ============ ============ ============
Floor (dBm)                         -148.26      -112.47
Lowest IM3 over floor (dB)            54.20        36.15   20 or more
Change from window before (dB)         0.18         0.07  0.5 or less
Line change in fine run (dB)           0.39
IIP3 change in fine run (dB)           0.04               0.2 or less
Sweep, last two reads (dB)            0.007        0.010 0.05 or less
============================== ============ ============ ============

The change from the window before compares every line in 1.5 to 1.6 us with
the same line in the window.

6. Runs
-------

The runs are listed below with their time on one thread each.

============ ======== ======== ========
Run             Range Time (s)   Result
============ ======== ======== ========
hg_fine          high      545     done
sweep_hg         high      627     done
sweep_lg          low      637     done
hg_0             high      253     done
hg_1             high      257     done
hg_2             high      257     done
hg_3             high      261     done
hg_4             high      281     done
lg_0              low      282     done
lg_1              low      282     done
lg_2              low      277     done
lg_3              low      279     done
lg_4              low      274     done
floor_hg         high      277     done
floor_lg          low      290     done
============ ======== ======== ========
