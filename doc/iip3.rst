.. ---------------------------------------------------------------------------
.. iip3.rst   linearity at the typical corner, written by tools/iip3.py
.. ---------------------------------------------------------------------------

===============================
Linearity at the typical corner
===============================

The third-order intercept (IIP3) and the 1 dB compression point (P1dB) of the
LNA are given below for both gain ranges at tt, 27 C and VDD 1.80 V, on the
extracted core. Every figure comes from one run of ``make iip3``, whose decks
and logs are kept in build/iip3/. The run took 41.6 min with at most 2
simulations at a time.

1. Results
----------

The table below gives the figures of both ranges. The IIP3 of a range is that
of the weaker side, the product at 2.430 GHz or at 2.460 GHz.

============================== =========== ===========
Figure                           High gain    Low gain
============================== =========== ===========
Gain at -40 dBm, 2.44 GHz (dB)       18.05        8.11
IIP3 (dBm)                           -4.17       -3.52
OIP3 (dBm)                           13.85        4.59
Input P1dB (dBm)                    -13.75   above -12
============================== =========== ===========

The high-gain IIP3 of -4.17 dBm meets the stretch limit of the specification,
-10 dBm or more.

2. Conditions
-------------

The whole LNA was simulated in ngspice transient: the extracted core (Magic's
netlist of the drawn lna_core with its wiring capacitance, the parallel
fingers merged by ``make pex``), the ESD diodes of the RFIN pad, the lumped
coils and transformer, the decoupling, the package's bond wires and RFIN pad,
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
Tones start        1.8 us, 1.0 us in the floor runs
Window             2.0 to 2.1 us, one period of 10 MHz
High-gain levels   -40 to -30 dBm a tone, 5 levels
Low-gain levels    -40 to -30 dBm a tone, 5 levels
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
-40               -93.85      -21.95      -21.95      -93.72        5.82
-37.5             -86.26      -19.46      -19.46      -86.13        5.82
-35               -78.63      -16.97      -16.97      -78.49        5.83
-32.5             -71.29      -14.48      -14.48      -71.16        5.85
-30               -63.76      -12.01      -12.01      -63.63        5.89
============ =========== =========== =========== =========== ===========

The output lines at each level in low gain are given below, in dBm, with the
supply current in the window.

============ =========== =========== =========== =========== ===========
Input (dBm)    2.430 GHz   2.440 GHz   2.450 GHz   2.460 GHz    IDD (mA)
============ =========== =========== =========== =========== ===========
-40              -103.98      -31.88      -31.87     -103.88        6.20
-37.5             -97.80      -29.39      -29.37      -97.64        6.21
-35               -90.12      -26.89      -26.88      -89.95        6.22
-32.5             -82.73      -24.41      -24.40      -82.55        6.25
-30               -75.40      -21.93      -21.92      -75.21        6.30
============ =========== =========== =========== =========== ===========

The fits of each side are given below. The slopes are the free least-squares
slopes of the output lines against the input level. The intercept comes from
lines of slope 1 and 3 fitted through the points. A side whose tone slope lies
more than 0.05 from 1, or whose IM3 slope lies more than 0.15 from 3, fails
the run.

======================== =========== =========== =========== ===========
Range, product           Slope, tone  Slope, IM3  IIP3 (dBm)  OIP3 (dBm)
======================== =========== =========== =========== ===========
High, 2.430 GHz                0.994       3.006       -4.11       13.92
High, 2.460 GHz                0.994       3.006       -4.17       13.85
Low, 2.430 GHz                 0.995       2.889       -3.45        4.65
Low, 2.460 GHz                 0.995       2.897       -3.52        4.59
======================== =========== =========== =========== ===========

The highest two-tone level lies 16.2 dB under the input P1dB in high gain and
more than 18 dB under it in low gain (section 4).

4. Compression
--------------

A single tone at 2.44 GHz was raised in steps, one every 150 ns from 1.4 us,
and the gain was read over the last 50 ns of each step. The gains of both
ranges are given below.

