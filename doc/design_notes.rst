.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ---------------------------------------------------------------------------

==================
LNA design notes
==================

Each note gives a failure met while the design was built, its cause and the
fix. Figures come from ``signoff sim signoff/lna.toml BENCH`` or
``signoff run signoff/lna.toml`` on the schematic, at the typical corner
unless a note says otherwise.

1. Cascode gate voltage
=======================

With VCAS at 1.1 V the cascode units (6 fingers of 5 um) need a VGS near
0.9 V at 0.9 mA each, so M1's drain sat at 0.24 V and kept only 0.13 V over
its VDSAT. VCAS was raised by the resistor of the VCAS branch in
``lna_bias``. The replica leg in ``lna_steer`` repeats that branch, so
VSTEER follows.

2. Start-up on the slow ramp at the fast hot corner
===================================================

With VCAS at 1.43 V (tt) and 1.59 V (ff_hot), the PMOS source of the VCAS
branch ran out of headroom until VDD passed about 1.8 V. On the 100 us ramp
at 1.98 V the supply rises only 40 mV in the 2 us after 1.62 V, so VCAS
settled 6.56 us late (run ``signoff run``, schematic, ff_hot). The VCAS
resistor went from 13.2 to 10.8 kohm (RC1 and RS1 to RS3, 56 to 46 um),
which puts VCAS at 1.37 V (tt) and the start-up figure at 1.07 us. M1 keeps
0.23 V over VDSAT at ss_cold, under the 0.25 V of the budget but with the
gain unchanged (18.1 dB).

3. Gain step short of 10 dB
===========================

The first split, 6 load to 13 dump fingers, gave a step of 9.4 dB. The load fingers carry
three times the current density of the dump fingers in high gain, and the
cascode node moves between the ranges. The split is 6 load to 16 dump
fingers, which gives 10.1 to 10.2 dB at tt.

4. Input match moved by the input wiring
========================================

The 25 fF of estimated wiring on GIN lowered the input resonance, so the
high-gain S11 was -14 dB and the peak sat at 2.40 GHz. L_g went from 10.8 to
10.3 nH (S11 -18.6 dB, peak 2.448 GHz at tt). With the ground bonds and the
source route in the benches it was 10.0 nH with L_s 0.3 nH, and note 14
gives the values for the extracted core.

5. Drain tuning against the input network
=========================================

C_d sized from C_p (676 fF in total at the drain) puts the transformer at its
optimum at 2.44 GHz, but the input network's gain rises toward low
frequency, so the overall peak fell to 2.30 GHz. C_d is 186 fF, which puts
the high-gain peak at 2.448 GHz and costs about 0.9 dB at 2.44 GHz.

6. Peak frequency over the process corners
==========================================

The MIM capacitance of C_d, C_t and the mixer moves the untrimmed output tank
by about 4 %. The peak runs from 2.398 GHz (ss_cold) to 2.492 GHz (ff_cold),
which is wider than the 83.5 MHz band. The peak row is held at tt. The gain
rows hold every corner across the band, where the worst gain is 17.3 dB.

7. Operating point after a transient
====================================

The small-signal benches first ran a ramped transient as a start-up check,
then the operating point. On mismatch seed 11 the operating point that
followed the transient kept a wrong state (DRN at 0 V with 1.8 V across the
primary inductor, 0.3 mA of supply current), so the step read 32.9 dB or no
figure at all. The same deck without the transient gave a normal point
(6.2 mA, step 10.7 to 10.8 dB). The ramp now runs after the small-signal
analyses.

8. Start-up fault not seen by the small-signal benches
======================================================

With the start-up device left out, ngspice's operating point still finds the
running bias at all five corners, so the operating-point current check alone
could not catch the fault in the mu bench. Every small-signal bench now also
ramps VDD from 0 in 1 us and prints no figure where the supply current after
the ramp is under half the design value.

9. Steering reference current
=============================

At 25 uA of IREF, VSTEER took more than 200 ns to settle after a low-gain
edge. IREF is 117 uA at tt, which settles the output within 114 ns (tt) and
145 ns (ss_cold) in the function bench.

10. Mixer load resistors
========================

A 100 ohm res_high_po_5p73 is only 0.5 um long, and its contacts make up
most of the resistance. The mixer load uses res_generic_po, 2.0 by 4.033 um.

11. Saturation margin of the PMOS mirrors
=========================================

At ss_hot and 1.62 V, MP4 and MP5 (W/L 160/4 and 480/4) kept 6 mV over
VDSAT, and VCAS and VSTEER followed the supply at about 0.4 V/V. The mirrors
were shortened to L = 2 um and widened to W = 320 um (MP1, MP2, MP4) and
640 um (MP3, MP5), which roughly halves VDSAT at the same current. The
replica pair MR1, MR2 went to 1/64 of M1 (5 um each) so that MR2 keeps its
margin at ff_hot. The least margin of any saturated device is 116 mV (MN2
at ss_cold), from ``make margins`` on the schematic.

12. VCAS lowered for the mirrors' headroom
==========================================

