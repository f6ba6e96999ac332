<!-- ------------------------------------------------------------------------
  README.md   2.4 GHz SKY130 LNA with transformer output
------------------------------------------------------------------------- -->

# cowslip-balun: 2.4 GHz LNA with transformer output

cowslip-balun is a low-noise amplifier IP for the 2.40 to 2.4835 GHz band on
SKY130. A 50 ohm single-ended antenna port drives a cascode common-source stage
with inductive source degeneration. The cascode drain drives the primary of an
on-chip transformer, whose secondary is the differential input of a passive
mixer (200 ohm, 0.1 pF). The transformer and a parallel MIM tuning capacitor
on the secondary are matched by the simultaneous conjugate technique of Trinh
and Park, "Theory and Design of Impedance Matching Network Utilizing a Lossy
On-Chip Transformer" (IEEE Access, 2019), Sections II to IV. The pin GSEL
selects a low-gain range about 10 dB down: a second group of cascode fingers
then dumps part of the signal current into VDD, so the input device and the
input match stay as they are. A constant-gm beta multiplier with start-up
biases the input device and the cascodes. There is no trim.

```
 RFIN --[coil_gate]-- GIN +------------------- lna_core --------------------+ DRN --+
                          | lna_stage  DC block, M1, C_d, 6 load and 16 dump  |       P1  xfmr  S1 -- OUTP
                          |            cascode fingers                        |       P2        S2 -- OUTN
 GSEL ------------------- | lna_steer  GSEL buffer, VSTEER replica leg        | VDD --+
                          | lna_bias   beta multiplier, start-up, VBN, VCAS   |
                          | lna_tune   C_t across OUTP and OUTN               | ----------------- OUTP, OUTN
                          +---------------------------------------------------+
                            SRC --[coil_degen]-- VSS        VDD --[lna_decap]-- VSS
```

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions,
electrical characteristics with their corners, the typical curves, the
linearity record, the Verilog-A model and its agreement, and the limits of
the design.

The core `lna_core` (stage, steering, bias and tuning capacitor) is drawn as
one Magic cell. The coils, the transformer and the decoupling `lna_decap`
(190 pF, half of it damped) sit outside it at the top level and stay
schematic: the coils and transformer as lumped models, the decoupling as kit
MOS capacitors and poly resistors. RFIN has a pair of kit ESD diodes at the top level, as
its pad needs, and the benches feed it through the pad and its bond wire.

## 1. Pins

The top cell `lna` (`spice/lna.spice`) has the pins below.

| Pin       | Direction | Function                                                   |
|-----------|-----------|------------------------------------------------------------|
| RFIN      | in        | antenna port, 50 ohm, DC-blocked inside                    |
| GSEL      | in        | range select, 1 (VDD) high gain, 0 low gain                |
| OUTP OUTN | out       | transformer secondary, to the mixer's differential input   |
| VDD       | supply    | 1.62 to 1.98 V                                             |
| VSS       | ground    | substrate and reference                                    |

## 2. Results

The table below was made by `signoff run signoff/lna.toml` with the core
extracted: Magic's netlist of the drawn `lna_core` with its wiring
capacitance, the coils and transformer as lumped models and `lna_decap` as
its schematic. It covers the five corners of the specification, tt (27 C,
1.80 V), ss_cold (-40 C, 1.62 V), ss_hot (105 C, 1.62 V), ff_cold (-40 C,
1.98 V) and ff_hot (105 C, 1.98 V), and 30 mismatch seeds at tt. It is taken
from the run's `spec/table.md`. Typical is the tt corner, worst is the worst
corner or mismatch seed. signoff labels these rows "met on the schematic"
because the coils, transformer and decoupling have no layout.

