* ----------------------------------------------------------------------------
* package.spice   RF, supply and ground bond wires of the package
* ----------------------------------------------------------------------------

* VDD pin and its bond wire
.subckt package PIN DIE
rbond    PIN   bond  0.2
lbond    bond  DIE   1n
.ends package

* Ground: two down-bonds of 0.5 nH and 0.1 ohm from the die's VSS pads to the
* exposed paddle, 0.25 nH and 0.05 ohm in all. Mutual coupling between the
* two is left out.
.subckt package_ground DIE BOARD
rdown1   DIE    down1  0.1
ldown1   down1  BOARD  0.5n
rdown2   DIE    down2  0.1
ldown2   down2  BOARD  0.5n
.ends package_ground

* RFIN pin, its bond wire and the pad. The pad is a 60 um square of metal 5:
* 3600 um2 at 6.32 aF/um2 and 240 um at 38.85 aF/um of the kit's Magic tech
* is 32 fF, 35 fF with its via stack. Its ESD diodes are in the top cell.
.subckt package_rfin PIN DIE VSS
rbond    PIN   bond  0.2
lbond    bond  DIE   1n
cpad     DIE   VSS   35f
.ends package_rfin
