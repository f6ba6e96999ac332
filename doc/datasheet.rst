.. ---------------------------------------------------------------------------
.. datasheet.rst   datasheet of the 2.4 GHz LNA
.. ---------------------------------------------------------------------------

=====================================================
cowslip-balun: 2.4 GHz LNA with transformer output
=====================================================

1. Description
==============

cowslip-balun is a low-noise amplifier for the 2.40 to 2.4835 GHz band on
SKY130. A cascode common-source stage with inductive source degeneration is
matched to a 50 ohm antenna port. Its drain drives the primary of an on-chip
transformer, whose secondary is the differential input of the mixer. The
transformer and a MIM tuning capacitor across the secondary are matched by
the simultaneous conjugate technique of Trinh and Park, "Theory and Design
of Impedance Matching Network Utilizing a Lossy On-Chip Transformer" (IEEE
Access, 2019), Sections II to IV. The pin GSEL selects a low-gain range
about 10 dB down, in which a second group of cascode fingers dumps part of
the signal current into VDD, so the input device and the input match stay as
they are. A constant-gm beta multiplier with a start-up circuit biases the
input device and the cascodes. There is no trim.

The block diagram below shows the core ``lna_core``, which is drawn as one
Magic cell, and the parts at the top level that stay outside it.

::

   RFIN --[coil_gate]-- GIN +------------------ lna_core -------------------+ DRN --+
                            | lna_stage  DC block, M1, C_d, 6 load and      |       P1  xfmr  S1 -- OUTP
                            |            16 dump cascode fingers            |       P2        S2 -- OUTN
   GSEL ------------------- | lna_steer  GSEL buffer, VSTEER replica leg    | VDD --+
                            | lna_bias   beta multiplier, start-up          |
                            | lna_tune   C_t across OUTP and OUTN           | ------------ OUTP, OUTN
                            +-----------------------------------------------+
                              SRC --[coil_degen]-- VSS     VDD --[lna_decap]-- VSS

Every figure in this datasheet names its view and the run that made it.
"Extracted" means Magic's netlist of the drawn core with its wiring
capacitance, with the coils and transformer as lumped models and
``lna_decap`` as its schematic. "Schematic" means the core's leaf
schematics. "Model" means the Verilog-A core of section 7 with the same
coils, transformer and decoupling. The runs are listed below.

=== ================================================================= ======================================
Run Command                                                           Figures
=== ================================================================= ======================================
A   ``signoff run signoff/lna.toml``, as ``.ci/run`` calls it         sign-off rows, IIP3 and the model (6, 7)
B   ``make iip3``, recorded in ``doc/iip3.rst``                       both ranges at tt, extracted (section 6)
C   ``make characteristics``, recorded in ``doc/characteristics.rst`` electrical characteristics (section 4)
=== ================================================================= ======================================

2. Pins
=======

The top cell ``lna`` (``spice/lna.spice``, and ``xschem/lna.sym`` for
schematic entry) has the pins below.

========= ========= ================== =====================================================
Pin       Direction Voltage            Function
========= ========= ================== =====================================================
RFIN      in        0 V DC             antenna port, 50 ohm, DC-blocked inside the core
GSEL      in        0 V or VDD         range select: VDD for high gain, 0 V for low gain
OUTP      out       0 V DC             transformer secondary, to the mixer's input
OUTN      out       0 V DC             transformer secondary, to the mixer's input
VDD       supply    1.62 to 1.98 V     supply
VSS       ground    0 V                ground and substrate
========= ========= ================== =====================================================

GSEL is a CMOS input without hysteresis. Its thresholds come from DC sweeps
up and down (gsel bench, section 4). Every other bench drives it rail to rail
through 50 ohm, the transient benches with 100 ps edges. The secondary has no
DC path of its own inside the IP, so the mixer's input sets its common mode.

3. Operating conditions
=======================

The IP is designed for the conditions below.

======================== ======== ======== ======== ======================================
Condition                Min      Typ      Max      Note
======================== ======== ======== ======== ======================================
Supply VDD (V)           1.62     1.80     1.98
Temperature (C)          -40      27       105
Frequency (GHz)          2.40     2.44     2.4835
Source impedance (ohm)            50                antenna port
Load                              200 ohm           differential, with 0.1 pF across it
Input level (dBm)                 -40               small signal; see section 6 for limits
======================== ======== ======== ======== ======================================