| Figure                                             | Limit         | Typical  | Worst    | Where     |
|----------------------------------------------------|---------------|----------|----------|-----------|
| High-gain transducer gain, transient, 2.44 GHz (dB)| 8 or more     | 17.89    | 17.25    | ff_hot    |
| High-gain transducer gain, band (dB)               | 8 or more     | 17.87    | 17.21    | ff_hot    |
| Gain step, band (dB)                               | 8 to 12       | 9.86 to 9.96 | 9.74 to 10.00 | corners |
| Gain step, 30 mismatch seeds (dB)                  | 8 to 12       |          | 9.32 to 10.87 | tt    |
| S11, high gain (dB)                                | -8 or less    | -16.6    | -15.2    | ff_hot    |
| S11, low gain (dB)                                 | -8 or less    | -16.4    | -14.5    | ff_cold   |
| Noise figure, high gain (dB)                       | 4.5 or less   | 1.74     | 2.21     | ss_hot    |
| Least mu, 0.1 to 10 GHz, high gain                 | above 1       | 1.072    | 1.050    | ss_hot    |
| Least mu, 0.1 to 10 GHz, low gain                  | above 1       | 1.083    | 1.054    | ss_hot    |
| Bias start-up after VDD reaches 1.62 V (us)        | 2 or less     | 0.48     | 0.64     | ss_cold, 1 us ramp |
| Transformer G_T less G_Tmax, 2.44 GHz (dB)         | within 0.5    | 0.00     | -0.14    | ss_hot    |
| Supply power, either range (mW)                    | 16 or less    | 11.14    |          | tt only   |
| High-gain peak frequency (GHz)                     | in the band   | 2.437    |          | tt only   |
| Model gain less transistor gain, 2.44 GHz (dB)     | within 1      | -0.02    | -0.07    | ff_hot    |
| Model gain less transistor gain, 2.40 and 2.4835 GHz (dB) | within 1 | -0.02 | -0.07 | ff_hot |
| Model S11 less transistor S11, 2.40 and 2.4835 GHz (dB) | within 2 | -1.21 | -1.70 | ff_cold |
| Model IIP3 less transistor IIP3, high gain (dB)    | within 1      | +1.67    |          | tt only, missed |
| High-gain IIP3, two tones, extracted transistors (dBm) | -10 or more | -4.07  |          | tt only   |
| Core area (um2)                                    |               | 42434    |          | drawn     |

Every row of the specification is met at every corner and seed. One own
row is missed: the model's IIP3 reads 1.67 dB above the transistors' against
1 dB, after three recorded attempts ("LNA design notes", note 23), and
stands in `signoff/pending`, so the run ends SIGNOFF OPEN. The noise figure
includes the noise of the mixer load's own resistors. The datasheet
(section 4, from `make characteristics`) gives every figure as Min, Typ and
Max over the five corners, with S12, the output return loss, the low-gain
noise figure and the GSEL levels and switching times. The crossings record
`doc/crossings.rst` (`make crossings`) was made before the RFIN package and
the redrawn returns, and was not run again.

The coils were retuned for the extracted core, so the schematic alone (no
wiring capacitance) is no longer matched. The table below compares the two
at tt. The schematic column was made by `signoff sim signoff/lna.toml BENCH
--schematic --corner tt --samples 0` for the benches ac, noise and
stability. The function bench stopped on the schematic with "Timestep too
small" at the 3.5 us GSEL edge, and the power bench probes the extracted
core's flat net names, so neither is in the schematic column.

| Figure at tt                      | Schematic | Extracted |
|-----------------------------------|-----------|-----------|
| High-gain gain, band (dB)         | 17.75     | 17.87     |
| Gain step, band (dB)              | 10.30 to 10.39 | 9.86 to 9.96 |
| S11, high gain (dB)               | -11.6     | -16.6     |
| S11, low gain (dB)                | -8.9      | -16.4     |
| High-gain peak (GHz)              | 2.577     | 2.437     |
| Noise figure, high gain (dB)      | 1.69      | 1.74      |
| Least mu, high gain               | 1.085     | 1.072     |
| Least mu, low gain                | 1.132     | 1.083     |

The plot below shows the transducer gain and S11 of both ranges from 1 to
4 GHz. It was made by `make plots` (the sweep bench at tt, extracted core,
drawn by `doc/plots.py`). The band is shaded.

![Gain and S11 at tt](doc/gain_tt.png)

The drawn core is shown below (`make layout-plot`, from the GDS that
`layout/lna_core.tcl` writes). It passes DRC and LVS in `signoff run
signoff/lna_core.toml`.

