.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met and their fixes
.. ---------------------------------------------------------------------------

==================
LNA design notes
==================

Each note gives a failure met while the design was built, its cause and the
fix. Figures are from schematic simulations at the typical corner unless a
note says otherwise.

