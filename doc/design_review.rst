.. ---------------------------------------------------------------------------
.. design_review.rst   findings of the plan's design review and their cover
.. ---------------------------------------------------------------------------

=============================
LNA design review: findings
=============================

1. Scope
========

The plan was reviewed by reading and hand calculation, before any circuit was
simulated, and again in a second reading of the plan. Each finding below was
worked as a concrete failing case. The table gives the case, its severity, the
fix taken in the design or the reason for none, and the test or sign-off row
that covers it. Rows are named as in ``signoff/lna.toml`` and its limits.

2. Findings
===========

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up timed from the end of the ramp reads negative on a slow ramp,
       and a dead bias that settles into leakage reads near zero.
     - blocker
     - The figure is max(0, t_settled - t_1.62), with t_1.62 from the ramp.
       A bias whose branch current ends under half its design value reads the
       whole window after t_1.62.
     - pytest of ``lnameas.startup``; row ``startup`` at five corners and both
       ramps; fault ``no_startup`` must fail ``startup``.
   * - 2
     - An instance temp= on the source resistor gives 317 K, so NF from
       inoise against 4 k T0 Rs reads 0.23 dB high.
     - serious
     - The source resistor is noiseless (noisy=0) and the measurement adds the
       290 K term: F = 1 + v_n,in^2 / (4 k 290 Rs).
     - Known-answer tests of ``lnameas.noise`` (thru 0.00 dB, 3 dB pad 3.08 dB
       at 27 C and 3.61 dB at 105 C); row ``nf_hg``.
   * - 3
     - The drain tuning capacitance was in no cell, so the tank peaks near
       5 GHz and the slow hot gain falls under 8 dB.
     - serious
     - C_d (cap_mim_m3_1 from DRN to VDD) in ``lna_stage``, sized from C_p
       less the drain's own capacitance.
     - Row ``peak_hg`` (``ac.peak_hg_ghz`` inside the band) at tt, where
       the untrimmed tank is centred; rows ``gain_hg`` and ``function``
       at every corner.
   * - 4
     - The dump current and the primary share the die VDD. With 20 pF against
       the 1 nH package the step grows to 10.9 dB, and the package resonance
       has a Q of 35.
     - serious
     - ``lna_decap`` holds 100 pF or more, part of it damped, between the
       primary's return and the dump drains. The finger split is set from
       simulation.
     - Rows ``gain_step`` at every corner and ``gain_step_mismatch`` on 30
       seeds; rows ``mu_hg`` and ``mu_lg``. Run once outside CI (ac bench,
       tt, schematic) with an ideal VDD in place of the package: the step
       reads 10.06 to 10.20 dB against 10.08 to 10.23 dB with it, so the
       shared return adds 0.03 dB and the finger split sets the rest.
   * - 5
     - Tying VSTEER to VCAS on a range change shares charge and pulls VCAS
       under the cascode's threshold for about 220 ns.
     - serious
     - VSTEER comes from a replica leg of its own in ``lna_steer``, fed by
       IREF. VCAS is never switched.
     - Function bench: least VCAS and settling time after each GSEL edge;
       low gain is read from 300 ns after the edge, and no gain is printed
       when the output settles later than that.
   * - 6
     - A small-signal deck whose operating point falls into the beta
       multiplier's zero-current state simulates a passive network, whose mu
       is above 1.
     - minor
     - Every small-signal deck sets nodes of the bias, prints its operating
       supply current, ramps VDD once more from 0 in 1 us, and prints no
       figure where either current is under half the design value.
     - Fault ``no_startup_mu`` must fail ``mu_hg``.
   * - 7
     - The mixer load's noise term is 4 abs(Z_o/(Z_o + R_L))^2 / G_T, not
       0.06, and hot passives add a factor 1.3.
     - minor
     - Budget corrected. The noise figure includes the load's resistors.
     - Row ``nf_hg`` at every corner, with the per-device summary of the
       noise bench.