![Layout of lna_core](doc/layout.png)

The core's own sign-off, `signoff run signoff/lna_core.toml`, holds the
drawn core alone: DRC, LVS, extraction, its planted fault and the high-gain
gain row on the extracted core at the five corners (worst 17.21 dB at
ff_hot, the figure of the table above). Everything outside the core is a
model there: the coils and transformer, and the decoupling as 94.8 pF bare
beside 6.31 ohm in series with 94.8 pF (`benches/decap_lumped.spice`), whose
impedance is within 2 % of the kit devices' from 10 MHz to 2.5 GHz at tt
(`tests/test_decap_lumped.py`). Open items are listed in `signoff/pending`,
which CI prints.

The Verilog-A model of the core (`model/lna.va`, datasheet section 7) is
fitted at each corner and seed by the model bench from the extracted core's
admittances, drain noise and transfer curve, and the whole LNA is then
simulated with the model and with the transistors. Its high-gain gain is
within 0.07 dB of the transistors at every corner at 2.40, 2.44 and
2.4835 GHz (rows model_gain, model_gain_2p40 and model_gain_2p4835), and
its S11 within 1.7 dB at the band edges. The model is fitted at 2.44 GHz. The
planted fault `degen_to_vdd` returns the degeneration coil of the top cell
to VDD, which the core's block benches cannot see, and moves the row by
54 dB. The stretch row iip3_hg is the two-tone IIP3 of the transistors of the
extracted core at tt (-4.07 dBm in CI); the iip3 bench also prints the
model's IIP3 and its error, +1.67 dB. `make iip3` records the IIP3 and P1dB
of both ranges on the extracted core in `doc/iip3.rst`.

## 3. Assumptions

The figures in section 2 hold under the assumptions below, which a user of
the IP must meet or re-check. They are listed as the benches model them.

| Item                  | Model in the benches                                                        |
|-----------------------|-----------------------------------------------------------------------------|
| Gate coil L_g         | lumped 7.9 nH with a series resistor for a Q of 15 at 2.44 GHz (8.07 ohm)   |
| Degeneration coil L_s | lumped 0.35 nH with a Q of 10 at 2.44 GHz (0.54 ohm)                        |
| Transformer           | two coupled lumped coils, Q of 10 at 2.44 GHz each, k = 0.75, no substrate  |
| RFIN package          | one bond wire, 1 nH and 0.2 ohm, then 35 fF of pad to the die's VSS         |
| RFIN ESD              | kit diodes RFIN to VDD and VSS to RFIN, 50 um2 each (about 100 fF at tt)     |
| VDD package           | one bond wire, 1 nH and 0.2 ohm                                             |
| VSS package           | two down-bonds of 0.5 nH and 0.1 ohm in parallel (0.25 nH, 0.05 ohm)        |
| Source route          | 0.1 nH from M1's source to L_s (150 um of wide metal, not extracted)        |
| M1 gate resistance    | 3.3 ohm at GIN: R_sheet W_f / (12 n L) + R_licon / (2 n), both ends contacted |
| M1 source contacts    | 0.4 ohm (14 licons on each of 33 strips), estimated, not in the netlist     |
| Mixer load            | 200 ohm differential with 0.1 pF, kit resistors and MIM capacitors          |
| Input level           | -40 dBm available from 50 ohm in the function bench (small signal)          |
| Resistor, capacitor   | high at the slow corners, low at the fast corners, typical at tt            |

The input is tuned to the 1 nH RFIN bond. The high-gain peak moves by
-51 MHz per nH of bond at tt: 2.464 GHz at 0.5 nH, 2.437 GHz at 1 nH and
2.413 GHz at 1.5 nH, with S11 at -17.1, -16.6 and -13.3 dB. These come from
copies of the ac deck of `signoff sim signoff/lna.toml ac --corner tt`
(extracted core) with the bond changed, run under plain ngspice. From 0.5
to 1.5 nH the peak stays in the band; a bond outside that needs L_g
retuned.

