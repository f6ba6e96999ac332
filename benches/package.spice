* ----------------------------------------------------------------------------
* package.spice   supply pin and bond wire of the package
* ----------------------------------------------------------------------------

.subckt package PIN DIE
rbond    PIN   bond  0.2
lbond    bond  DIE   1n
.ends package
