.. ---------------------------------------------------------------------------
.. rc.rst   C-only and RC extraction at tt, written by tools/rc_record.py
.. ---------------------------------------------------------------------------

============================
RC extraction of the core
============================

1. Run
======

The core is signed off on Magic's C-only extraction with its fingers
merged. This record compares it with Magic's RC extraction of the same
layout (21638 resistors, fingers not merged) on the ac and noise benches
at tt, with the coils, transformer and decoupling as in sign-off. Both
are extracted. It was made by ``make rc``, which ran the commands below.

    signoff extract build/rc/lna.toml lna_core --to build/rc/extracted --out build/rc/extract
    signoff sim signoff/lna.toml ac noise --corner tt --samples 0 -j 2 --out build/rc/sim_c
    signoff sim build/rc/lna.toml noise --corner tt --samples 0 -j 1 --out build/rc/sim_rc_noise
    signoff sim build/rc/gate.toml noise --corner tt --samples 0 -j 1 --out build/rc/sim_gate_noise
    signoff sim build/rc/bodies.toml noise --corner tt --samples 0 -j 1 --out build/rc/sim_bodies_noise
    signoff sim build/rc/cascode.toml noise --corner tt --samples 0 -j 1 --out build/rc/sim_cascode_noise
    signoff sim build/rc/lna.toml ac --corner tt --samples 0 -j 1 --out build/rc/sim_rc_ac
    signoff sim build/rc/gate.toml ac --corner tt --samples 0 -j 1 --out build/rc/sim_gate_ac
    signoff sim build/rc/bodies.toml ac --corner tt --samples 0 -j 1 --out build/rc/sim_bodies_ac
    signoff sim build/rc/cascode.toml ac --corner tt --samples 0 -j 1 --out build/rc/sim_cascode_ac
    signoff sim build/rc/drain.toml ac --corner tt --samples 0 -j 1 --out build/rc/sim_drain_ac

The RC runs leave out the gate resistor of ``spice/lna.spice``, because
the RC netlist carries M1's gate resistance itself. Their ac deck factors
the ac analyses with KLU and its start-up transient with Sparse, which
takes fewer steps there. The noise deck keeps Sparse, as KLU breaks
``.noise``. The RC runs, one bench each and two at a time, took
48.5 min of wall time.

2. Results
==========

The table gives each figure of both extractions, the difference (RC less
C-only) and the agreement that the RC run is held to.

===================================== ==== ======== ======== ========== ========= ======
Figure                                Unit   C-only       RC Difference Agreement Within
===================================== ==== ======== ======== ========== ========= ======
High-gain gain, band, least           dB      17.87    17.48      -0.40       0.3 no
Gain step, band, least                dB       9.86     9.88      +0.02       0.3 yes
Gain step, band, most                 dB       9.96     9.97      +0.01       0.3 yes
S11, high gain, band, most            dB     -16.56   -13.85      +2.72
S11, low gain, band, most             dB     -16.41   -14.94      +1.47
High-gain peak                        GHz     2.437    2.429     -8 MHz    10 MHz yes
Noise figure, high gain, band, most   dB       1.74     2.28      +0.54       0.3 no
Supply current, high gain             mA       5.81     5.86    +0.82 %       2 % yes
Supply current, low gain              mA       6.19     6.22    +0.54 %       2 % yes
===================================== ==== ======== ======== ========== ========= ======

The figures below differ by more than their agreement. "LNA design
notes", note 24, gives the cause.

* High-gain gain, band, least
* Noise figure, high gain, band, most

3. Resistances
==============

The C-only extraction holds each net as one node. The RC netlist has the
resistances below between the named groups of pins, each group taken as
one node.

================================================ =========== =========
Path                                             Net               ohm
================================================ =========== =========
M1's gate, DC block plates to M1's gate pins     xstage_gate     8.024
M1's body, VSS pin to M1's body pins             VSS            44.648
M1's source, SRC pin to M1's source pins         SRC             1.163
Cascode node, M1's drains to the load fingers    xstage_casc     2.501
Cascode node, M1's drains to the dump fingers    xstage_casc     2.071
================================================ =========== =========

4. Effect of each net
=====================

Each RC run below joins the nodes of one group of nets of the RC netlist
into one, so that their resistors drop out. The gate run also puts the
3.3 ohm estimate of ``spice/lna.spice`` back, and the body run ties every
NMOS body to the VSS pin's node in place of the substrate network. The
table gives each run's figures less those of the RC run of section 2.

===================================== ======== =============== =============== =============== ===============
Figure                                      RC Gate at 3.3 ohm   Bodies at VSS    Cascode node DRN and outputs
===================================== ======== =============== =============== =============== ===============
High-gain gain, band, least              17.48           +0.19           +0.26           +0.38           +0.04
Gain step, band, least                    9.88           +0.02           +0.02           +0.16           -0.01
Gain step, band, most                     9.97           +0.02           +0.01           +0.16           -0.01
S11, high gain, band, most              -13.85           +1.06           -1.03           -0.20           -0.02
S11, low gain, band, most               -14.94           +0.72           -0.10           +0.82           +0.00
High-gain peak                           2.429         -15 MHz         +16 MHz         +16 MHz          +0 MHz
Noise figure, high gain, band, most       2.28           -0.15           -0.13           -0.04
Supply current, high gain                 5.86         +0.00 %         +0.10 %         +0.98 %         +0.02 %
Supply current, low gain                  6.22         +0.00 %         +0.15 %         +0.77 %         +0.00 %
===================================== ======== =============== =============== =============== ===============