The second reading of the plan gave the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Only the five leaves would be drawn and checked. Routing in the
       assembled core that swaps VCAS and VSTEER, or shorts two leaves, would
       pass every row, because the benches join the leaves through the
       hand-written ``lna_core``.
     - serious
     - ``lna_core`` is drawn as one Magic cell with DRC and LVS on the
       assembled layout, and its extracted netlist replaces the estimated
       wiring in the benches.
     - DRC and LVS of ``lna_core`` in ``signoff/lna_core.toml``; in
       ``signoff/lna.toml`` the extracted netlist (fingers merged by
       ``make pex``) is matched to the schematic, and every row runs on it;
       the planted fault ``dump_on_drn`` (a dump finger's drain on DRN)
       fails LVS.
   * - 9
     - Start-up timed on the beta multiplier's current alone misses a bias
       voltage whose bypass charges slowly (80 pF from 20 uA is 4.4 us).
     - serious
     - The figure is the latest settling among the branch current, VBN (the
       input device's gate bias), VCAS and, in low gain, VSTEER, in both
       ranges.
     - pytest case of ``lnameas.startup`` where a late VCAS wins; row
       ``startup`` in both ranges.
   * - 10
     - With the mixer load inside the two-port, a negative output conductance
       of the amplifier is hidden and mu reads above 1.
     - serious
     - The stability bench leaves the mixer load out. Port 2 alone terminates
       OUTP and OUTN.
     - Rows ``mu_hg`` and ``mu_lg``.

The review of the first circuit, with operating-point tables at the five
corners and perturbation runs of the benches' own decks, gave the cases
below. Its findings 8 to 14 are rows 11 to 17 here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - MP4 and MP5 (the VCAS and IREF mirrors) had 6 mV of saturation margin
       at ss_hot and 1.62 V, and MR2 58 mV at ff_hot. VCAS and VSTEER then
       followed the supply at about 0.4 V/V.
     - serious
     - The PMOS mirrors were lengthened to L = 2 um at the same current
       density, and the replica pair MR1, MR2 was resized to 1/64 of M1.
       Every saturated device now keeps 100 mV or more.
     - ``make margins``, recorded in the saturation margins table at the
       five corners and the eight crossings, misses included.
   * - 12
     - The source route and the VSS return were ideal, though they sit in
       series with the degeneration coil. With 0.3 nH there the peak moved
       to 2.494 GHz and low-gain S11 to -12.2 dB.
     - serious
     - Every bench holds a ground package model (two down-bonds of 0.5 nH
       and 0.1 ohm in parallel, 0.25 nH and 0.05 ohm) and a source-route
       estimate of 0.1 nH. L_g, L_s and C_d were retuned with them, and
       again on the extracted core: L_g 8.6 nH, L_s 0.35 nH.
     - Every row at every corner, with the ground model in every bench.
   * - 13
     - M1's distributed gate resistance is in neither the kit's model nor a
       C-only extraction. Contacted at one end it is 8.4 ohm and adds
       0.5 dB of noise figure.
     - minor
     - M1's gates are contacted at both ends in the layout. The estimate
       R_sheet W_f / (12 n L) = 2.1 ohm is a series resistor at GIN in
       ``lna``.
     - Row ``nf_hg`` at every corner with the resistor in place.
   * - 14
     - A dead bias passed the power row, at 5.5e-06 mW.
     - minor
     - The power bench prints no power while the beta multiplier's branch
       voltage is under half its design value of 0.09 V.
     - Fault ``no_startup_power`` must fail ``power``.
   * - 15
     - The measurements written inside the decks (gain from load power, S11,
       mu, the worst-point picks and the peak search) had no known-answer
       test, so a swapped port or a factor of 2 would pass.
     - minor
     - Copies of the ac and stability decks with a matched and a mismatched
       attenuator in place of the LNA.
     - pytest ``tests/test_bench_decks.py``: gain, S11, mu and the picks
       against their known values in both orders.
   * - 16
     - Figures in the notes disagreed with the runs (the gate coil's series
       resistance, VCAS, the cascode node, M1's current and gm).
     - minor
     - ``xschem/gen_leaves.py`` types the coil resistances from L and Q, and
       the operating figures in the schematics and notes were re-read from a
       named run.
     - The run named beside each figure in the design notes.
   * - 17
     - ``make typical`` returned 0 after a failed simulation, kept a broken
       netlist after a failed build and gave a misleading message without
       PDK_ROOT. ``balun design --freq 2.44`` printed nonsense with status 0.
     - serious
     - The Makefile runs its recipes under pipefail with
       ``.DELETE_ON_ERROR``, checks PDK_ROOT plainly and lists its targets in
       ``make help``. The transformer tool refuses a frequency outside 1 MHz
       to 100 GHz and garbled input with a plain message.
     - pytest ``tests/test_make.py`` (PDK_ROOT unset or wrong, a failing
       recipe) and ``tests/test_balun.py`` (each refusal).

The review of the drawn core, the model and the datasheet, with runs of
its own at tt and ss_hot, gave the cases below. Its findings 15 to 24 are
rows 18 to 27 here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Bias currents returned to VSS through the guard rings' local
       interconnect, which LVS takes as a wire and the C-only extraction
       leaves out. Magic's RC extraction gave 17.07 dB of gain against
       18.01 dB, a step of 9.45 to 9.56 dB, the peak at 2.406 GHz and 8 %
       more current.
     - serious
     - Every bias branch and ring side reaches the VSS or VDD trunk in metal,
       M1's ring is strapped in metal, and metal 3 runs over the VSS trunk.
       Sign-off stays on the C-only extraction.
     - ``make rc``, recorded in the RC extraction record: step, peak and
       current now agree (9.88 to 9.97 dB, -8 MHz, +0.8 %); gain (-0.40 dB)
       and NF (+0.54 dB) do not, from M1's gate network (8.0 ohm), bodies
       and cascode contacts ("LNA design notes", note 24).
   * - 19
     - The schematic holds no wiring, so it is unmatched, and the linearity
       record was taken on it.
     - serious
     - The iip3 bench and ``make iip3`` run on the extracted core; the
       schematic column of the README is informative only. The margins
       record stays on the schematic, because the extracted netlist's
       devices are renumbered and merged.
     - Stretch row ``iip3_hg`` in CI on the extracted core; ``make iip3``.
   * - 20
     - Magic adds a metal4-to-metal3 plate capacitance to every MIM, so C_t
       and C_d read about 4.6 % high.
     - minor
     - Lone MIM units extracted against the kit's model; the excess and its
       effect on the peak are recorded. C_t and C_d stay tuned on Magic's
       netlist, which sign-off simulates.
     - ``make mim``: +4.65 % on C_t's unit, +4.62 % on C_d, +4.34 % on a
       30 um unit; without the excess the peak moves from 2.437 to
       2.462 GHz ("LNA design notes", note 26).
   * - 21
     - M1's gate resistance estimate of 2.1 ohm left out the poly contacts
       and the source contacts, and NF read 1.91 dB with 4.6 ohm.
     - minor
     - A poly contact at both ends of every finger of M1; ``rgate`` is
       3.3 ohm with its formula, and the source contacts' 0.4 ohm is
       estimated beside it.
     - Row ``nf_hg`` at every corner with 3.3 ohm in place.
   * - 22
     - The model's third-order term was fitted 19 to 26 mV below M1's bias,
       because the cosine-phase tone left a step behind the DC block, so its
       IIP3 read +1.15 dBm against -4.24 dBm.
     - serious
     - Sine phase, and a fit that refuses a window whose mean gate voltage
       lies more than 1 mV from the bias. The cascode node has its own
       curve in the model.
     - pytest ``tests/test_corefit.py`` with a cubic that changes with bias;
       own row ``model_iip3`` at tt (missed, pending, best +1.67 dB).
   * - 23
     - The stretch row iip3_hg was labelled schematic but printed the model.
     - serious
     - The iip3 bench runs two tones on the transistors of the core that
       signoff hands over, and prints the model's IIP3 and its error apart.
     - Stretch row ``iip3_hg`` (-4.07 dBm, extracted, tt) in CI.
   * - 24
     - ``model_gain`` compared the model at its own fitting frequency, and
       its S11 was 2.1 dB off at the null of a wide sweep.
     - minor
     - Own rows at the band edges; the datasheet says where the model is
       fitted.
     - Rows ``model_gain_2p40``, ``model_gain_2p4835``, ``model_s11_2p40``
       and ``model_s11_2p4835`` at every corner.
   * - 25
     - The low-gain linearity record was taken outside the weakly nonlinear
       region and held to loose slope bands.
     - minor
     - Low gain from -40 dBm, slope bands of +-0.05 and +-0.15, and the
       low-gain floor explained in the record.
     - ``make iip3`` record.
   * - 26
     - No bench had an RFIN bond wire or pad: 1 nH moved the high-gain peak
       to 2.372 GHz, out of the band.
     - serious
     - Every bench feeds RFIN through 1 nH and 0.2 ohm of bond and 35 fF of
       pad, the top cell has a pair of kit ESD diodes at RFIN, and L_g went
       from 8.6 to 7.9 nH. The peak moves by -51 MHz per nH of bond.
     - Every row at every corner with the RFIN package; row ``peak_hg``
       (2.437 GHz at tt); pytest ``tests/test_bench_decks.py`` with the
       package in the known networks.
   * - 27
     - The datasheet claimed every characteristic over the full conditions
       and lacked S12, the output return loss, low-gain NF, the GSEL timing
       and levels, the current at each corner and the mismatch statistics.
     - minor
     - Each characteristic names its view, corners and run; the model's
       figures left the characteristics table. The "largest input survived"
       was not simulated and is listed as a limitation.
     - ``make characteristics`` and datasheet section 4.
   * - 28
     - The start-up pull-up XMSU1 (pfet W 0.42, L 20) fails ngspice's model
       check at ss (negative Pclm), which the kit's own setting hides.
     - minor
     - XMSU1 is W 0.42, L 10 in the schematic and the layout, whose model
       passes the check at every process and at -40, 27 and 105 C.
     - Row ``startup`` at every corner; "LNA design notes", note 27.
