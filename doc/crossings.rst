.. ---------------------------------------------------------------------------
.. crossings.rst   rows at the corner crossings, written by tools/crossings.py
.. ---------------------------------------------------------------------------

======================
Corner crossings
======================

The crossings below combine the ends of the process, supply, temperature
and passive ranges in ways that the five corners of the specification do
not. Each was run once on the extracted core by ``make crossings`` with the
benches ac, noise, stability, startup, transformer.

The crossings are defined as follows.

=============== ======= ====== ======= =============
Crossing        Process    VDD    Temp R and C
=============== ======= ====== ======= =============
ff_hot_low      ff        1.62   105 C high
ss_cold_high    ss        1.98   -40 C low
sf_cold         sf        1.62   -40 C typical
sf_hot          sf        1.62   105 C typical
fs_cold         fs        1.62   -40 C typical
fs_hot          fs        1.62   105 C typical
ss_cold_rclow   ss        1.62   -40 C low
ff_hot_rchigh   ff        1.98   105 C high
=============== ======= ====== ======= =============

The table gives each row's value nearest its limit at each crossing. A value
marked with an asterisk misses the limit.

=============== ============= ============= ============= ============= ============= ============= ============= ============= =============
Row             Limit            ff_hot_low  ss_cold_high       sf_cold        sf_hot       fs_cold        fs_hot ss_cold_rclow ff_hot_rchigh
=============== ============= ============= ============= ============= ============= ============= ============= ============= =============
gain_hg         8 or more            17.13         17.66         17.68            18          17.8         18.09         17.35         17.72
gain_step       8 to 12              9.561         9.733          9.84         10.06         9.814          9.88         9.676         9.693
s11_hg          -8 or less          -13.85        -21.74        -16.82        -17.17        -17.93        -18.21        -21.37        -14.64
s11_lg          -8 or less          -15.73         -15.7        -17.14        -16.85        -17.17        -16.95        -15.97        -15.86
nf_hg           4.5 or less          2.194         1.365         1.389         2.082          1.39         2.095         1.401         2.122
mu_hg           1 or more            1.055         1.063         1.066         1.069         1.073         1.073         1.065         1.055
mu_lg           1 or more             1.06         1.121         1.086         1.087         1.079          1.08         1.118         1.059
startup         2 or less           0.7731        0.4962        0.5791        0.5705        0.5644        0.4104        0.4715        0.8309
transformer_gt  -0.5 to 0.5        -0.1264       -0.0459       -0.0079       -0.0105       -0.0079       -0.0105       -0.0459       -0.1264
peak_hg         2.4 to 2.4835        2.359*        2.495*        2.434         2.449         2.425         2.436         2.487*        2.375*
=============== ============= ============= ============= ============= ============= ============= ============= ============= =============

These values miss their limits:

* peak_hg at ff_hot_low: 2.359 GHz (held at tt only)
* peak_hg at ss_cold_high: 2.495 GHz (held at tt only)
* peak_hg at ss_cold_rclow: 2.487 GHz (held at tt only)
* peak_hg at ff_hot_rchigh: 2.375 GHz (held at tt only)