============ ============== ==============
Input (dBm)  High gain (dB)  Low gain (dB)
============ ============== ==============
-40                   18.05           8.11
-30                   18.03           8.10
-24                   17.97           8.05
-22                   17.92           8.01
-20                   17.83           7.95
-19                   17.78           7.91
-18                   17.70           7.86
-17                   17.61           7.80
-16                   17.49           7.73
-15                   17.33           7.65
-14                   17.12           7.56
-13                   16.85           7.46
-12                   16.51           7.34
-11                   16.11        not run
-10                   15.65        not run
============ ============== ==============

P1dB is the input level at which the gain has fallen 1 dB from its value at
-40 dBm, interpolated linearly between the steps. It is -13.75 dBm in high
gain and above -12 dBm in low gain.

The low-gain sweep ends at -12 dBm, where the gain has fallen 0.77 dB, so its
P1dB lies above that level and is not measured.

The sweeps end at -10 dBm in high gain and -12 dBm in low gain. In earlier
runs of this target a step to -8 dBm in high gain and to -10 dBm in low gain
stopped the transient with "Timestep too small", once the kit's ESD diode at
RFIN was forward biased by 0.1 V ("LNA design notes", note 24).

5. Numerical checks
-------------------

The checks below show that the runs had settled and that the time step and
tolerances leave the products well above the floor of the runs. The floor is
the strongest line at 2.430, 2.450 or 2.460 GHz from a single tone at 2.440
GHz at the lowest level of the range, read in the range's window, where the
circuit itself makes no line. The fine run repeats the lowest high-gain level
at 1 ps and reltol 1e-4, and its IIP3 change is that of the high-gain fit with
the fine run in place of that level.

============================== ============ ============ ============
Check                             High gain     Low gain        Limit
============================== ============ ============ ============
Floor (dBm)                         -151.11      -140.37
Lowest IM3 over floor (dB)            57.25        36.39   20 or more
Change from window before (dB)         0.02         0.10  0.5 or less
Line change in fine run (dB)           1.71
IIP3 change in fine run (dB)           0.17               0.2 or less
Sweep, last two reads (dB)            0.011        0.017 0.05 or less
============================== ============ ============ ============

The change from the window before compares every line in the 100 ns before the
window with the same line in the window.

The single tone of the floor runs starts at 1.0 us, and its lines are read in
every 100 ns window up to the range's own. The table below gives the strongest
line 10 MHz from the tone and the supply current in each window.

================ ================ ================ ================ ================
Window from (us) High, line (dBm)   High, IDD (mA)  Low, line (dBm)    Low, IDD (mA)
================ ================ ================ ================ ================
1.1                         -82.8            5.911            -84.9            6.299
1.2                         -91.0            5.851            -90.7            6.234
1.3                         -99.0            5.827            -96.7            6.209
1.4                        -107.0            5.818           -102.9            6.199
1.5                        -114.8            5.814           -109.1            6.195
1.6                        -122.4            5.812           -115.3            6.193
1.7                        -129.3            5.812           -121.6            6.192
1.8                        -137.0            5.811           -127.9            6.192
1.9                        -144.1            5.811           -134.6            6.192
2.0                        -151.1            5.811           -140.4            6.191
================ ================ ================ ================ ================

The lines beside the tone fall by about 7.6 dB every 100 ns in high gain and
6.2 dB in low gain, together with the supply current, which is still settling
after the supply ramp. They are the slow drift of the gain with the bias, not
an error of the time step, and they sit at the frequencies of the products.
The two-tone runs are therefore read from 2.0 us. The previous record, on the
schematic core with tones from 1.4 us and low-gain tones of -30 dBm, read its
floors at 1.6 us: -112.5 dBm in low gain against -148 dBm in high gain. It was
not rerun on the schematic, and the slower settling of the low-gain bias seen
here is the likely cause.

6. Runs
-------

The runs are listed below with their time on one thread each.

============ ======== ======== ========
Run             Range Time (s)   Result
============ ======== ======== ========
hg_fine          high      475     done
sweep_hg         high      577     done
sweep_lg          low      608     done
hg_0             high      297     done
hg_1             high      234     done
hg_2             high      250     done
hg_3             high      254     done
hg_4             high      232     done
lg_0              low      248     done
lg_1              low      256     done
lg_2              low      246     done
lg_3              low      306     done
lg_4              low      320     done
floor_hg         high      284     done
floor_lg          low      310     done
============ ======== ======== ========