The extraction of the core gives capacitance only, no series resistance or
inductance of the wiring; the gate resistance and source route above stand
in for the two that matter. Its parallel fingers are merged into devices with
`m` for the benches, which keeps every net and capacitor ("LNA design notes",
note 15). The coils, transformer and decoupling are not
drawn: their layout, Q and coupling to the core are the user's. Magic's RC extraction of the same layout
at tt (`make rc`, `doc/rc.rst`) gives 0.40 dB less gain and 0.54 dB more
noise figure, because of M1's gate network, bodies and cascode contacts;
the step, peak and supply current agree within 0.3 dB, 10 MHz and 2 %.

## 4. Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. They
netlist the leaf schematics with xschem, draw the core with Magic, make a
Python environment in `build/venv` (numpy, scikit-rf, pytest, matplotlib)
and run the job:

    make typical     # whole LNA at the typical corner, extracted core: gain, step, S11, NF and power
    make test        # the tests of the transformer tool, the measurements and the Makefile

`make help` lists every target. The ones below are the main ones.

| Target            | What it does                                                                  |
|-------------------|-------------------------------------------------------------------------------|
| `make layout`     | draws the core with `layout/lna_core.tcl` into `build/layout/` (MAG and GDS)  |
| `make pex`        | the core's extracted netlist for the benches: `signoff extract`, then `tools/merge_parallel.py` merges the parallel fingers into devices with `m` (`build/pex/`) |
| `make signoff`    | `signoff run` on both configurations, `signoff/lna.toml` and `signoff/lna_core.toml` |
| `make margins`    | saturation margin of every saturated device at the corners and crossings, written to `doc/margins.rst` |
| `make crossings`  | the short benches at the corner crossings, written to `doc/crossings.rst`     |
| `make model`      | compiles the Verilog-A core with OpenVAF into `build/model/lna.osdi`          |
| `make iip3`       | two-tone IIP3 and P1dB of both ranges on the extracted core at tt, written to `doc/iip3.rst` |
| `make rc`         | ac and noise at tt on Magic's RC extraction beside the C-only one, written to `doc/rc.rst` |
| `make mim`        | lone MIM units extracted against the kit's model ("LNA design notes")        |
| `make characteristics` | every bench at the five corners and the step over 30 seeds, written to `doc/characteristics.rst` |
| `make views`      | netlists the top schematic `xschem/lna.sch` and its testbench `xschem/lna_tb.sch` |
| `make plots`      | the plots of section 2 and of the datasheet                                   |
| `make layout-plot`| the layout PNG of section 2, with `PYTHON_EXE` naming a Python with KLayout's module |

`bash .ci/run` is what CI runs: the build, the tests, and `signoff run` on
each configuration in `signoff/`.

Required tools: ngspice, xschem, Magic, netgen, KLayout, OpenVAF, the SKY130 PDK in
`$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends SIGNOFF OPEN has every failing item on the pending list and is not
signed off.

## 5. Layout of the repository

The table below lists where each part is kept.

| Folder      | Contents                                                                  |
|-------------|---------------------------------------------------------------------------|
| `xschem/`   | leaf schematics; `gen_leaves.py` types out the stage, coil and decoupling sheets |
| `spice/`    | hand-written levels above the leaves: `lna_core`, `lna`                   |
| `model/`    | Verilog-A core `lna.va` and its top level `lna_model.spice`               |
| `layout/`   | Magic Tcl script that draws the core `lna_core` from the kit's generators |
| `tools/`    | margins, crossings, finger-merging and layout-plot scripts                |
| `benches/`  | ngspice testbenches, the mixer load and package fixtures, the transformer and model benches |
| `balun/`    | transformer tool: parameter extraction, G_Tmax, optimum source, load and C_t |
| `lnameas/`  | measurements used by the benches: start-up time, NF, tone gain, noise shares, two-tone intercept, the model's fit |
| `signoff/`  | sign-off configuration, the locked limits, the pending list               |
| `tests/`    | pytest cases, test inputs and planted faults                              |
| `doc/`      | datasheet, design review findings, design notes, margins, crossings and linearity records, plots |

The transformer tool prints the design values of the matching network:

    build/venv/bin/python -m balun design --freq 2.44e9
