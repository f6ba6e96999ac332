* ----------------------------------------------------------------------------
* mixer_load.spice   mixer input fixture, 200 ohm differential
* ----------------------------------------------------------------------------

.subckt mixer_load P N VSS

* input resistance, 100 ohm a side to a grounded mid-point
* 2.0 x 4.033 um of generic poly is 100 ohm at 48.2 ohm/sq, with no body terminal
Xrp P VSS sky130_fd_pr__res_generic_po w=2.0 l=4.033
Xrn N VSS sky130_fd_pr__res_generic_po w=2.0 l=4.033

* input capacitance, 0.1 pF differential
* 6.92 um square at 2 fF/um^2 including the edge term
Xcin P N sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.ends mixer_load
