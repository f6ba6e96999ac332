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
settled or periodic window. The drive started in cosine phase, which
note 20 corrects. The test core gives k2 and k3 within 5 %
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

20. Third-order term fitted below the bias
==========================================

The tone at GIN of the model's harmonic run started in cosine phase, at
+35 mV, from an operating point taken with GIN at 0 V. The DC block and the
gate-bias resistor hold the resulting step for about 100 ns, so over the fit
window (10 to 50 ns) the gate sat 19 to 26 mV below M1's bias and k3 read
-2.07 /V^2, as the design review found (finding 19). The cubic of M1 changes
fast with the gate voltage. Note 18 chose cosine phase to keep the step
small, which has it backwards. The tone now starts in sine phase, and the fit refuses a window whose mean gate voltage
lies more than 1 mV from the bias. At tt the window's mean is 0.38 mV under
the bias and k3 is -4.97 /V^2, k2 2.92 /V (run ``signoff sim
signoff/lna.toml model --corner tt --samples 0``, extracted core). The known
core of ``tests/test_corefit.py`` has a quartic term that moves its cubic
by 3 /V^2 over 25 mV, as the real device does, and a gate that holds a step
as long. It gives k3 within 1 % in sine phase, and the cosine start is
refused.

21. Plot names in the model bench
=================================

With the band-edge analyses added to the whole-LNA deck of the model bench,
ngspice stopped on "no such vector op2.idd_lg": the noise analysis takes an
op number of its own, so the plot names that the deck had written in were
off by one. The deck now takes each plot's name from ``$curplot`` after its
analysis and writes the table from those names.

22. Nonlinear charge held in a variable in OpenVAF
==================================================

The cascode node's charge in ``model/lna.va`` was first written with the
node's value held in a real variable inside ``ddt()``. The model's two-tone
transient then stopped at 30 ns with "Timestep too small" (trouble with node
"vdd"), while the same charge written out in ``V(cascode, vss)`` ran. The
charge stays written out, with a comment at the line.

23. Model IIP3 against the transistors
======================================

The own row ``model_iip3`` holds the model's high-gain IIP3 within 1 dB of the
transistors' at tt. Both come from the iip3 bench, two tones of -40, -35 and
-30 dBm on the whole LNA with the extracted core, and the transistors read
-4.17 dBm (run ``signoff sim signoff/lna.toml iip3 --corner tt --samples 0``,
extracted core and model). The row is not met. Three attempts were made:

1. k3 fitted at the bias (note 20) gave a model IIP3 of -2.04 dBm, an error
   of +2.12 dB.
2. The cascode node's charge was given the cascodes' own curve, -v g_mc = u +
   kc2 u^2 + kc3 u^3 in the drain current u, fitted from the same 100 MHz run
   as k3 (kc2 -48.4 /A, kc3 5420 /A^2 at tt). Its distortion leaves the
   signal at the node, where M1's source degeneration does not act on it.
   The model's IIP3 went to -2.46 dBm, an error of +1.71 dB. This is kept.
3. C_gs was given the curve of the gate's charge, fitted from the same run
   (C(v) = C_0 (1 + 0.338 v - 0.691 v^2) with C_0 0.586 pF). At -40 dBm the
   model's IIP3 moved by 0.06 dB, and its transient at -35 dBm stopped with
   "Timestep too small". It was taken out again.

In decks of the core alone, built from the bench's own and kept in no file,
the model and the transistors agreed within about 1 dB in their third-order
products while GIN was held by an ideal source, and parted by about 4 dB once
GIN was fed through the 50 ohm source and the gate coil. With the source
grounded and the gate fed that way, the transistors' gate drew a third-order
current of about 9 nA at 10.8 mV a tone, and the model's none. The part that
is missing acts at the resonant gate, and the model's linear gate network
with one cubic in the channel cannot carry it. The best figure is +1.71 dB,
and the row stands in ``signoff/pending``. On the core with its returns
redrawn (note 24) the same bench gives +1.67 dB, -2.41 against -4.07 dBm
(``signoff run signoff/lna.toml``, extracted core and model).

24. Bias returns through the tap rings
======================================

The drawn core returned some bias currents to VSS, and some bodies to VSS
and VDD, through the li of tap rings, which LVS treats as a wire and the
C-only extraction leaves out. RC1's end of the VCAS branch and MR1's source
reached the spine only across their own generator rings. M1's ring and the
left side of the cascode row's ring reached the trunk only across the row
ring's top and bottom, and the left side of the PMOS mirror array, with
MSU1's source, reached VDD only across the array's ring. Magic's RC
extraction of that layout put MR1's source terminal 165 ohm from the VSS
pin, RC1's end 140 ohm and MSU1's source 2.0 kohm. VBN then read 17 mV high,
and the ac bench at tt on the RC netlist read a supply current 7.8 % high
(6.26 against 5.81 mA), a gain 0.94 dB low and a peak 33 MHz low (earlier
layout and benches, ``rgate`` left in place, KLU).