The characteristics of section 4 were simulated at five corners that combine
the ends of these conditions: tt (27 C, 1.80 V), ss_cold (-40 C, 1.62 V),
ss_hot (105 C, 1.62 V), ff_cold (-40 C, 1.98 V) and ff_hot (105 C, 1.98 V),
with the kit's resistor and capacitor corners high at the slow corners and
low at the fast ones. The linearity of section 6 was simulated at tt alone.
Eight further crossings of process, supply, temperature and passives are
recorded in ``doc/crossings.rst`` (``make crossings``, extracted).

4. Electrical characteristics
=============================

The characteristics below were simulated on the extracted core at the five
corners of section 3 by run C, which also runs the gain step over 30 fixed
mismatch seeds at tt. The transformer's figure drives the lumped transformer
alone from its computed source into the extracted core's C_t and the mixer
load. Band figures are the worst of 168 points from 2.40 to 2.4835 GHz. The
tables are written by the run and included here unchanged. The model's
figures are given in section 7, and linearity, simulated at tt on the
schematic alone, in section 6.

.. include:: characteristics.rst

The figures are defined as follows.

* Gains are transducer gains from the 50 ohm source at the RFIN pin into the
  mixer load (200 ohm with 0.1 pF), through the RFIN bond wire and pad. The
  ac bench takes them from the load's own power in a small-signal run, the
  function bench from a -40 dBm tone at 2.44 GHz in the whole circuit's
  transient.
* S12 and S22 refer to 50 ohm at RFIN and 200 ohm across OUTP and OUTN. The
  stability bench measures the two-port with a 100 ohm output port, and the
  bench renormalises port 2 to 200 ohm. The output is not matched to 200 ohm.
  The secondary is tuned for the transformer's efficiency into the mixer's
  load, not for return loss, so S22 stays near -3 dB.
* The noise figures come from ``.noise`` with a noiseless source and the
  290 K source term added by the measurement. They include the noise of the
  mixer load's own resistors and of M1's gate-resistance estimate. In low
  gain the gain ahead of the transformer is about 10 dB lower, so the noise
  of the transformer and the mixer load counts for more at the input, and
  the noise figure is about 3 dB higher.
* The GSEL switching time runs from the GSEL edge at the pin (100 ps through
  50 ohm) to the point from which the output amplitude, read in windows of
  ten periods (4.1 ns), stays within 0.5 dB of its final value, read before
  the next edge or the end of the run. An instant change therefore reads
  about 4.1 ns. The change to low gain takes longer because VSTEER is
  charged from IREF through the replica leg.
* The GSEL thresholds are the inputs at which VSTEER has moved by 10 % of its
  swing, in DC sweeps up and down in 5 mV steps (gsel bench). The two sweeps
  agree within one step, so the input shows no hysteresis, and the threshold
  follows the supply and the process. The levels table gives the limits that
  hold at every corner.
* Supply current and power are averaged in a transient after the supply
  ramp, 1 us in each range. The specification sets supply power at the
  typical corner only, where it is met. The fast hot corner draws more than
  16 mW (section 9).
* The bias start-up runs from the moment VDD passes 1.62 V to the last exit
  of the beta multiplier's current from a 5 % band. On the 100 us ramp the
  bias settles before VDD reaches 1.62 V, so the figure reads 0.
* The high-gain peak frequency is held inside the band at tt (own row
  ``peak_hg``). At the cold corners it moves outside the band, because the
  MIM corners move the untrimmed output tank, while the gain rows hold across
  the band at every corner.

5. Typical performance curves
=============================

The plots were made by ``make plots`` from runs of the extracted core at tt,
and drawn by ``doc/plots.py``, with the RFIN bond wire and pad in every
bench. The first shows the transducer gain and S11 of both ranges from 1
to 4 GHz (sweep bench). The band is shaded.

.. image:: gain_tt.png

The noise figure in high gain from 2.2 to 2.7 GHz (noise_sweep bench, from
``.noise`` with a noiseless source and the 290 K source term added) is
shown below. It stays within 1.71 to 1.74 dB in the band.