MP4 and MP5 take their drain-source voltage from what VCAS and IREF leave of
the supply. RC1 and the two steering replica resistors RS1, RS2 went from 46
to 32 um (7.6 kohm), and the third replica leg was removed, which lowers VCAS
from 1.37 to 1.22 V at tt and M1's drain to 0.34 V (schematic operating point
of the power bench, which the bias nodesets repeat).

13. Load power read against the die ground
==========================================

With the ground bonds in the benches, the die VSS moves by a few millivolts
at 2.4 GHz. The ac and sweep decks read the load power from v(outp) and
v(outn), which were referred to the board's ground, so the gain picked up the
bond's voltage. Every deck now reads the load's voltages against the die VSS
(``v(outp) - v(vss)``), and the function bench writes them as outp_die and
outn_die for the tone measurement.

14. Input match on the extracted core
=====================================

The extracted core adds the gate wiring that the schematic left out: 57 fF
from M1's gate to VSS and 164 fF from GIN to the gate route, with the drain
wiring beside it. With L_g 10.0 nH and L_s 0.3 nH the high-gain peak fell to
2.335 GHz and the high-gain S11 to -9.3 dB. L_g went to 8.6 nH and L_s to
0.35 nH; C_d stays at 9.5 um a side. At tt on the extracted core the peak is
2.440 GHz, S11 -18.0 dB (high gain) and -16.9 dB (low gain), gain 18.0 dB,
step 9.9 to 10.0 dB and mu 1.072 (run ``signoff sim signoff/lna.toml ac``
and ``stability``, ``--corner tt --samples 0``, extracted).

15. Transient benches on the extracted core
===========================================

Magic writes each finger of the extracted core as its own transistor: 759
MOS lines, 480 of them in the PMOS mirrors of the bias (W/L 5/2 each). The
function bench (3.8 us at 8 ps steps) then ran about 45 minutes on one core
and was stopped at its 25-minute limit in ``signoff run signoff/lna.toml``;
a 50 ns piece took 37 s. ``make pex`` now takes signoff's extraction and
merges the fingers that share their four nets, model, W and L into one
device with ``m`` and the kit's ``mult`` (``tools/merge_parallel.py``),
averaging their junction areas, so the wiring capacitors and nets stay as
extracted. The 50 ns piece takes 1.9 s with the same 6258 time points, the
operating point agrees to every printed digit, and the ac bench at tt gives
the figures of note 14 unchanged. signoff matches this netlist to the
schematic and to its own extraction's capacitance.

16. The core's own sign-off without lna_decap's layout
======================================================

``signoff/lna_core.toml`` judges the drawn core alone. With ``lna_decap``
listed as a library cell, signoff held its gain row to the schematic,
because the bench holds a block with no layout, and the row stayed pending
though it was met. The decoupling is now a lumped model in that
configuration (``benches/decap_lumped.spice``): 94.8 pF bare beside 6.31 ohm
in series with 94.8 pF, the design values of the schematic's banks. Its
impedance at tt is 84.0, 2.21 and 0.657 ohm at 10 MHz, 631 MHz and 2.51 GHz
against 82.8, 2.18 and 0.648 ohm for the kit devices
(``tests/test_decap_lumped.py``). The gain row then runs on the extracted
core and gives 17.35 dB at ff_hot and 18.01 dB at tt, the figures of
``signoff/lna.toml`` with the kit decoupling (run ``signoff run
signoff/lna_core.toml``, extracted). The whole-IP sign-off keeps the kit
devices.

17. Model gain in low gain with one input device
================================================

The first model took M1's transconductance and gate network from the
high-gain range alone, with only the cascode share, pole and output changed
by GSEL. Its low-gain gain read 0.85 dB under the transistors at tt (run
``signoff sim signoff/lna.toml model --corner tt``, extracted core). In low
gain the dump fingers pull the cascode node down and M1 carries 6.44 mA in
place of 6.03 mA, so its g_m rises from 60.5 to 65.3 mS and C_gs falls from
0.376 to 0.346 pF. The device and gate elements are now fitted in each range
(``gm_hg`` and ``gm_lg`` and so on), and the low-gain error is 0.07 dB.

18. Third-order term of the input device
========================================

k3 was first taken from the third harmonic of the channel current with a
100 MHz sine at GIN, over a window from 30 to 50 ns. On a test core of known
elements it read -2.3 against -4.5, and the value moved with the drive
level. The gate sits behind a 3.8 pF DC block and a high-value bias
resistor, so the sine's start leaves a DC step at the gate that decays over
13 ns in the test core, and longer in the real one, and its tail leaks into
every harmonic. The fit is now a least-squares curve i(v) in the time
domain, with a term in dv/dt for the capacitive current, which needs no
settled or periodic window; the drive starts in cosine phase to keep the
step small. The test core gives k2 and k3 within 5 %
(``tests/test_corefit.py``).

19. Plot names in the two-range noise bench
===========================================

The low-gain pass of the noise bench first read its operating point as
``op2``, as the ac bench does. ngspice gives every ``.noise`` an operating
point of its own, so after the two high-gain noise runs the low-gain point
was ``op4`` and the guard stopped the run with "vector op2.idd_lg is not
available" (``signoff sim signoff/lna.toml noise --corner tt``, extracted).
The bench now takes the low-gain operating point and noise plots by name from
``$curplot``.
