.. ---------------------------------------------------------------------------
.. crossings.rst   rows at the corner crossings, written by tools/crossings.py
.. ---------------------------------------------------------------------------

======================
Corner crossings
======================

The crossings below combine the ends of the process, supply, temperature
and passive ranges in ways that the five corners of the specification do
not. Each was run once on the schematic by ``make crossings`` with the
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
gain_hg         8 or more            17.55         18.02         17.77         18.17         18.29         18.54         17.72          18.1 
gain_step       8 to 12              9.658         9.833         10.08         10.21         9.895         10.14          9.76         9.781 
s11_hg          -8 or less          -13.65        -21.82        -16.16        -16.68        -17.23        -17.34        -20.38        -14.69 
s11_lg          -8 or less          -18.78        -16.93        -20.48        -19.43        -19.94        -19.05        -17.51        -18.82 
nf_hg           4.5 or less          2.276         1.443         1.485         2.191         1.453         2.168         1.473         2.216 
mu_hg           1 or more             1.08         1.093         1.088         1.091         1.106         1.111         1.095          1.08 
mu_lg           1 or more            1.089         1.145         1.133         1.143         1.125         1.126         1.149         1.089 
startup         2 or less            0.685        0.4275        0.4794        0.4606        0.4821        0.5366        0.3953        0.7239 
transformer_gt  -0.5 to 0.5        -0.0901       -0.0619       -0.0036       -0.0056       -0.0036       -0.0056       -0.0619       -0.0901 
peak_hg         2.4 to 2.4835        2.376*        2.475          2.43         2.452         2.421         2.439         2.467         2.392*
=============== ============= ============= ============= ============= ============= ============= ============= ============= =============

These values miss their limits:

* peak_hg at ff_hot_low: 2.376 GHz (held at tt only)
* peak_hg at ff_hot_rchigh: 2.392 GHz (held at tt only)
