* ----------------------------------------------------------------------------
* decap_lumped.spice   off-core decoupling as lumped elements
* ----------------------------------------------------------------------------

* The drawn core's own sign-off (signoff/lna_core.toml) holds the core with
* everything outside it as models: the coils, the transformer, the package
* and this decoupling. These are the design values of lna_decap's schematic,
* which the whole-IP sign-off simulates with its kit devices.

* 6 x 15.8 pF undamped; 16 x 101 ohm in front of 6 x 15.8 pF
.subckt lna_decap VDD VSS
cbare    VDD   VSS   94.8p
rdamp    VDD   damp  6.31
cdamp    damp  VSS   94.8p
.ends lna_decap