Each tied side of a ring now reaches its trunk in metal. RC1's end and MR1's
source run to the spine on metal2, and the spine is 1.4 um of metal1 from
the bias trunk up. The cascode row's ring is joined over the top of the row
to its right side, M1's ring has a 2 um metal1 strap to a stage trunk twice
as wide, MN3's ring has a riser on each side, the mirror array's VDD bands
reach both sides of its ring, and metal3 doubles the core's VSS trunk. MR1's
source terminal is still 97 ohm from the pin, nearly all of it the contact
of its one source strip, and M1's own 1.16 ohm at 64 times the current
matches it. MSU1's source keeps 674 ohm, the one p+ licon of its 0.42 um
strip (585 ohm in Magic's tech file), under less than 1 uA. On the RC
netlist the supply current now reads 0.8 % high in high gain and 0.5 % in
low gain, the step agrees within 0.02 dB and the peak reads 8 MHz low
(``make rc``, ``doc/rc.rst``).

The gain and the noise figure still differ by more than their agreement, by
-0.40 dB and +0.54 dB, and the difference lies in the devices rather than in
the returns. Magic's RC netlist gives each finger of M1 its own gate and
diffusion terminals, with the resistance of their contacts and of the poly
and diffusion up to one point, and it joins the NMOS bodies to the taps
through a resistive mesh of the p-well. From the DC block's plates to M1's
gates it holds 8.0 ohm against the 3.3 ohm of ``rgate``, from the VSS pin to
M1's bodies 44.6 ohm, between M1's drains and the load fingers' sources 2.5
ohm, of which 0.1 ohm is metal, and at M1's source 1.16 ohm, of which 0.45
ohm is metal. RC runs that take out one group at a time give the share of
each (``doc/rc.rst``, section 4): the gate network 0.19 dB of gain and 0.15
dB of noise figure, the bodies 0.26 dB and 0.13 dB, and the cascode node
0.38 dB and 0.04 dB. M1's source resistance carries its bias current, so it
cannot be taken out without moving the bias, and is not separated. Routing
does not lower these resistances. Shorter fingers or taps between M1's
fingers would, at the cost of a new input match. Sign-off stays on the
C-only extraction, and the RC figures give the margin that these resistances
take at tt: gain 17.48 dB against 8 dB, noise figure 2.28 dB against 4.5 dB
and high-gain S11 -13.9 dB against -8 dB.

The RC netlist's ac bench first took 15 minutes at tt, nearly all of it in
its start-up transient, because with the RFIN pad's ESD diodes KLU takes
1408 time points where Sparse takes 838. The RC copy of the ac deck factors
its ac analyses with KLU and its transient with Sparse, and takes 8 minutes.
``make rc`` took 49 minutes in all, two runs at a time, most of it in the
four noise runs, which keep Sparse.

25. Gate contacts of M1
=======================

The kit's generator contacts a gate shorter than 0.26 um at one end only,
alternating from finger to finger, so each of M1's 64 fingers had one poly
licon and was fed at its other end through the poly bar. The 2.1 ohm of
``rgate`` counted the distributed poly alone and left out those licons (152
ohm each in Magic's SKY130 tech file). The layout script now puts a licon,
an mcon and a metal1 pad on the poly bar over every finger end that the
generator left bare. The li runs as one bar across the row, because pads at
the 0.48 um finger pitch would break the li spacing rule. ``rgate`` is now
3.3 ohm, the distributed poly (2.08 ohm) with two licons a finger in parallel
(1.19 ohm). M1's source contacts, 14 licons on each of its 33 source strips,
come to 0.4 ohm. That estimate stands beside ``rgate`` in ``spice/lna.spice``
and is not in its netlist.

At tt the high-gain noise figure now reads 1.74 dB and the gain 17.87 dB,
against 1.64 dB and 18.03 dB before the layout change of this note and
note 24 (``signoff sim signoff/lna.toml noise`` and ``ac --corner tt
--samples 0``, extracted). Of the gain, 0.11 dB goes to the larger
``rgate`` and 0.05 dB to the wiring of the new contacts and straps, from the
same ac run with ``rgate`` at 2.1 ohm on the new layout (17.98 dB). The
high-gain peak stays at 2.436 GHz with ``rgate`` at 2.1 ohm and reads
2.437 GHz with 3.3 ohm, so the layout moves it by less than the bench's
1 MHz step.

26. Plate coupling of the MIM capacitors
========================================

Magic's extraction gives a cap_mim_m3_1 the kit's device and, beside it, a
metal4-to-metal3 capacitance over the whole plate, although the capm lies
between the two metals there. ``make mim`` draws C_t's unit, C_d and a 30 um
unit, each alone (``layout/mim_check.tcl``), extracts them with ``signoff
extract`` and measures the capacitance between the plates at tt in ngspice,
with the kit's model alone beside it. The table gives the result.

==================== ========= ========== ============== ========
Unit                 Side (um) Model (fF) Extracted (fF) Excess
==================== ========= ========== ============== ========
C_t half (lna_tune)       8.95     165.62         173.31  +4.65 %
C_d (lna_stage)           9.50     186.25         194.86  +4.62 %
30 um unit                30.0    1818.05        1897.04  +4.34 %
==================== ========= ========== ============== ========

The same excess sits between the plates of C_t, C_d and the DC block in the
extracted core. With it taken off a copy of the core's extracted netlist,
the ac bench at tt moves the high-gain peak from 2.437 to 2.462 GHz and the
gain from 17.87 to 17.75 dB (``make mim``, extracted). Sign-off keeps
Magic's netlist as it is, and C_t and C_d were tuned on it, so the peak of
a core whose MIMs have the model's value lies about 25 MHz above the signed
figure. Both peaks lie in the band.

27. Model check of the start-up pull-up
=======================================

The start-up pull-up MSU1 (pfet_01v8, W 0.42 um, L 20 um) falls in bin 41
of the kit's model. The bin's coefficients give a Pclm near 0.001 at
L 20 um for every width in the bin, and at ss it is negative at W 0.42 um
(-0.00102). ngspice refuses such a model in its parameter check, which the
kit's ``ng_nomodcheck`` turns off. At L 10 um the same coefficients give a
Pclm near 0.35, and a plain ngspice run of the device without
``ng_nomodcheck`` passes at tt, ss, ff, sf and fs, at -40, 27 and 105 C. W 1 um fails at ss in bin 25 at every length
from 8 to 20 um. MSU1 is now W 0.42 um, L 10 um, in the schematic and the
layout. Its pull-up current (tt, source at 1.62 V, drain at 0.5 V) rises
from 0.35 to 0.71 uA, still under 1 uA, and MSU2 still holds the start node
low once the bias runs. The start-up row reads 0.48 us at tt, against
0.59 us before, and 0.64 us at worst (ss_cold, 1 us ramp), from ``signoff
sim signoff/lna.toml startup --samples 0`` on the extracted core. The
start-up bench's own decks at ss_hot and ss_cold, run by plain ngspice
without ``ng_nomodcheck``, pass the model check.

28. Floor of the linearity record
=================================

The record on the schematic read a low-gain floor of -112.5 dBm against
-148 dBm in high gain, as the design review found (finding 22). On the
extracted core a single tone of -40 dBm from 1.0 us shows the cause. The
lines 10 MHz each side of the tone fall by about 7.6 dB every 100 ns in high
gain and 6.2 dB in low gain, together with the supply current, which is
still settling after the 0.2 us supply ramp (5.911 to 5.811 mA in high gain
from 1.1 to 2.0 us). At 1.6 us, where the record used to read, they stood at
-122.4 dBm in high gain and -115.3 dBm in low gain, only 11 dB under the
low-gain products of -40 dBm tones. The floor is the drift of the gain with
the settling bias, not an error of the time step. The two-tone runs now
start at 1.8 us and are read from 2.0 to 2.1 us, where the floor is
-151.1 dBm in high gain and -140.4 dBm in low gain, 57 and 36 dB under the
lowest products. Both ranges run from -40 dBm, within the slope bands of
0.05 and 0.15 (run ``make iip3``, extracted core, ``doc/iip3.rst``).

The fine run of that record (1 ps, reltol 1e-4) reads the high-gain products
at -40 dBm 1.7 dB above the 2 ps run, while its IIP3 check moves 0.17 dB. In
decks built from the iip3 bench and kept in no file, the same level at
0.5 ps agreed with 2 ps within 0.22 dB, reltol 1e-4 at 2 ps changed nothing,
and at -30 dBm 1 ps and 2 ps agreed, so the 1 ps step is the outlier.

29. ESD diode at RFIN in large-signal runs
==========================================

The compression sweeps of ``make iip3`` on the extracted core stopped with
"Timestep too small" (trouble with node "vdd") as the step to -8 dBm began
in high gain and the step to -10 dBm in low gain, with trapezoidal and with
gear integration, and with the steps brought in smoothly. A single low-gain
tone of -10 dBm from the operating point stopped the same way after 0.29 ns,
with RFIN at -0.098 V, and ran once the pad's ESD diodes were left out. A
lone ``sky130_fd_pr__diode_pw2nd_05v5`` of area 50 and perimeter 104 driven
by a 0.3 V sine through 50 ohm stops as it reaches 0.1 V forward, and runs
with either its area or its perimeter set to zero. These decks are not kept.
The kit's diode (level 3, sidewall potential 0.2 V) thus stops this ngspice
near 0.1 V forward, about -10 dBm available at RFIN. The sweeps of ``make
iip3`` end at -10 dBm in high gain and -12 dBm in low gain, and any bench
that drives RFIN harder meets the same limit.