.. image:: noise_tt.png

The mu-factor of both ranges from 0.1 to 10 GHz (mu_sweep bench) is shown
below. The least value in high gain is 1.072 at 3.8 GHz. In low gain it is
1.083 at 10 GHz, the end of the sweep.

.. image:: mu_tt.png

The start-up of the bias at both supply ramps (startup_wave bench) is shown
below, as VDD on the die and the voltage across the beta multiplier's
resistor, with the settling point marked.

.. image:: startup_tt.png

The gain step over the 30 fixed mismatch seeds (ac bench, ``--samples 30``)
is shown below, as its least and most value over the band for each seed.

.. image:: step_tt.png

6. Linearity
============

The high-gain IIP3 is simulated in CI on the transistors of the extracted
core at tt (run A, iip3 bench): two tones of equal power at 2.440 and
2.450 GHz from the 50 ohm source in transient, at -40, -35 and -30 dBm a
tone, read at 2.430 and 2.460 GHz across the mixer load. The IIP3 of the
range is that of the weaker of the two products. The figures are given
below.

=============================================== ===========
Figure (extracted, tt, run A)                   High gain
=============================================== ===========
IIP3 (dBm)                                      -4.07
OIP3 (dBm)                                      13.80
Slope of the fundamental                        0.994
Slope of the third-order products               2.995
Products above the numerical floor (dB)         60.6
=============================================== ===========

The high-gain IIP3 meets the stretch limit of the specification, -10 dBm or
more. The bench refuses slopes more than 0.05 from 1 or 0.15 from 3,
products less than 20 dB above the floor and lines that move by more than
0.5 dB between two windows. ``make iip3`` records both ranges with their
compression points in ``doc/iip3.rst`` (run B): high gain -4.17 dBm of IIP3
and -13.75 dBm of input P1dB, low gain -3.52 dBm and above -12 dBm. That
record was made on the extracted core before its returns were redrawn and
M1's gate resistance was raised to 3.3 ohm, where the high-gain gain was
0.16 dB higher, and was not run again on the final core. The kit's ESD diode model
stops ngspice with "Timestep too small" near 0.1 V forward at RFIN, about
-10 dBm available ("LNA design notes", note 29), so no transient bench
drives RFIN harder than that.

7. Behavioural model
====================

``model/lna.va`` is a Verilog-A model of the core, compiled by OpenVAF
(``make model`` writes ``build/model/lna.osdi``). It has the core's eight
pins and replaces ``lna_core`` alone. ``model/lna_model.spice`` wires it
with the same coils, transformer and decoupling as the transistor view, as
the subcircuit ``lna_model`` with the pins of ``lna``. The model is
small-signal about the bias and continuous in time. It contains the
elements below.

=================== ==========================================================================
Part                Elements
=================== ==========================================================================
Input network       DC block ``cb``, GIN to ground ``cin``, C_gs ``cgs`` with its loss ``ggs``,
                    gate to ground ``cg`` with the bias feed ``gg``, source to ground ``csb``,
                    GIN to DRN feedthrough ``cfb``
Input device        g_m ``gm`` with ``k2`` and ``k3`` of i = g_m (v + k2 v^2 + k3 v^3), body and
                    output term ``gmb``, channel noise ``sid`` (A^2/Hz)
Cascode, steering   share of the signal current into DRN ``share``, cascode-node pole ``tau``
Output              DRN to VDD ``cd`` and ``gd``; supply current ``idd``
Tuning capacitor    C_t ``ct`` with loss ``gt``, OUTP and OUTN to ground ``cpo``, ``cno``
=================== ==========================================================================

The device, cascode and output elements have one value for each range
(``gm_hg``, ``gm_lg`` and so on). GSEL blends them through a tanh of 50 mV
width about VDD/2. The input match follows from the equations: L_g, L_s and
C_gs resonate at the band, and the real part of the input impedance is
g_m L_s / C_gs. The channel noise is placed at the drain, in the signal's
path through the cascode, which equals an input-referred voltage and current
pair that are fully correlated.

