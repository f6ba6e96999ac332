# ----------------------------------------------------------------------------
# mim_check.tcl   lone cap_mim_m3_1 units for the extraction check
# ----------------------------------------------------------------------------

# C_t's unit, C_d and the largest unit (the DC block's), each alone in a
# cell with its plates labelled: TOP on the metal4 top plate, BOT on the
# metal3 bottom plate where it runs out past the capm.
set units {mim_unit 8.95 mim_drain 9.5 mim_max 30}

file mkdir build/mim
foreach stale [glob -nocomplain build/mim/*.mag] {
    file delete $stale
}
cd build/mim

drc off
units microns
snap internal

foreach {name side} $units {
    load $name
    box values 0um 0um 0um 0um
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C1 {*}$params
    units microns

    # The generator puts the corner at the box: centre the unit instead
    select cell C1
    lassign [box values] x1 y1 x2 y2
    move to [expr {-($x2 - $x1) / 2.0}]um [expr {-($y2 - $y1) / 2.0}]um
    select clear

    # Generator outline of the unit, centred on the origin
    set half [expr {$side / 2.0}]
    box values [expr {-0.73 - 0.5}]um -0.5um [expr {-0.73 + 0.5}]um 0.5um
    paint metal4
    label TOP c metal4
    port make 1
    box values [expr {$half + 0.4}]um -0.5um [expr {$half + 0.8}]um 0.5um
    paint metal3
    label BOT c metal3
    port make 2
}

# Magic's empty start-up cell has no name to be written under
cellname delete (UNNAMED)
writeall force
quit -noprompt