The parameters are fitted at each corner and sample by the model bench
(``benches/model.py``, fit in ``lnameas/corefit.py``). It drives the
extracted core at 2.44 GHz from each signal port in turn, with the others at
AC ground, reads the current into every port and the voltage of M1's gate,
and solves for the elements in closed form. The noise comes from ``.noise``
of the drain current with GIN and SRC grounded, and k2 and k3 from a fit of
M1's current to its gate voltage with a 100 MHz tone at GIN. The bench then
simulates the whole LNA with the model and with the transistors and prints
the difference. The fit is tested on a core of known elements
(``tests/test_corefit.py``).

The model is fitted at 2.44 GHz. The table below gives its agreement with
the extracted transistors at each corner (run A, model bench), at 2.44 GHz
and at the band edges. The specification holds the high-gain gain at
2.44 GHz to within 1 dB, and own rows hold the gain at the band edges to
within 1 dB and S11 to within 2 dB.

======= ========= ========= ========= ========= ========= ========= =========
Corner  HG gain   LG gain   HG NF     HG gain   HG gain   HG S11    HG S11
        2.44 GHz  2.44 GHz  2.44 GHz  2.40 GHz  2.4835    2.40 GHz  2.4835
        (dB)      (dB)      (dB)      (dB)      GHz (dB)  (dB)      GHz (dB)
======= ========= ========= ========= ========= ========= ========= =========
tt      -0.021    0.069     -0.005    -0.022    -0.019    -1.57     -0.62
ss_cold -0.022    0.065     0.005     -0.025    -0.019    -1.21     -0.33
ss_hot  -0.019    0.075     0.010     -0.023    -0.015    -1.52     -0.41
ff_cold -0.059    0.063     -0.052    -0.054    -0.063    -1.40     -1.70
ff_hot  -0.066    0.062     -0.033    -0.064    -0.067    -1.59     -1.23
======= ========= ========= ========= ========= ========= ========= =========

The model's third-order terms come from M1's channel current and the
cascode node's curve. Its high-gain IIP3 at tt is -2.41 dBm, 1.67 dB above
the transistors' (run A, iip3 bench), against the own row's 1 dB. The row
is missed after three recorded attempts ("LNA design notes", note 23) and
stands open in ``signoff/pending``. The model holds neither the bias, nor
the supply's effect on gain, nor the start-up. Its supply current is a
constant of each range.

8. Layout
=========

The core is drawn as one Magic cell by ``layout/lna_core.tcl`` from the
kit's device generators. It passes DRC and LVS in ``signoff run
signoff/lna_core.toml``. Its area is 42434 um^2. The coils, transformer and
decoupling are not part of it.

.. image:: layout.png

9. Limitations
==============

The figures above rest on the models below, which a user of the IP must
meet or re-check.

* The gate coil, degeneration coil and transformer are lumped models with the
  Q and coupling of the specification. Their layout, substrate loss and
  coupling to the core are not simulated.
* The VDD, ground and RFIN package models, the 0.1 nH source route, M1's
  3.3 ohm gate resistance and its 0.4 ohm of source contacts (the latter not
  in the netlist) are estimates, not extractions (README, section 3). The
  input is tuned to a 1 nH RFIN bond, and the high-gain peak moves by about
  -51 MHz per nH of bond.
* The largest input that the IP survives, and the ESD rating of the RFIN
  diodes, were not simulated.
* The extraction of the core gives capacitance only. Magic's RC extraction
  of the same layout at tt gives 0.40 dB less high-gain gain and 0.54 dB
  more noise figure, with the step, peak and current within 0.3 dB, 10 MHz
  and 2 % (``make rc``, recorded in ``doc/rc.rst``).
* At the fast hot corner the supply power on the extracted core (run C, power
  bench) is above the 16 mW that the specification sets at the typical
  corner, in both ranges.
* Linearity was simulated at tt alone, on the extracted core (runs A and B).
  It was not simulated at the other corners.
* The mu-factor falls toward 10 GHz in both ranges, and in low gain its least
  value lies at the end of the sweep. Above 10 GHz it was not simulated.
* The coils were tuned on the extracted core, so the schematic alone is not
  matched. Its high-gain S11 at tt is -11.5 dB (``signoff sim
  signoff/lna.toml ac --schematic --corner tt --samples 0``, schematic).
