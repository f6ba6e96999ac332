# ----------------------------------------------------------------------------
# lna_core.tcl   Magic script that draws the LNA core
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing primitives
# ============================================================================

# Snap to the 5 nm internal grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
               [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Levels, their cuts and the least drawn cut
set metals {locali metal1 metal2 metal3 metal4}
set cuts   {viali  via1   via2   via3}
set least  {0.17   0.26   0.28   0.32}

# Via stack from one level to another. Cuts are set in by 0.08 um, which
# covers every extra enclosure rule of the kit.
proc stack {from to x1 y1 x2 y2 {inset 0.08}} {
    global metals cuts least
    set low  [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals $level] $x1 $y1 $x2 $y2
    }
    set cx1 [expr {min($x1, $x2) + $inset}]
    set cx2 [expr {max($x1, $x2) - $inset}]
    set cy1 [expr {min($y1, $y2) + $inset}]
    set cy2 [expr {max($y1, $y2) - $inset}]
    for {set level $low} {$level < $high} {incr level} {
        set size [lindex $least $level]
        if {$cx2 - $cx1 < $size - 0.001 || $cy2 - $cy1 < $size - 0.001} {
            error "[lindex $cuts $level] at $x1 $y1 $x2 $y2 is under $size um"
        }
        rect [lindex $cuts $level] $cx1 $cy1 $cx2 $cy2
    }
}

# ---- cells and ports ---------------------------------------------------------

proc open_cell {name} {
    global port_count current
    load $name
    set port_count 0
    set current $name
    box values 0um 0um 0um 0um
}

# Ports are kept by cell, so that the core can route to its leaves' pins
proc pin {name layer x1 y1 x2 y2} {
    global port_count current pins
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_count]
    dict set pins $current $name [list $layer $x1 $y1 $x2 $y2]
}

# ============================================================================
# Kit devices
# ============================================================================

proc device_params {device args} {
    set params [sky130::${device}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

# Every generator used here draws its device centred on the cell origin, so
# the instance is moved until its bounding box is centred on x, y.
proc place {name device params x y {turn 0}} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$params
    units microns
    select cell $name
    if {$turn != 0} {
        clockwise $turn
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    move to [grid [expr {$x - ($x2 - $x1) / 2.0}]]um [grid [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
}

# ---- MOS fingers -------------------------------------------------------------

# Generator finger pitch with shared diffusion contacts
proc pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

proc strip_x {x length fingers index} {
    return [expr {$x + ($index - $fingers / 2.0) * [pitch $length]}]
}

proc gate_x {x length fingers index} {
    return [expr {$x + ($index + 0.5 - $fingers / 2.0) * [pitch $length]}]
}

# The generator contacts gates under 0.26 um at alternate ends, odd fingers
# at the top (side 1) and even fingers at the bottom (side -1). Longer
# gates are contacted at both ends.
proc contacted {length finger side} {
    if {$length >= 0.26} {
        return 1
    }
    return [expr {$finger % 2 == ($side > 0 ? 1 : 0)}]
}

# Gate contacts of a pfet sit 0.045 um further out
proc pad_shift {device} {
    return [expr {[string match *pfet* $device] ? 0.045 : 0.0}]
}

# Poly bar and metal1 bar over one end of fingers first to last. The metal1
# bar reaches out to half the width plus reach, and its x span is returned.
proc gate_bar {device x y width length fingers first last side reach} {
    set half  [expr {$width / 2.0}]
    set shift [pad_shift $device]
    set edge  [expr {max($length / 2.0, 0.145)}]
    rect poly [expr {[gate_x $x $length $fingers $first] - $length / 2.0}] [expr {$y + $side * ($half + 0.11)}] \
              [expr {[gate_x $x $length $fingers $last] + $length / 2.0}] [expr {$y + $side * ($half + $shift + 0.44)}]
    set pads {}
    for {set finger $first} {$finger <= $last} {incr finger} {
        if {[contacted $length $finger $side]} {
            lappend pads $finger
        }
    }
    set left  [expr {[gate_x $x $length $fingers [lindex $pads 0]] - $edge}]
    set right [expr {[gate_x $x $length $fingers [lindex $pads end]] + $edge}]
    rect metal1 $left [expr {$y + $side * ($half + $shift + 0.16)}] $right [expr {$y + $side * ($half + $reach)}]
    return [list $left $right]
}

# Poly contacts on the fingers that the generator left uncontacted at this
# end, on the poly bar of gate_bar. The li runs as one bar because pads at
# the finger pitch would break the li spacing rule.
proc gate_contacts {device x y width length fingers first last side} {
    set half  [expr {$width / 2.0 + [pad_shift $device]}]
    set low   [expr {$y + min($side * ($half + 0.19), $side * ($half + 0.36))}]
    set high  [expr {$low + 0.17}]
    set left  [expr {[gate_x $x $length $fingers $first] - 0.165}]
    set right [expr {[gate_x $x $length $fingers $last] + 0.165}]
    rect locali $left $low $right $high
    rect metal1 [expr {$left + 0.02}] [expr {$low - 0.03}] [expr {$right - 0.02}] [expr {$high + 0.03}]
    for {set finger $first} {$finger <= $last} {incr finger} {
        if {![contacted $length $finger $side]} {
            set center [gate_x $x $length $fingers $finger]
            rect poly     [expr {$center - 0.165}] [expr {$low - 0.08}] [expr {$center + 0.165}] [expr {$high + 0.08}]
            rect polycont [expr {$center - 0.085}] $low [expr {$center + 0.085}] $high
            rect viali    [expr {$center - 0.085}] $low [expr {$center + 0.085}] $high
        }
    }
}

# Band from y1 to y2 over some strips, via1 on each, metal2 up to top
proc band {x length fingers strips y1 y2 top} {
    set first [strip_x $x $length $fingers [lindex $strips 0]]
    set last  [strip_x $x $length $fingers [lindex $strips end]]
    foreach strip $strips {
        set center [strip_x $x $length $fingers $strip]
        rect metal1 [expr {$center - 0.13}] [expr {$y1 + 0.06}] [expr {$center + 0.13}] [expr {$y2 - 0.06}]
        rect via1   [expr {$center - 0.13}] [expr {$y1 + 0.1}]  [expr {$center + 0.13}] [expr {$y2 - 0.1}]
    }
    stack metal2 $top [expr {$first - 0.2}] $y1 [expr {$last + 0.2}] $y2
}

# Dummy strips and gate contacts in one metal1 sheet
proc dummy_short {device x y width length fingers} {
    set reach [expr {$width / 2.0 + [pad_shift $device] + 0.39}]
    rect metal1 [expr {[strip_x $x $length $fingers 0] - 0.115}] [expr {$y - $reach}] \
                [expr {[strip_x $x $length $fingers $fingers] + 0.115}] [expr {$y + $reach}]
}

# Row of fingers with a dummy at each end and one ring of taps round them
# all, in an n-well for a pfet. Returns the ring's centre line.
proc fet_row {name device x y width length fingers dummy_fingers} {
    set params [device_params $device w $width l $length nf $fingers guard 0]
    place $name $device $params $x $y

    # Dummies, their diffusion 0.31 um from the row's
    set end    [expr {$fingers / 2.0 * [pitch $length]}]
    set offset [expr {$end + 0.6 + $dummy_fingers / 2.0 * [pitch $length]}]
    set params [device_params $device w $width l $length nf $dummy_fingers guard 0]
    foreach side {-1 1} suffix {L R} {
        set center [expr {$x + $side * $offset}]
        place ${name}_DUMMY$suffix $device $params $center $y
        dummy_short $device $center $y $width $length $dummy_fingers
    }

    # Ring where the generator would draw its guard ring
    set ring_x [expr {$offset + $dummy_fingers / 2.0 * [pitch $length] + 0.57}]
    set ring_y [expr {$width / 2.0 + [pad_shift $device] + 0.785}]
    set ring   [list [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}]]
    ring {*}$ring {left right} [string match *pfet* $device]

    # Dummies to the ring's ties
    set reach [expr {$width / 2.0 + [pad_shift $device] + 0.39}]
    rect metal1 [expr {$x - $ring_x}] [expr {$y - $reach}] [expr {$x - $offset}] [expr {$y + $reach}]
    rect metal1 [expr {$x + $offset}] [expr {$y - $reach}] [expr {$x + $ring_x}] [expr {$y + $reach}]
    return $ring
}

# Tap ring on a centre line, drawn by the kit's own routines: p-taps, or
# n-taps with an n-well over the whole ring. Metal1 ties run along the
# listed sides. The kit's routines read the box in internal units.
proc ring {x1 y1 x2 y2 sides {well 0}} {
    area $x1 $y1 $x2 $y2
    units internal
    if {$well} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    units microns
    ring_ties $x1 $y1 $x2 $y2 $sides
}

# Metal1 ties along the listed sides of a ring's centre line
proc ring_ties {x1 y1 x2 y2 sides} {
    foreach side $sides {
        switch $side {
            left   { lassign [list $x1 $y1 $x1 $y2] lx1 ly1 lx2 ly2 }
            right  { lassign [list $x2 $y1 $x2 $y2] lx1 ly1 lx2 ly2 }
            bottom { lassign [list $x1 $y1 $x2 $y1] lx1 ly1 lx2 ly2 }
            top    { lassign [list $x1 $y2 $x2 $y2] lx1 ly1 lx2 ly2 }
        }
        if {$lx1 == $lx2} {
            rect viali  [expr {$lx1 - 0.085}] [expr {$ly1 + 0.35}] [expr {$lx1 + 0.085}] [expr {$ly2 - 0.35}]
            rect metal1 [expr {$lx1 - 0.2}]   [expr {$ly1 + 0.29}] [expr {$lx1 + 0.2}]   [expr {$ly2 - 0.29}]
        } else {
            rect viali  [expr {$lx1 + 0.35}] [expr {$ly1 - 0.085}] [expr {$lx2 - 0.35}] [expr {$ly1 + 0.085}]
            rect metal1 [expr {$lx1 + 0.29}] [expr {$ly1 - 0.2}]   [expr {$lx2 - 0.29}] [expr {$ly1 + 0.2}]
        }
    }
}

# ---- cap_mim_m3_1 --------------------------------------------------------------

# Generator outline of a square unit, unturned, relative to its centre
proc mim_outline {side part} {
    set half [expr {$side / 2.0}]
    switch $part {
        capm   { return [list [expr {-$half - 0.73}]  [expr {-$half}]         [expr {$half - 0.73}]  $half] }
        bottom { return [list [expr {-$half - 0.93}]  [expr {-$half - 0.2}]   [expr {$half + 0.93}]  [expr {$half + 0.2}]] }
        top    { return [list [expr {-$half - 0.535}] [expr {-$half + 0.195}] [expr {$half - 0.925}] [expr {$half - 0.195}]] }
        strip  { return [list [expr {$half + 0.43}]   [expr {-$half - 0.14}]  [expr {$half + 0.91}]  [expr {$half + 0.14}]] }
    }
}

# Outline placed at x, y and turned by 0 or 180 degrees
proc mim_at {side part x y {turn 0}} {
    lassign [mim_outline $side $part] x1 y1 x2 y2
    if {$turn == 180} {
        lassign [list [expr {-$x2}] [expr {-$y2}] [expr {-$x1}] [expr {-$y1}]] x1 y1 x2 y2
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc mim {name side x y {turn 0}} {
    set params [device_params sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    place $name sky130_fd_pr__cap_mim_m3_1 $params $x $y $turn
}

# ============================================================================
# lna_stage
# ============================================================================

proc lna_stage {} {
    # sizes
    set device        sky130_fd_pr__nfet_01v8
    set finger_width  5
    set gate_length   0.15
    set input_fingers 64
    set unit_fingers  6
    set dummy_fingers 2
    set block_side    30
    set drain_side    9.5
    set bias_length   20

    # Load (L) and dump (D) units, mirrored about the row's centre
    set order {D D L D D D L D D L D D L D D L D D D L D D}

    open_cell lna_stage
    set half         [expr {$finger_width / 2.0}]
    set units        [llength $order]
    set row_fingers  [expr {$units * $unit_fingers}]
    set finger_pitch [pitch $gate_length]

    # ---- floor plan ----------------------------------------------------------

    # Columns: the row is centred and M1 sits at its left end, so that SRC
    # leaves the cell a few um from M1.
    set dummy_span [expr {0.6 + $dummy_fingers * $finger_pitch + 0.57}]
    set row_half   [expr {$row_fingers / 2.0 * $finger_pitch}]
    set input_half [expr {$input_fingers / 2.0 * $finger_pitch}]
    set center     [expr {$row_half + $dummy_span + 0.4}]
    set strap      [expr {$input_half + $dummy_span + 0.6}]
    set input_x    [expr {$strap + 1.0}]
    set block_x    [expr {$block_side / 2.0 + 1.2}]
    set row_ring   [expr {$center + $row_half + $dummy_span}]
    set bias_x     [expr {$center + $block_x + $block_side / 2.0 + 2.2}]
    set edge       [expr {max($row_ring + 2.6, $bias_x + 3.0)}]

    # Rows, bottom up: GIN bus, DC block, M1, cascode row, C_d
    set bus        3.0
    set block_y    [expr {$bus + 0.54 + $block_side / 2.0 + 0.14}]
    set block_top  [expr {$block_y + $block_side / 2.0}]
    set input_y    [expr {$block_top + 4.8}]
    set row_y      [expr {$input_y + 10.5}]
    set sheet_top  [expr {$row_y + $half + 3.1}]
    set drain_y    [expr {$sheet_top + 0.4 + $drain_side / 2.0 + 0.14}]
    set top        [expr {$drain_y + $drain_side / 2.0 + 0.6}]
    set bias_y     [expr {max($block_y, $bus + $bias_length / 2.0 + 3.0)}]

    # ---- DC block CB1, CB2 ---------------------------------------------------

    set blocks {}
    foreach name {CB1 CB2} side {-1 1} {
        set x [expr {$center + $side * $block_x}]
        mim $name $block_side $x $block_y
        lappend blocks $x
    }

    # GIN bus on the bottom edge
    foreach x $blocks {
        lassign [mim_at $block_side top $x $block_y] x1 y1 x2 y2
        rect metal4 $x1 0 $x2 [expr {$y1 + 0.2}]
    }
    set left  [lindex [mim_at $block_side top [lindex $blocks 0] $block_y] 0]
    set right [lindex [mim_at $block_side top [lindex $blocks 1] $block_y] 2]
    rect metal4 $left 0 $right $bus
    pin GIN metal4 [expr {$center - 2.0}] 0 [expr {$center + 2.0}] $bus

    # GATE plates joined
    lassign [mim_at $block_side bottom [lindex $blocks 0] $block_y] - y1 x2 y2
    rect metal3 [expr {$x2 - 0.2}] $y1 [expr {$x2 + 1.0}] $y2

    # ---- input device M1 -----------------------------------------------------

    set ring [fet_row M1 $device $input_x $input_y $finger_width $gate_length $input_fingers $dummy_fingers]
    set sources {}
    set drains  {}
    for {set strip 0} {$strip <= $input_fingers} {incr strip} {
        if {$strip % 2 == 0} {
            lappend sources $strip
        } else {
            lappend drains $strip
        }
    }

    # The bands stop 0.4 um short of the finger ends, which takes about
    # 1.6 fF off the gate-drain and gate-source wiring capacitance.
    set reach [expr {$half - 0.4}]
    band $input_x $gate_length $input_fingers $sources [expr {$input_y - $reach}] [expr {$input_y - 0.25}] metal4
    band $input_x $gate_length $input_fingers $drains  [expr {$input_y + 0.25}] [expr {$input_y + $reach}] metal4

    # Gate contacted at both ends of every finger
    foreach side {-1 1} {
        set last [expr {$input_fingers - 1}]
        lassign [gate_bar $device $input_x $input_y $finger_width $gate_length $input_fingers 0 $last $side 2.1] x1 x2
        gate_contacts $device $input_x $input_y $finger_width $gate_length $input_fingers 0 $last $side
        set y1 [expr {$input_y + $side * ($half + 0.9)}]
        set y2 [expr {$input_y + $side * ($half + 2.1)}]
        stack metal1 metal3 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
        rect metal3 [expr {$input_x - $strap - 1.0}] $y1 [expr {$input_x + $strap + 1.0}] $y2
    }

    # Straps joining the rails
    foreach side {-1 1} {
        set x [expr {$input_x + $side * $strap}]
        rect metal3 [expr {$x - 1.0}] [expr {$input_y - $half - 2.1}] [expr {$x + 1.0}] [expr {$input_y + $half + 2.1}]
    }

    # GATE rail down to the plates
    rect metal3 [expr {$input_x - $strap - 1.0}] $block_top [expr {$input_x + $strap + 1.0}] [expr {$input_y - $half - 0.9}]

    # SRC out to the left edge
    set src_bottom [expr {$block_top + 0.6}]
    rect metal4 0 $src_bottom [expr {$input_x - $input_half}] [expr {$input_y - 0.25}]
    pin SRC metal4 0 $src_bottom 1.0 [expr {$input_y - 0.25}]

    # ---- cascode row ---------------------------------------------------------

    set row [fet_row MC $device $center $row_y $finger_width $gate_length $row_fingers $dummy_fingers]
    set sources {}
    set loads   {}
    set dumps   {}
    for {set strip 0} {$strip <= $row_fingers} {incr strip 2} {
        lappend sources $strip
    }
    for {set unit 0} {$unit < $units} {incr unit} {
        set base [expr {$unit * $unit_fingers}]
        for {set strip 1} {$strip < $unit_fingers} {incr strip 2} {
            if {[lindex $order $unit] eq "L"} {
                lappend loads [expr {$base + $strip}]
            } else {
                lappend dumps [expr {$base + $strip}]
            }
        }
    }

    # CASC, VDD and DRN bands, VDD shielding DRN from CASC
    band $center $gate_length $row_fingers $sources [expr {$row_y - $half}] [expr {$row_y - 1.0}] metal4
    band $center $gate_length $row_fingers $dumps   [expr {$row_y - 0.5}]   [expr {$row_y + 0.8}] metal3
    band $center $gate_length $row_fingers $loads   [expr {$row_y + 1.3}]   [expr {$row_y + $half}] metal4

    # CASC leaves M1 sideways past the right strap, so that no CASC metal
    # lies over the gate rail, then rises into a metal4 sheet under the row.
    set row_left  [expr {$center - $row_half - 0.2}]
    set row_right [expr {$center + $row_half + 0.2}]
    set riser     [expr {$input_x + $strap + 1.5}]
    rect metal4 $input_x [expr {$input_y + 0.25}] [expr {$riser + 4.0}] [expr {$input_y + $reach}]
    rect metal4 $riser [expr {$input_y + 0.25}] [expr {$riser + 4.0}] [expr {$row_y - 1.0}]
    rect metal4 $row_left [expr {$input_y + $half + 3.0}] $row_right [expr {$row_y - 1.0}]

    # Cascode gates on both sides, VSTEER inner bus, VCAS outer bus
    set buses     {VSTEER {1.1 1.7} VCAS {2.0 2.6}}
    set verticals [list VSTEER [expr {$row_ring - 0.4}] VCAS [expr {$row_ring + 0.8}]]
    for {set unit 0} {$unit < $units} {incr unit} {
        set first  [expr {$unit * $unit_fingers}]
        set last   [expr {$first + $unit_fingers - 1}]
        set middle [strip_x $center $gate_length $row_fingers [expr {$first + $unit_fingers / 2}]]
        set net    [expr {[lindex $order $unit] eq "L" ? "VCAS" : "VSTEER"}]
        lassign [dict get $buses $net] near far
        foreach side {-1 1} {
            gate_bar $device $center $row_y $finger_width $gate_length $row_fingers $first $last $side 0.39
            rect metal1 [expr {$middle - 0.25}] [expr {$row_y + $side * ($half + 0.16)}] \
                        [expr {$middle + 0.25}] [expr {$row_y + $side * ($half + $far)}]
            rect via1   [expr {$middle - 0.17}] [expr {$row_y + $side * ($half + $near + 0.08)}] \
                        [expr {$middle + 0.17}] [expr {$row_y + $side * ($half + $far - 0.08)}]
        }
    }
    foreach net {VSTEER VCAS} {
        lassign [dict get $buses $net] near far
        set x [dict get $verticals $net]
        foreach side {-1 1} {
            set y1 [expr {$row_y + $side * ($half + $near)}]
            set y2 [expr {$row_y + $side * ($half + $far)}]
            rect metal2 $row_left $y1 [expr {$x + 0.8}] $y2
            stack metal2 metal3 $x $y1 [expr {$x + 0.8}] $y2
        }
        pin $net metal3 $x [expr {$row_y - $half - $far}] [expr {$x + 0.8}] [expr {$row_y + $half + $far}]
    }

    # ---- DRN, VDD and C_d ----------------------------------------------------

    # DRN sheet over the upper buses, up through C_d's top plate
    rect metal4 $row_left [expr {$row_y + 1.3}] $row_right $sheet_top
    mim CD $drain_side $center $drain_y
    lassign [mim_at $drain_side top $center $drain_y] x1 y1 x2 y2
    rect metal4 $x1 [expr {$sheet_top - 0.2}] $x2 $top
    pin DRN metal4 $x1 [expr {$top - 1.0}] $x2 $top

    # VDD up the left edge to C_d's bottom plate
    lassign [mim_at $drain_side bottom $center $drain_y] x1 y1 x2 y2
    set supply [expr {$row_left - 1.9}]
    rect metal3 $supply [expr {$row_y - 0.5}] [expr {$row_left + 1.0}] [expr {$row_y + 0.8}]
    rect metal3 $supply [expr {$row_y - 0.5}] [expr {$supply + 1.7}] $top
    rect metal3 $supply $y1 [expr {$x1 + 0.2}] $y2
    pin VDD metal3 $supply [expr {$top - 1.0}] [expr {$supply + 1.7}] $top

    # ---- gate bias RB --------------------------------------------------------

    set params  [device_params sky130_fd_pr__res_high_po_0p35 l $bias_length]
    set contact [expr {$bias_length / 2.0}]
    set upper   [expr {$bias_y + $contact}]
    set lower   [expr {$bias_y - $contact}]
    place RB sky130_fd_pr__res_high_po_0p35 $params $bias_x $bias_y

    # GATE end to CB2's plate
    stack metal1 metal3 [expr {$bias_x - 0.25}] [expr {$upper + 0.1}] [expr {$bias_x + 0.25}] [expr {$upper + 1.9}]
    rect metal3 [expr {$center + $block_x + $block_side / 2.0}] [expr {$upper + 0.1}] \
                [expr {$bias_x + 0.25}] [expr {$upper + 1.9}]

    # VBN end to the right edge
    stack metal1 metal2 [expr {$bias_x - 0.25}] [expr {$lower - 1.9}] [expr {$bias_x + 0.25}] [expr {$lower - 0.1}]
    rect metal2 [expr {$bias_x - 0.25}] [expr {$lower - 1.9}] $edge [expr {$lower - 0.1}]
    pin VBN metal2 [expr {$edge - 1.0}] [expr {$lower - 1.9}] $edge [expr {$lower - 0.1}]

    # ---- VSS -----------------------------------------------------------------

    # A current that crosses a ring's li is seen by neither LVS nor the
    # C-only extraction. Each tied side of a ring reaches the trunk in metal.

    # M1's ring to the row's left dummy, and its right side to the trunk
    set ring_left [lindex $ring 0]
    rect metal1 [expr {$ring_left - 0.2}] [expr {[lindex $ring 3] - 1.0}] \
                [expr {$ring_left + 0.2}] [expr {$row_y - $half}]
    rect metal1 [expr {[lindex $ring 2] - 0.2}] [expr {$input_y - 1.0}] $edge [expr {$input_y + 1.0}]

    # Row ring's left side over the top of the row to its right side. The
    # gate stubs cross the top and bottom sides, which keep li alone.
    lassign $row x1 - x2 y2
    set frame [expr {$row_y + $half + 3.25}]
    rect metal1 [expr {$x1 - 0.2}] $frame [expr {$x2 + 0.2}] [expr {$frame + 1.0}]
    rect metal1 [expr {$x1 - 0.2}] [expr {$y2 - 0.5}] [expr {$x1 + 0.6}] [expr {$frame + 1.0}]
    rect metal1 [expr {$x2 - 0.6}] [expr {$y2 - 0.5}] [expr {$x2 + 0.2}] [expr {$frame + 1.0}]

    # RB's own guard ring, tied on its right side
    set bias_ring [expr {$bias_x + 0.74}]
    rect viali  [expr {$bias_ring - 0.085}] [expr {$lower - 1.5}]  [expr {$bias_ring + 0.085}] [expr {$upper + 1.5}]
    rect metal1 [expr {$bias_ring - 0.2}]   [expr {$lower - 1.56}] [expr {$bias_ring + 0.2}]   [expr {$upper + 1.56}]

    # Trunk on the right edge
    set trunk [expr {$edge - 1.2}]
    rect metal1 $trunk $lower $edge [expr {$row_y + $half}]
    rect metal1 $bias_ring [expr {$bias_y - 1.0}] $edge [expr {$bias_y + 1.0}]
    rect metal1 [expr {[lindex $row 2] - 0.2}] [expr {$row_y - 1.0}] $edge [expr {$row_y + 1.0}]
    pin VSS metal1 $trunk [expr {$row_y - 1.0}] $edge [expr {$row_y + 1.0}]
}

# ============================================================================
# lna_tune
# ============================================================================

proc lna_tune {} {
    # sizes
    set side 8.95

    open_cell lna_tune
    set offset [expr {$side / 2.0 + 1.53}]
    set plate  [expr {$side / 2.0 + 0.2}]
    set near   [expr {$plate + 1.0}]
    set far    [expr {$plate + 2.5}]

    # C2 is C1 turned about the cell's centre, so that OUTP and OUTN each
    # see one top plate and one bottom plate through the same wiring.
    mim C1 $side -$offset 0
    mim C2 $side $offset 0 180
    lassign [mim_at $side bottom $offset 0 180] - - right -

    # OUTP bus above, OUTN bus below
    foreach x [list -$offset $offset] turn {0 180} net {OUTP OUTN} sign {1 -1} {
        lassign [mim_at $side top $x 0 $turn] x1 y1 x2 y2
        rect metal4 $x1 [expr {$sign * ($plate - 1.0)}] $x2 [expr {$sign * $far}]
        lassign [mim_at $side bottom [expr {-$x}] 0 [expr {180 - $turn}]] x1 y1 x2 y2
        rect metal3 $x1 [expr {-$sign * $plate}] $x2 [expr {$sign * $far}]
        stack metal3 metal4 $x1 [expr {$sign * $near}] $x2 [expr {$sign * $far}] 0.1
        rect metal4 -$right [expr {$sign * $near}] $right [expr {$sign * $far}]
        pin $net metal4 [expr {$right - 2.0}] [expr {$sign * $near}] $right [expr {$sign * $far}]
    }
}

# ============================================================================
# lna_steer, lna_bias and the core
# ============================================================================

# ---- lna_steer helpers -------------------------------------------------------

# Single-finger switch or buffer device, strips 0.22 um either side of x
proc steer_fet {name device x y width length} {
    set params [device_params $device w $width l $length nf 1 guard 0]
    place $name $device $params $x $y
}

# Left strip out to a vertical that runs down to a ring tie at tie_y. The
# stubs cover the whole strip to avoid a notch between strip and vertical.
proc steer_tie {x y width tie_y} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - 0.7}] [expr {$y - $half}] [expr {$x - 0.105}] [expr {$y + $half}]
    rect metal1 [expr {$x - 0.7}] $tie_y [expr {$x - 0.45}] [expr {$y + $half}]
}

# Right strip out to a vertical that rises onto a metal3 track
proc steer_drain {x y width track_low track_high} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x + 0.105}] [expr {$y - $half}] [expr {$x + 0.84}] [expr {$y + $half}]
    rect metal1 [expr {$x + 0.4}] [expr {$y - $half}] [expr {$x + 0.84}] $track_high
    stack metal1 metal3 [expr {$x + 0.4}] $track_low [expr {$x + 0.84}] $track_high
}

# Via1 with metal1 past it at both ends, as the via enclosure rule needs
proc steer_via {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.04}] $x2 [expr {$y2 + 0.04}]
    rect via1   $x1 $y1 $x2 $y2
}

# Metal1 over the corner where two tied sides of a ring meet
proc steer_corner {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
    rect metal1 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
}

# Gate pad on the track's side extended onto the track. The pad at the
# other end is lengthened by 0.1 um to meet the metal1 area rule.
proc steer_gate {device x y width track_low track_high} {
    set pad   [expr {$width / 2.0 + [pad_shift $device] + 0.16}]
    set outer [expr {$pad + 0.33}]
    if {$track_low > $y} {
        rect metal1 [expr {$x - 0.145}] [expr {$y + $pad}] [expr {$x + 0.145}] $track_high
        rect metal1 [expr {$x - 0.145}] [expr {$y - $outer}] [expr {$x + 0.145}] [expr {$y - $pad}]
    } else {
        rect metal1 [expr {$x - 0.145}] $track_low [expr {$x + 0.145}] [expr {$y - $pad}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + $pad}] [expr {$x + 0.145}] [expr {$y + $outer}]
    }
    stack metal1 metal3 [expr {$x - 0.22}] $track_low [expr {$x + 0.22}] $track_high
}

proc lna_steer {} {
    # sizes
    set nfet          sky130_fd_pr__nfet_01v8
    set pfet          sky130_fd_pr__pfet_01v8
    set switch_pfet   sky130_fd_pr__pfet_01v8_lvt
    set resistor      sky130_fd_pr__res_high_po_1p41
    set leg_width     4
    set leg_length    0.5
    set leg_resistor  32
    set switch_width  5
    set switch_length 0.35
    set switch_nf     2
    set buffer_length 0.15
    set cap_side      30

    open_cell lna_steer

    # ---- floor plan ----------------------------------------------------------

    # Replica legs run along the bottom edge from its left end, so that they
    # sit against the bias block's VCAS branch. The buffer and switches
    # follow on their right, CR1 lies over the legs and CS1 over the switches.
    set ring_bottom 0.5
    set ring_left   1.3
    set leg_y       [expr {$ring_bottom + $leg_width / 2.0 + 0.785}]
    set leg_top     [expr {$leg_y + $leg_width / 2.0 + 0.785}]
    set leg_x       [expr {$ring_left + 0.57 + [pitch $leg_length] / 2.0}]
    set pair_pitch  2.0
    set leg_span    [expr {$leg_resistor / 2.0 + 2.08}]
    set foot_x      [expr {$leg_x + $pair_pitch + 2.04 + $leg_span}]
    set foot_dy     1.2
    set leg_right   [expr {$foot_x + $leg_span + 0.7}]

    set logic_y     [expr {$ring_bottom + $switch_width / 2.0 + 0.045 + 0.785}]
    set logic_top   [expr {2.0 * $logic_y - $ring_bottom}]
    set nmos_left   [expr {$leg_right + 1.0}]
    set nmos_x      [expr {$nmos_left + 1.2}]
    set nmos_right  [expr {$nmos_x + 5.2}]
    set pmos_left   [expr {$nmos_right + 1.4}]
    set switch_x    [expr {$pmos_left + 0.57 + [pitch $switch_length]}]
    set pmos_x      [expr {$switch_x + 2.2}]
    set pmos_right  [expr {$pmos_x + 3.45}]

    # The plates clear the logic's metal3 by the 1.2 um MIM spacing rule
    set cap_x       [expr {$cap_side / 2.0 + 1.3}]
    set cap_y       [expr {$logic_top + 1.24 + $cap_side / 2.0}]
    set cap_pitch   [expr {$cap_side + 2.4}]
    set cap_top     [expr {$cap_y + $cap_side / 2.0 + 0.2}]
    set edge        [expr {$cap_x + $cap_pitch + $cap_side / 2.0 + 2.75}]

    # Metal3 tracks and the metal4 VSTEER line, lower and upper edges
    set iref_track      {1.43 1.93}
    set gsel_track      {2.3  2.8}
    set steer_line      {3.4  4.9}
    set supply_track    {3.3  5.3}
    set gsel_bar_track  {5.6  6.1}
    set high_gain_track {6.4  6.9}

    # ---- replica legs MS1, MS2, RS1, RS2 -------------------------------------

    set leg_params [device_params $nfet w $leg_width l $leg_length nf 1 guard 0]
    set res_params [device_params $resistor l $leg_resistor guard 0]
    foreach index {1 2} {
        set x [expr {$leg_x + ($index - 1) * $pair_pitch}]
        set y [expr {$leg_y + (3 - 2 * $index) * $foot_dy}]
        place MS$index $nfet $leg_params $x $leg_y
        place RS$index $resistor $res_params $foot_x $y 90
    }
    ring $ring_left $ring_bottom $leg_right $leg_top {left right top}
    steer_corner $ring_left $leg_top
    steer_corner $leg_right $leg_top

    # Diodes, gates and drains of both in one metal1 bar
    set pair_x [expr {$leg_x + $pair_pitch}]
    rect metal1 [expr {$leg_x - 0.23}] [expr {$leg_y + 2.16}] [expr {$pair_x + 0.51}] [expr {$leg_y + 2.39}]
    foreach x [list $leg_x $pair_x] {
        rect metal1 [expr {$x + 0.28}] [expr {$leg_y + 1.94}] [expr {$x + 0.51}] [expr {$leg_y + 2.39}]
        steer_via [expr {$x + 0.265}] [expr {$leg_y - 0.31}] [expr {$x + 0.525}] [expr {$leg_y + 0.31}]
    }

    # IREF riser from the drains' band down to the pin
    set iref_left  [expr {$leg_x + 0.2}]
    set iref_right [expr {$pair_x + 0.6}]
    set iref_top   [expr {$leg_top + 0.33}]
    stack metal2 metal3 $iref_left [expr {$leg_y - 0.35}] $iref_right [expr {$leg_y + 0.35}]
    rect metal3 $iref_left 0 $iref_right $iref_top
    pin IREF metal3 $iref_left 0 $iref_right 1.5

    # Sources to the resistors' inner heads
    set head [expr {$foot_x - $leg_resistor / 2.0 - 1.0}]
    foreach index {1 2} {
        set x [expr {$leg_x + ($index - 1) * $pair_pitch - 0.395}]
        set y [expr {$leg_y + (3 - 2 * $index) * $foot_dy}]
        steer_via [expr {$x - 0.13}] [expr {$y - 0.21}] [expr {$x + 0.13}] [expr {$y + 0.21}]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] $head [expr {$y + 0.25}]
        stack metal1 metal2 [expr {$head - 0.85}] [expr {$y - 0.25}] [expr {$head + 0.85}] [expr {$y + 0.25}]
    }

    # Outer heads to the ring
    foreach sign {1 -1} {
        set y [expr {$leg_y + $sign * $foot_dy}]
        rect metal1 [expr {$foot_x + $leg_resistor / 2.0}] [expr {$y - 0.5}] $leg_right [expr {$y + 0.5}]
    }

    # ---- buffer MI1, MI2 and switches MSWN, MSWP -------------------------------

    set y  $logic_y
    set a1 $nmos_x
    set a2 [expr {$nmos_x + 2.0}]
    set a3 [expr {$nmos_x + 4.0}]
    set b2 $pmos_x
    set b3 [expr {$pmos_x + 2.0}]

    steer_fet MI1N $nfet $a1 $y 0.5 $buffer_length
    steer_fet MI2N $nfet $a2 $y 1   $buffer_length
    steer_fet MSWN $nfet $a3 $y 1   $buffer_length
    steer_fet MI2P $pfet $b2 $y 2   $buffer_length
    steer_fet MI1P $pfet $b3 $y 1   $buffer_length
    set params [device_params $switch_pfet w $switch_width l $switch_length nf $switch_nf guard 0]
    place MSWP $switch_pfet $params $switch_x $y

    ring $nmos_left $ring_bottom $nmos_right $logic_top {left bottom}
    ring $pmos_left $ring_bottom $pmos_right $logic_top {bottom right} 1
    steer_corner $nmos_left $ring_bottom
    steer_corner $pmos_right $ring_bottom

    # Sources to the rings
    rect metal1 $nmos_left [expr {$y - 0.25}] [expr {$a1 - 0.105}] [expr {$y + 0.25}]
    steer_tie $a2 $y 1 $ring_bottom
    steer_tie $a3 $y 1 $ring_bottom
    steer_tie $b2 $y 2 $ring_bottom
    steer_tie $b3 $y 1 $ring_bottom

    # GSEL inverter
    steer_gate  $nfet $a1 $y 0.5 {*}$gsel_track
    steer_gate  $pfet $b3 $y 1   {*}$gsel_track
    steer_drain $a1 $y 0.5 {*}$gsel_bar_track
    steer_drain $b3 $y 1   {*}$gsel_bar_track

    # gsel_bar inverter
    steer_gate  $nfet $a2 $y 1 {*}$gsel_bar_track
    steer_gate  $pfet $b2 $y 2 {*}$gsel_bar_track
    steer_drain $a2 $y 1 {*}$high_gain_track
    steer_drain $b2 $y 2 {*}$high_gain_track

    # Switch gates. Both ends of MSWP are barred, as a lone gate pad falls
    # under the metal1 area rule.
    steer_gate $nfet $a3 $y 1 {*}$high_gain_track
    foreach side {-1 1} {
        gate_bar $switch_pfet $switch_x $y $switch_width $switch_length $switch_nf 0 1 $side 0.435
    }
    set bar [expr {$y + $switch_width / 2.0 + 0.17}]
    stack metal1 metal3 [expr {$switch_x - 0.35}] $bar [expr {$switch_x + 0.35}] [expr {$bar + 0.45}]

    # MSWP sources on the IREF track
    band $switch_x $switch_length $switch_nf {0 2} {*}$iref_track metal3

    # Switch drains up to the VSTEER line
    rect  metal1 [expr {$a3 + 0.105}] [expr {$y - 0.4}] [expr {$a3 + 0.95}] [expr {$y + 0.4}]
    stack metal1 metal4 [expr {$a3 + 0.4}] [expr {$y - 0.4}] [expr {$a3 + 0.95}] [expr {$y + 0.4}]
    steer_via [expr {$switch_x - 0.13}] [expr {$y - 0.3}] [expr {$switch_x + 0.13}] [expr {$y + 0.5}]
    stack metal2 metal4 [expr {$switch_x - 0.3}] [expr {$y - 0.4}] [expr {$switch_x + 0.3}] [expr {$y + 0.6}]

    # Tracks
    lassign $iref_track low high
    rect metal3 $iref_left $low [expr {$switch_x + 0.84}] $high
    lassign $gsel_bar_track low high
    rect metal3 [expr {$a1 + 0.4}] $low [expr {$b3 + 0.84}] $high
    lassign $high_gain_track low high
    rect metal3 [expr {$a2 + 0.4}] $low [expr {$b2 + 0.84}] $high

    # ---- decoupling CR1, CS1 -------------------------------------------------

    set steer_x [expr {$cap_x + $cap_pitch}]
    mim CR1 $cap_side $cap_x $cap_y
    mim CS1 $cap_side $steer_x $cap_y

    # VSS plates joined and taken down to the legs' ring
    lassign [mim_at $cap_side bottom $cap_x $cap_y] - plate_bottom plate_right plate_top
    rect metal3 [expr {$plate_right - 0.2}] $plate_bottom [expr {$plate_right + 1.0}] $plate_top
    foreach x {10.0 24.0 36.0} {
        stack metal1 metal3 $x [expr {$leg_top - 0.2}] [expr {$x + 1.5}] [expr {$leg_top + 0.4}]
        rect  metal3 $x [expr {$leg_top - 0.2}] [expr {$x + 1.5}] [expr {$plate_bottom + 0.2}]
    }
    rect metal1 $leg_right 1.5 $nmos_left 5.0

    # CR1 down onto the IREF riser
    lassign [mim_at $cap_side top $cap_x $cap_y] - top_bottom
    stack metal3 metal4 $iref_left [expr {$iref_top - 1.1}] $iref_right $iref_top
    rect  metal4 $iref_left [expr {$iref_top - 1.1}] $iref_right [expr {$top_bottom + 0.2}]

    # VSTEER line from the switches to the left edge, CS1 down onto it
    lassign $steer_line low high
    rect metal4 0 $low [expr {$switch_x + 0.3}] $high
    rect metal4 [expr {$switch_x - 4.0}] $low $switch_x [expr {$top_bottom + 0.2}]
    pin VSTEER metal4 0 $low 1.5 $high

    # ---- supplies and GSEL ---------------------------------------------------

    pin VSS metal1 0 [expr {$leg_y - 0.75}] 1.5 [expr {$leg_y + 0.75}]

    lassign $supply_track low high
    stack metal1 metal3 [expr {$pmos_right - 0.3}] $low [expr {$pmos_right + 0.3}] $high
    rect metal3 $pmos_right $low $edge $high
    pin VDD metal3 [expr {$edge - 1.5}] $low $edge $high

    # GSEL rises past CS1's plate to the top edge
    lassign $gsel_track low high
    rect  metal3 [expr {$a1 - 0.22}] $low $edge $high
    stack metal2 metal3 [expr {$edge - 1.5}] $low $edge $high
    rect  metal2 [expr {$edge - 1.5}] $low $edge $cap_top
    pin GSEL metal2 [expr {$edge - 1.5}] [expr {$cap_top - 1.5}] $edge $cap_top
}

# ---- lna_bias helpers --------------------------------------------------------

# Every other strip of a row, from first up to the last strip
proc bias_strips {fingers first} {
    set strips {}
    for {set strip $first} {$strip <= $fingers} {incr strip 2} {
        lappend strips $strip
    }
    return $strips
}

# Instances side by side in one row, from the list parts (name fingers ...),
# with the diffusion gap that fet_row leaves before its dummies, and a dummy
# at each end. No ring, so that rows can share one. Returns the instances'
# centres and the dummies' offset from x.
proc bias_row {device x y width length parts dummy_fingers} {
    set finger_pitch [pitch $length]
    set span -0.6
    foreach {name fingers} $parts {
        set span [expr {$span + $fingers * $finger_pitch + 0.6}]
    }
    set left    [expr {$x - $span / 2.0}]
    set centers {}
    foreach {name fingers} $parts {
        set center [expr {$left + $fingers / 2.0 * $finger_pitch}]
        set params [device_params $device w $width l $length nf $fingers guard 0]
        place $name $device $params $center $y
        lappend centers $center
        set left [expr {$left + $fingers * $finger_pitch + 0.6}]
    }

    set offset [expr {$span / 2.0 + 0.6 + $dummy_fingers / 2.0 * $finger_pitch}]
    set params [device_params $device w $width l $length nf $dummy_fingers guard 0]
    set first  [lindex $parts 0]
    foreach side {-1 1} suffix {L R} {
        set center [expr {$x + $side * $offset}]
        place ${first}_DUMMY$suffix $device $params $center $y
        dummy_short $device $center $y $width $length $dummy_fingers
    }
    return [list $centers $offset]
}

# Tap ring round one bias_row, its centre line below and above y by the
# given distances, with the dummies tied to its sides. Returns the ring.
proc bias_row_ring {device x y width length offset dummy_fingers below above} {
    set ring_x [expr {$offset + $dummy_fingers / 2.0 * [pitch $length] + 0.57}]
    set ring   [list [expr {$x - $ring_x}] [expr {$y - $below}] [expr {$x + $ring_x}] [expr {$y + $above}]]
    ring {*}$ring {left right} [string match *pfet* $device]
    set reach [expr {$width / 2.0 + [pad_shift $device] + 0.39}]
    rect metal1 [expr {$x - $ring_x}] [expr {$y - $reach}] [expr {$x - $offset}] [expr {$y + $reach}]
    rect metal1 [expr {$x + $offset}] [expr {$y - $reach}] [expr {$x + $ring_x}] [expr {$y + $reach}]
    return $ring
}

# Straight tap line, drawn as the kit draws one side of a guard ring
proc bias_tap_line {contact diffusion x1 x2 y} {
    rect locali     $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $diffusion $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact   [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}


# Centre line of the guard ring that the generator drew round an instance,
# which lies 0.265 um inside the instance's bounding box
proc bias_guard {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 + 0.265}] [expr {$y1 + 0.265}] [expr {$x2 - 0.265}] [expr {$y2 - 0.265}]]
}

proc lna_bias {} {
    # sizes
    set pmos            sky130_fd_pr__pfet_01v8_lvt
    set nmos            sky130_fd_pr__nfet_01v8
    set nmos_lvt        sky130_fd_pr__nfet_01v8_lvt
    set finger_width    5
    set mirror_length   2
    set mirror_rows     8
    set row_fingers     56
    set pair_length     0.5
    set pair_parts      {MN2_L 16 MN1 4 MN2_R 16}
    set cascode_length  0.15
    set cascode_fingers 16
    set replica_length  0.15
    set mc1_width       4
    set msu1_width      0.42
    set msu1_length     10
    set mstart_width    1
    set r1_length       3.15
    set rc1_length      32
    set mim_side        30
    set dummy_fingers   2

    # Drain strips of a mirror row, left to right. Odd rows swap MP1 and MP2.
    set order  {MP5 MP3 MP5 MP4 MP3 MP5 MP3 MP4 MP5 MP3 MP2 MP1 MP2 MP1
                MP1 MP2 MP1 MP2 MP3 MP5 MP4 MP3 MP5 MP3 MP4 MP5 MP3 MP5}
    set drains {MP1 ngate MP2 pgate MP3 VBN MP4 VCAS MP5 IREF}

    # Bands of a mirror row, bottom up, and collectors, inside out
    set slots      {VDD VBN ngate pgate VCAS IREF}
    set collectors {IREF VCAS VBN pgate ngate}

    open_cell lna_bias
    set half   [expr {$finger_width / 2.0}]
    set end    [expr {$row_fingers / 2.0 * [pitch $mirror_length]}]
    set ring_x [expr {$end + 0.6 + $dummy_fingers * [pitch $mirror_length] + 0.57}]

    # ---- floor plan ----------------------------------------------------------

    # Capacitors fill the lower right and the mirror array the upper right.
    # The NMOS sit in the free capacitor slot and left of it. The VCAS branch
    # takes the top left corner, with the replica and start-up in the column
    # below it.
    set column    12.5
    set array_x   [expr {$column + 6.4 + $end}]
    set edge      [expr {$array_x + $ring_x + 0.6}]

    # The capacitor pitch keeps the 0.4 um wide-metal4 space between one
    # unit's bottom-plate strip and the next top plate. The rows leave room
    # for a VCAS bus between them.
    set mim_pitch 31.9
    set mim_rows  {15.2 47.8}
    set mim_top   [expr {[lindex $mim_rows 1] + $mim_side / 2.0 + 0.2}]
    set row_pitch 6.6
    set array_y   [expr {$mim_top + 1.0 + 3.33}]
    set tap_gap   1.065
    set pair_x    18.2
    set pair_y    59.3
    set cascode_x 29.5
    set cascode_y 51.5
    set r1_x      40.0
    set r1_y      51.5
    set trunk_y1  44.2
    set trunk_y2  45.8
    set vbn_y1    8.0
    set vbn_y2    9.6
    set spine     0.63
    set branch_x  3.3
    set replica_x 4.6
    set msu1_x    9.5
    set msu1_y    82.0
    set msu2_x    4.6
    set msu2_y    91.5

    # Mirror rows, with room for a tap line across the middle of the well
    set rows {}
    for {set row 0} {$row < $mirror_rows} {incr row} {
        set y [expr {$array_y + $row * $row_pitch}]
        if {$row >= $mirror_rows / 2} {
            set y [expr {$y + $tap_gap}]
        }
        lappend rows $y
    }
    set row_top [lindex $rows end]

    # Band offsets from a row's centre, and collector columns
    foreach net $slots {
        dict set slot_y $net [expr {-2.3 + 0.8 * [lsearch $slots $net]}]
    }
    foreach net $collectors {
        set x2 [expr {$array_x - $end - 0.3 - [lsearch $collectors $net] * 1.3}]
        dict set columns $net [list [expr {$x2 - 0.9}] $x2]
    }

    # ---- PMOS mirror array ---------------------------------------------------

    # Each row's gate bar reaches up to the next row's lower gate contacts,
    # so one metal1 sheet between two rows carries pgate.
    set reach [expr {$row_pitch - 2.705 - $half}]
    set last  [expr {$row_fingers - 1}]
    for {set row 0} {$row < $mirror_rows} {incr row} {
        set y [lindex $rows $row]
        lassign [bias_row $pmos $array_x $y $finger_width $mirror_length [list MP_ROW$row $row_fingers] $dummy_fingers] - offset

        # Strips by net
        set strips [dict create VDD [bias_strips $row_fingers 0]]
        foreach device $order strip [bias_strips $row_fingers 1] {
            if {$row % 2} {
                set device [string map {MP1 MP2 MP2 MP1} $device]
            }
            dict lappend strips [dict get $drains $device] $strip
        }

        # Bands, VDD out to the right edge, the rest to their collectors
        foreach net $slots {
            set y1  [expr {$y + [dict get $slot_y $net]}]
            set y2  [expr {$y1 + 0.6}]
            set own [dict get $strips $net]
            band $array_x $mirror_length $row_fingers $own $y1 $y2 metal2
            if {$net eq "VDD"} {
                rect metal2 [expr {$array_x - $ring_x - 0.25}] $y1 $edge $y2
                foreach side {-1 1} {
                    set x [expr {$array_x + $side * $ring_x}]
                    stack metal1 metal2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
                }
                stack metal2 metal3 [expr {$edge - 1.6}] $y1 $edge $y2
            } else {
                lassign [dict get $columns $net] x1 x2
                rect metal2 $x1 $y1 [strip_x $array_x $mirror_length $row_fingers [lindex $own end]] $y2
                stack metal2 metal3 $x1 $y1 $x2 $y2
            }
        }

        # Gate sheet to pgate
        lassign [gate_bar $pmos $array_x $y $finger_width $mirror_length $row_fingers 0 $last 1 $reach] x1 x2
        rect via1 [expr {$x1 + 0.2}] [expr {$y + 3.1}] [expr {$x2 - 0.2}] [expr {$y + 3.5}]
        lassign [dict get $columns pgate] column_x1 column_x2
        rect metal2 $column_x1 [expr {$y + 3.0}] [expr {$x2 - 0.1}] [expr {$y + 3.6}]
        stack metal2 metal3 $column_x1 [expr {$y + 3.0}] $column_x2 [expr {$y + 3.6}]
    }

    # One n-tap ring round all rows. The tap line across the middle keeps
    # every p-diffusion within the 15 um of latch-up rule LU.3.
    set well [list [expr {$array_x - $ring_x}] [expr {$array_y - 3.33}] \
                   [expr {$array_x + $ring_x}] [expr {$row_top + $reach + $half + 0.44}]]
    ring {*}$well {left right} 1
    set middle [expr {[lindex $rows [expr {$mirror_rows / 2 - 1}]] + $reach + $half + 0.44}]
    bias_tap_line nsc nsd [lindex $well 0] [lindex $well 2] $middle
    set well_top [expr {[lindex $well 3] + 0.265}]
    set rc1_y    [expr {$well_top + 0.4 + 1.535}]
    set top      [expr {$rc1_y + 1.535}]

    # Dummies to the ring, one sheet a side. Separate ties per row leave
    # notches that break the wide-metal1 spacing rule.
    set outer [expr {$half + [pad_shift $pmos] + 0.39}]
    set inner [expr {$offset - $dummy_fingers / 2.0 * [pitch $mirror_length] + 0.115}]
    set y1    [expr {[lindex $rows 0] - $outer}]
    set y2    [expr {$row_top + $outer}]
    rect metal1 [expr {$array_x - $ring_x - 0.2}] $y1 [expr {$array_x - $inner}] $y2
    rect metal1 [expr {$array_x + $inner}] $y1 [expr {$array_x + $ring_x + 0.2}] $y2

    # VDD column on the right edge
    set y1 [expr {[lindex $rows 0] + [dict get $slot_y VDD]}]
    set y2 [expr {$row_top + [dict get $slot_y VDD] + 0.6}]
    rect metal3 [expr {$array_x + $end + 0.3}] $y1 $edge $y2
    pin VDD metal3 [expr {$edge - 1.6}] $y1 $edge $y2

    # ---- decoupling capacitors -----------------------------------------------

    # Every bottom plate is on VSS, so all of them merge into one metal3
    # sheet. The upper left slot is left free for the NMOS.
    set plate [expr {$mim_side / 2.0}]
    set mim_x {}
    for {set index 0} {$index < 4} {incr index} {
        lappend mim_x [expr {$edge - 0.1 - $plate - 0.93 - (3 - $index) * $mim_pitch}]
    }
    lassign $mim_rows lower upper
    set caps [list CB1 0 $lower CV1 1 $lower CV2 2 $lower CV3 3 $lower \
                   CV4 1 $upper CV5 2 $upper CV6 3 $upper]
    foreach {name index y} $caps {
        mim $name $mim_side [lindex $mim_x $index] $y
    }
    set sheet_x1 [expr {[lindex $mim_x 0] - $plate - 0.93}]
    set sheet_x2 [expr {[lindex $mim_x 1] - $plate - 0.93}]
    rect metal3 $sheet_x1 [expr {$lower - $plate - 0.2}] [expr {$edge - 0.1}] [expr {$lower + $plate + 0.2}]
    rect metal3 $sheet_x2 [expr {$lower + $plate}] [expr {$edge - 0.1}] [expr {$upper + $plate + 0.2}]

    # VCAS plates on a metal4 bus between the rows
    set bus_y1 [expr {$lower + $plate + 0.6}]
    set bus_y2 [expr {$lower + $plate + 2.0}]
    foreach {name index y} [lrange $caps 3 end] {
        lassign [mim_at $mim_side top [lindex $mim_x $index] $y] x1 y1 x2 y2
        rect metal4 $x1 [expr {min($y1, $bus_y1)}] $x2 [expr {max($y2, $bus_y2)}]
    }
    lassign [dict get $columns VCAS] x1 x2
    rect metal4 $x1 $bus_y1 [expr {[lindex $mim_x 3] + 14.0}] $bus_y2
    stack metal3 metal4 $x1 $bus_y1 $x2 $bus_y2

    # VBN pin and CB1's plate
    lassign [dict get $columns VBN] x1 x2
    lassign [mim_at $mim_side top [lindex $mim_x 0] $lower] plate_x1
    rect metal3 0 $vbn_y1 $x2 $vbn_y2
    stack metal3 metal4 $x1 $vbn_y1 $x2 $vbn_y2
    rect metal4 $x1 $vbn_y1 [expr {$plate_x1 + 1.0}] $vbn_y2
    pin VBN metal3 0 $vbn_y1 1.6 $vbn_y2

    # ---- MN1, MN2 common centroid ---------------------------------------------

    # MN2 sources sit on ksource and MN1 sources on VSS, so the three parts
    # share no diffusion and are drawn as separate instances.
    set bar   0.9
    set above [expr {$half + $bar + 0.44}]
    lassign [bias_row $nmos $pair_x $pair_y $finger_width $pair_length $pair_parts $dummy_fingers] centers offset
    set pair_ring [bias_row_ring $nmos $pair_x $pair_y $finger_width $pair_length $offset $dummy_fingers 3.285 $above]
    lassign $centers left_x middle_x right_x
    foreach net {ksource VSS ngate kdrain} slot {0 1 2 3} {
        set y1 [expr {$pair_y - 2.3 + 0.8 * $slot}]
        dict set pair_bands $net [list $y1 [expr {$y1 + 0.6}]]
    }

    # MN2 halves joined over MN1
    foreach center [list $left_x $right_x] {
        band $center $pair_length 16 [bias_strips 16 0] {*}[dict get $pair_bands ksource] metal2
        band $center $pair_length 16 [bias_strips 16 1] {*}[dict get $pair_bands kdrain] metal2
    }
    set pair_left  [strip_x $left_x $pair_length 16 0]
    set pair_right [strip_x $right_x $pair_length 16 16]
    lassign [dict get $pair_bands ksource] y1 y2
    rect metal2 $pair_left $y1 [expr {$r1_x + 0.6}] $y2
    lassign [dict get $pair_bands kdrain] y1 y2
    rect metal2 $pair_left $y1 [expr {$pair_right + 1.0}] $y2

    # MN1 sources to the ring on both sides
    band $middle_x $pair_length 4 {0 2 4} {*}[dict get $pair_bands VSS] metal2
    lassign $pair_ring ring_x1 - ring_x2 -
    lassign [dict get $pair_bands VSS] y1 y2
    rect metal2 $ring_x1 $y1 $ring_x2 $y2
    foreach x [list $ring_x1 $ring_x2] {
        stack metal1 metal2 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    }

    # Gates and MN1 drains to ngate
    band $middle_x $pair_length 4 {1 3} {*}[dict get $pair_bands ngate] metal2
    set bars {}
    foreach center $centers {name fingers} $pair_parts {
        lappend bars {*}[gate_bar $nmos $center $pair_y $finger_width $pair_length $fingers 0 [expr {$fingers - 1}] 1 $bar]
    }
    set bar_y1 [expr {$pair_y + $half + 0.16}]
    set bar_y2 [expr {$pair_y + $half + $bar}]
    rect metal1 [lindex $bars 0] $bar_y1 [lindex $bars end] $bar_y2
    lassign [dict get $columns ngate] x1 x2
    stack metal1 metal3 $x1 $bar_y1 $x2 $bar_y2
    lassign [dict get $pair_bands ngate] y1 y2
    rect metal2 $x1 $y1 [strip_x $middle_x $pair_length 4 3] $y2
    stack metal2 metal3 $x1 $y1 $x2 $y2

    # ---- MN3 -----------------------------------------------------------------

    set fingers $cascode_fingers
    set around  [expr {$half + $bar + 0.44}]
    lassign [bias_row $nmos_lvt $cascode_x $cascode_y $finger_width $cascode_length [list MN3 $fingers] $dummy_fingers] - offset
    set cascode_ring [bias_row_ring $nmos_lvt $cascode_x $cascode_y $finger_width $cascode_length $offset $dummy_fingers $around $around]
    set kdrain_y [expr {$cascode_y - 1.5}]
    set pgate_y  [expr {$cascode_y + 0.1}]
    band $cascode_x $cascode_length $fingers [bias_strips $fingers 0] $kdrain_y [expr {$kdrain_y + 0.6}] metal2
    band $cascode_x $cascode_length $fingers [bias_strips $fingers 1] $pgate_y [expr {$pgate_y + 0.6}] metal2

    # kdrain up to MN2
    set riser [expr {$pair_right + 0.1}]
    lassign [dict get $pair_bands kdrain] y1 y2
    rect  metal2 [strip_x $cascode_x $cascode_length $fingers 0] $kdrain_y [expr {$riser + 0.9}] [expr {$kdrain_y + 0.6}]
    stack metal2 metal3 $riser $kdrain_y [expr {$riser + 0.9}] [expr {$kdrain_y + 0.6}]
    stack metal2 metal3 $riser $y1 [expr {$riser + 0.9}] $y2
    rect  metal3 $riser $kdrain_y [expr {$riser + 0.9}] $y2

    # Drains to pgate
    lassign [dict get $columns pgate] x1 x2
    rect  metal2 $x1 $pgate_y [strip_x $cascode_x $cascode_length $fingers $fingers] [expr {$pgate_y + 0.6}]
    stack metal2 metal3 $x1 $pgate_y $x2 [expr {$pgate_y + 0.6}]

    # Gates, contacted at alternate ends, to VBN
    lassign [dict get $columns VBN] x1 x2
    foreach side {-1 1} {
        lassign [gate_bar $nmos_lvt $cascode_x $cascode_y $finger_width $cascode_length $fingers 0 [expr {$fingers - 1}] $side $bar] bar_x1 bar_x2
        set y1 [expr {$cascode_y + $side * ($half + 0.16)}]
        set y2 [expr {$cascode_y + $side * ($half + $bar)}]
        rect via1   [expr {$bar_x1 + 0.1}] [expr {min($y1, $y2) + 0.1}] [expr {$bar_x2 - 0.1}] [expr {max($y1, $y2) - 0.1}]
        rect metal2 $x1 $y1 $bar_x2 $y2
        stack metal2 metal3 $x1 $y1 $x2 $y2
    }

    # ---- R1 ------------------------------------------------------------------

    set params  [device_params sky130_fd_pr__res_high_po_0p69 l $r1_length]
    set contact [expr {$r1_length / 2.0 + 0.4}]
    place R1 sky130_fd_pr__res_high_po_0p69 $params $r1_x $r1_y

    # Upper end on the ksource band
    lassign [dict get $pair_bands ksource] - y2
    stack metal1 metal2 [expr {$r1_x - 0.3}] [expr {$r1_y + $contact}] [expr {$r1_x + 0.3}] [expr {$r1_y + $contact + 1.4}]
    rect  metal2 [expr {$r1_x - 0.3}] [expr {$r1_y + $contact}] [expr {$r1_x + 0.3}] $y2

    # ---- VSS trunk -----------------------------------------------------------

    # From the left edge to the capacitor sheet
    rect  metal2 0 $trunk_y1 [expr {$sheet_x2 - 1.8}] $trunk_y2
    rect  metal3 [expr {$sheet_x2 - 3.6}] [expr {$upper - $plate}] [expr {$sheet_x2 + 0.2}] [expr {$upper + $plate}]
    stack metal2 metal3 [expr {$sheet_x2 - 3.6}] $trunk_y1 [expr {$sheet_x2 - 1.8}] $trunk_y2
    pin VSS metal2 0 $trunk_y1 1.6 $trunk_y2

    # NMOS rings down to it, MN3's on both sides
    lassign $cascode_ring - - cascode_right
    foreach ring [list $pair_ring $cascode_ring [lreplace $cascode_ring 0 0 $cascode_right]] {
        lassign $ring x y
        rect  metal1 [expr {$x - 0.2}] $trunk_y1 [expr {$x + 0.2}] [expr {$y + 0.5}]
        stack metal1 metal2 [expr {$x - 0.25}] $trunk_y1 [expr {$x + 0.25}] $trunk_y2
    }

    # R1's lower end and ring
    ring_ties {*}[bias_guard R1] bottom
    rect  metal1 [expr {$r1_x - 0.3}] $trunk_y1 [expr {$r1_x + 0.3}] [expr {$r1_y - $contact}]
    stack metal1 metal2 [expr {$r1_x - 0.3}] $trunk_y1 [expr {$r1_x + 0.3}] $trunk_y2

    # Spine from the trunk up the left edge for the column, wide because
    # the VCAS branch and the VBN replica return through it
    rect  metal1 0 $trunk_y1 [expr {$spine + 0.8}] [expr {$rc1_y + 1.4}]
    stack metal1 metal2 0.2 $trunk_y1 [expr {$spine + 0.8}] $trunk_y2

    # ---- collectors ----------------------------------------------------------

    set spans [list \
        IREF  [expr {[lindex $rows 0] + [dict get $slot_y IREF]}] $top \
        VCAS  $bus_y1                                           [expr {$row_top + [dict get $slot_y VCAS] + 0.6}] \
        VBN   $vbn_y1                                           [expr {$row_top + [dict get $slot_y VBN] + 0.6}] \
        pgate $pgate_y                                          [expr {$row_top + 3.6}] \
        ngate [lindex [dict get $pair_bands ngate] 0]           [expr {$row_top + [dict get $slot_y ngate] + 0.6}]]
    foreach {net y1 y2} $spans {
        lassign [dict get $columns $net] x1 x2
        rect metal3 $x1 $y1 $x2 $y2
    }
    lassign [dict get $columns IREF] x1 x2
    rect metal3 [expr {$x2 - 1.6}] [expr {$top - 1.6}] $x2 $top
    pin IREF metal3 [expr {$x2 - 1.6}] [expr {$top - 1.6}] $x2 $top

    # ---- VCAS branch MC1, RC1 ------------------------------------------------

    # RC1 lies along the top edge above the array, MC1 in the corner below
    # its left end, so that both face the steering block's replica leg.
    set source [strip_x $branch_x $pair_length 1 0]
    set ends   [expr {$rc1_length / 2.0 + 1.0}]
    set rc1_x  [expr {$source + $ends}]
    set mc1_y  [expr {$well_top - 3.3}]
    set params [device_params $nmos w $mc1_width l $pair_length nf 1]
    place MC1 $nmos $params $branch_x $mc1_y
    set params [device_params sky130_fd_pr__res_high_po_1p41 l $rc1_length]
    place RC1 sky130_fd_pr__res_high_po_1p41 $params $rc1_x $rc1_y 90

    # VCAS band out to the pin, with MC1's drain and gate
    set y1     [expr {$row_top + [dict get $slot_y VCAS]}]
    set y2     [expr {$y1 + 0.6}]
    set drain  [strip_x $branch_x $pair_length 1 1]
    rect  metal2 0 $y1 [lindex [dict get $columns VCAS] 0] $y2
    band  $branch_x $pair_length 1 {1} $y1 $y2 metal2
    rect  metal1 $branch_x [expr {$mc1_y + $mc1_width / 2.0 - 0.05}] [expr {$drain + 0.115}] [expr {$mc1_y + $mc1_width / 2.0 + 0.39}]
    stack metal2 metal3 0 [expr {$y1 - 0.5}] 1.6 [expr {$y2 + 0.5}]
    pin VCAS metal3 0 [expr {$y1 - 0.5}] 1.6 [expr {$y2 + 0.5}]

    # cascode_foot, source up to RC1's left end
    band  $branch_x $pair_length 1 {0} [expr {$mc1_y + 1.2}] [expr {$mc1_y + 1.8}] metal2
    rect  metal2 [expr {$source - 0.25}] [expr {$mc1_y + 1.2}] [expr {$source + 0.25}] [expr {$rc1_y + 0.5}]
    stack metal1 metal2 [expr {$source - 0.3}] [expr {$rc1_y - 0.5}] [expr {$source + 0.3}] [expr {$rc1_y + 0.5}]

    # Rings and RC1's right end to the spine
    set mc1_guard [bias_guard MC1]
    set rc1_guard [bias_guard RC1]
    ring_ties {*}$mc1_guard left
    ring_ties {*}$rc1_guard {left right}
    rect metal1 $spine [expr {$mc1_y + 0.4}] [lindex $mc1_guard 0] [expr {$mc1_y + 0.9}]
    rect metal1 $spine [expr {$rc1_y - 0.3}] [lindex $rc1_guard 0] [expr {$rc1_y + 0.3}]
    rect metal1 [expr {$rc1_x + $ends}] [expr {$rc1_y - 0.4}] [lindex $rc1_guard 2] [expr {$rc1_y + 0.4}]

    # RC1's right end back over it to the spine on metal2, clear of
    # cascode_foot at the left end
    set head [expr {$rc1_x + $ends}]
    stack metal1 metal2 [expr {$head - 0.3}] [expr {$rc1_y - 0.4}] [expr {$head + 0.3}] [expr {$rc1_y + 0.4}]
    rect  metal2 [expr {$head - 0.3}] [expr {$rc1_y - 0.4}] [expr {$head + 0.3}] [expr {$rc1_y + 1.4}]
    rect  metal2 0.2 [expr {$rc1_y + 0.7}] [expr {$head + 0.3}] [expr {$rc1_y + 1.4}]
    stack metal1 metal2 0.2 [expr {$rc1_y + 0.7}] 1.2 [expr {$rc1_y + 1.4}]

    # ---- VBN replica MR2, MR1 ------------------------------------------------

    # One two-finger instance whose middle strip is replica_drain. Finger 0
    # is MR2 (gate VCAS) and finger 1 is MR1 (gate VBN).
    set replica_y [lindex $rows 5]
    set params    [device_params $nmos w $finger_width l $replica_length nf 2]
    place MR $nmos $params $replica_x $replica_y
    set guard [bias_guard MR]
    ring_ties {*}$guard {left right}

    # MR2 drain on the VBN band
    set y1    [expr {$replica_y + [dict get $slot_y VBN]}]
    set drain [strip_x $replica_x $replica_length 2 0]
    rect metal2 [expr {$drain - 0.2}] $y1 [lindex [dict get $columns VBN] 0] [expr {$y1 + 0.6}]
    band $replica_x $replica_length 2 {0} $y1 [expr {$y1 + 0.6}] metal2

    # MR1 source to the ring, ring to the spine, and the source straight to
    # the spine on metal2
    set source [strip_x $replica_x $replica_length 2 2]
    rect metal1 [expr {$source - 0.115}] [expr {$replica_y - 0.5}] [lindex $guard 2] [expr {$replica_y + 0.5}]
    rect metal1 $spine [expr {$replica_y - 0.3}] [lindex $guard 0] [expr {$replica_y + 0.3}]
    band  $replica_x $replica_length 2 {2} [expr {$replica_y + 0.4}] [expr {$replica_y + 1.4}] metal2
    rect  metal2 0.2 [expr {$replica_y + 0.4}] $source [expr {$replica_y + 1.4}]
    stack metal1 metal2 0.2 [expr {$replica_y + 0.4}] 1.2 [expr {$replica_y + 1.4}]

    # MR2 gate down to the VCAS band of the row below
    set gate   [gate_x $replica_x $replica_length 2 0]
    set band_y [expr {[lindex $rows 4] + [dict get $slot_y VCAS]}]
    rect  metal1 [expr {$gate - 0.145}] [expr {$replica_y - 4.2}] [expr {$gate + 0.145}] [expr {$replica_y - $half - 0.16}]
    stack metal1 metal2 [expr {$gate - 0.3}] [expr {$replica_y - 4.2}] [expr {$gate + 0.3}] [expr {$replica_y - 3.6}]
    rect  metal2 [expr {$gate - 0.3}] $band_y [expr {$gate + 0.3}] [expr {$replica_y - 3.6}]
    rect  metal2 [expr {$gate - 0.3}] $band_y [lindex [dict get $columns VCAS] 0] [expr {$band_y + 0.6}]

    # MR1 gate up to the VBN band of the row above
    set gate   [gate_x $replica_x $replica_length 2 1]
    set band_y [expr {[lindex $rows 6] + [dict get $slot_y VBN]}]
    rect  metal1 [expr {$gate - 0.145}] [expr {$replica_y + $half + 0.16}] [expr {$gate + 0.145}] [expr {$replica_y + 4.2}]
    stack metal1 metal2 [expr {$gate - 0.3}] [expr {$replica_y + 3.6}] [expr {$gate + 0.3}] [expr {$replica_y + 4.2}]
    rect  metal2 [expr {$gate - 0.3}] [expr {$replica_y + 3.6}] [expr {$gate + 0.3}] [expr {$band_y + 0.6}]
    rect  metal2 [expr {$gate - 0.3}] $band_y [lindex [dict get $columns VBN] 0] [expr {$band_y + 0.6}]

    # ---- start-up ------------------------------------------------------------

    # MSU1 stands on end: source at the bottom, drain (start) at the top,
    # gate contacts along both long sides. Its n-well keeps 1.27 um from
    # the array's.
    set params [device_params sky130_fd_pr__pfet_01v8 w $msu1_width l $msu1_length nf 1]
    set ends   [expr {$msu1_length / 2.0 + 0.03}]
    place MSU1 sky130_fd_pr__pfet_01v8 $params $msu1_x $msu1_y 90
    set guard [bias_guard MSU1]
    lassign $guard x1 y1 x2 y2

    # Source, body and ring to the array's dummy sheet
    ring_ties {*}$guard {bottom right}
    rect metal1 [expr {$msu1_x - 0.21}] $y1 [expr {$msu1_x + 0.21}] [expr {$msu1_y - $ends}]
    rect metal1 [expr {$x2 - 0.35}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.4}]
    rect metal1 $x2 [expr {$msu1_y - 0.5}] [expr {$array_x - $ring_x}] [expr {$msu1_y + 0.5}]

    # Gate to the spine
    set tie [expr {$msu1_y - 0.36 * $msu1_length}]
    rect metal1 $spine [expr {$tie - 0.3}] [expr {$msu1_x - 0.415}] [expr {$tie + 0.3}]

    # Drain up out of the ring
    set start_y [expr {$y2 + 0.4}]
    rect  metal1 [expr {$msu1_x - 0.21}] [expr {$msu1_y + $ends}] [expr {$msu1_x + 0.21}] [expr {$start_y + 0.6}]
    stack metal1 metal2 [expr {$msu1_x - 0.3}] $start_y [expr {$msu1_x + 0.3}] [expr {$start_y + 0.6}]

    # MSU2, source and ring to the spine
    set params [device_params $nmos w $finger_width l $pair_length nf 1]
    place MSU2 $nmos $params $msu2_x $msu2_y
    set guard  [bias_guard MSU2]
    set source [strip_x $msu2_x $pair_length 1 0]
    ring_ties {*}$guard left
    rect metal1 [lindex $guard 0] [expr {$msu2_y - 0.5}] [expr {$source + 0.115}] [expr {$msu2_y + 0.5}]
    rect metal1 $spine [expr {$msu2_y - 0.3}] [lindex $guard 0] [expr {$msu2_y + 0.3}]

    # MSU2 gate down to the ngate band
    set band_y [expr {[lindex $rows 3] + [dict get $slot_y ngate]}]
    rect  metal1 [expr {$msu2_x - 0.145}] $band_y [expr {$msu2_x + 0.145}] [expr {$msu2_y - $half - 0.16}]
    stack metal1 metal2 [expr {$msu2_x - 0.3}] $band_y [expr {$msu2_x + 0.3}] [expr {$band_y + 0.6}]
    rect  metal2 [expr {$msu2_x - 0.3}] $band_y [lindex [dict get $columns ngate] 0] [expr {$band_y + 0.6}]

    # start, MSU2 drain over to MSU1
    set drain [strip_x $msu2_x $pair_length 1 1]
    band $msu2_x $pair_length 1 {1} [expr {$msu2_y + 0.5}] [expr {$msu2_y + 1.1}] metal2
    rect metal2 [expr {$drain - 0.2}] [expr {$msu2_y + 0.5}] [expr {$msu1_x + 0.3}] [expr {$msu2_y + 1.1}]
    rect metal2 [expr {$msu1_x - 0.3}] $start_y [expr {$msu1_x + 0.3}] [expr {$msu2_y + 1.1}]

    # MSTART and the wires only it uses, kept in this one group of lines
    set mstart_x 4.6
    set mstart_y 84.0
    set params   [device_params $nmos w $mstart_width l $pair_length nf 1]
    place MSTART $nmos $params $mstart_x $mstart_y
    set guard    [bias_guard MSTART]
    set source   [strip_x $mstart_x $pair_length 1 0]
    set drain    [strip_x $mstart_x $pair_length 1 1]
    set band_y   [expr {[lindex $rows 2] + [dict get $slot_y pgate]}]
    ring_ties {*}$guard left
    rect  metal1 [lindex $guard 0] [expr {$mstart_y - 0.3}] [expr {$source + 0.115}] [expr {$mstart_y + 0.3}]
    rect  metal1 $spine [expr {$mstart_y - 0.3}] [lindex $guard 0] [expr {$mstart_y + 0.3}]
    rect  metal1 [expr {$mstart_x - 0.145}] [expr {$mstart_y + 0.89}] [expr {$mstart_x + 0.145}] [expr {$mstart_y + 2.2}]
    stack metal1 metal2 [expr {$mstart_x - 0.3}] [expr {$mstart_y + 1.6}] [expr {$mstart_x + 0.3}] [expr {$mstart_y + 2.2}]
    rect  metal2 [expr {$mstart_x - 0.3}] [expr {$mstart_y + 1.6}] [expr {$mstart_x + 2.3}] [expr {$mstart_y + 2.2}]
    stack metal2 metal3 [expr {$mstart_x + 1.7}] [expr {$mstart_y + 1.6}] [expr {$mstart_x + 2.3}] [expr {$mstart_y + 2.2}]
    rect  metal3 [expr {$mstart_x + 1.7}] [expr {$mstart_y + 1.6}] [expr {$mstart_x + 2.3}] [expr {$msu2_y + 1.1}]
    stack metal2 metal3 [expr {$mstart_x + 1.7}] [expr {$msu2_y + 0.5}] [expr {$mstart_x + 2.3}] [expr {$msu2_y + 1.1}]
    band  $mstart_x $pair_length 1 {1} [expr {$mstart_y - 0.4}] [expr {$mstart_y + 0.4}] metal2
    rect  metal2 [expr {$drain - 0.13}] $band_y [expr {$drain + 0.13}] [expr {$mstart_y + 0.4}]
    rect  metal2 [expr {$drain - 0.13}] $band_y [lindex [dict get $columns pgate] 0] [expr {$band_y + 0.6}]
}

# ---- leaves in the core ---------------------------------------------------

# Bounding box of a drawn cell
proc extent {cell} {
    global current
    set parent $current
    load $cell
    select top cell
    set box [box values]
    select clear
    load $parent
    return $box
}

# Instance of a leaf with its lower-left corner at x, y
proc put {cell name x y} {
    global placed
    lassign [extent $cell] cell_x cell_y
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell
    identify $name
    select clear
    dict set placed $name [list $cell [expr {$x - $cell_x}] [expr {$y - $cell_y}]]
}

# A leaf's port rectangle, in the core's coordinates
proc terminal {name port} {
    global placed pins
    lassign [dict get $placed $name] cell dx dy
    lassign [dict get $pins $cell $port] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Straight wire through corner points. Corners are squared off, and the
# two ends stop exactly at the first and last points.
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    set last [expr {[llength $args] / 2 - 2}]
    set index 0
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} {
            break
        }
        set start [expr {$index == 0 ? 0.0 : $half}]
        set stop  [expr {$index == $last ? 0.0 : $half}]
        if {$y1 == $y2} {
            set sign [expr {$x2 >= $x1 ? 1 : -1}]
            rect $layer [expr {$x1 - $sign * $start}] [expr {$y1 - $half}] [expr {$x2 + $sign * $stop}] [expr {$y1 + $half}]
        } else {
            set sign [expr {$y2 >= $y1 ? 1 : -1}]
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $sign * $start}] [expr {$x1 + $half}] [expr {$y2 + $sign * $stop}]
        }
        incr index
    }
}

# Via stack between any two metals, centred on x, y
proc hop {from to x y width height} {
    global metals
    if {[lsearch $metals $from] > [lsearch $metals $to]} {
        lassign [list $to $from] from to
    }
    if {$from eq $to} {
        return
    }
    stack $from $to [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                    [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via just off a leaf's edge at x, then a stub on the pin's own metal into
# the pin, so that no cut of the core lands on a cut of the leaf. Returns
# the height of the stub's centre line.
proc land {name port layer x} {
    lassign [terminal $name $port] pin_layer x1 y1 x2 y2
    set y      [expr {($y1 + $y2) / 2.0}]
    set height [expr {min($y2 - $y1, 2.0)}]
    hop $layer $pin_layer $x $y 1.0 $height
    wire $pin_layer $height $x $y [expr {($x1 + $x2) / 2.0}] $y
    return $y
}

proc lna_core {} {
    # sizes
    set channel 2.0
    set gap     4.0

    open_cell lna_core

    # ---- floor plan ----------------------------------------------------------

    # GIN leaves at the bottom and DRN, OUTP and OUTN at the top, so that the
    # input sits a whole stage away from the outputs. Bias and steering lie
    # right of the stage beyond a channel of bias wires.
    put lna_stage xstage 0 0
    lassign [extent lna_stage] - - stage_right stage_top
    set column(vss)    [expr {$stage_right + 1.0 + 1.5}]
    set column(vbn)    [expr {$column(vss) + 1.5 + $channel + 0.75}]
    set column(vsteer) [expr {$column(vbn) + 0.75 + $channel + 1.0}]
    set column(vcas)   [expr {$column(vsteer) + 1.0 + $channel + 1.0}]
    set blocks_x       [expr {$column(vcas) + 1.0 + $channel}]
    set landing        [expr {$blocks_x - 1.0}]

    put lna_bias xbias $blocks_x 0
    lassign [extent lna_bias] bias_x1 bias_y1 bias_x2 bias_y2
    set bias_top [expr {$bias_y2 - $bias_y1}]
    put lna_steer xsteer $blocks_x [expr {$bias_top + $gap}]
    lassign [extent lna_steer] steer_x1 steer_y1 steer_x2 steer_y2
    set steer_top [expr {$bias_top + $gap + $steer_y2 - $steer_y1}]
    set right     [expr {$blocks_x + max($bias_x2 - $bias_x1, $steer_x2 - $steer_x1)}]

    lassign [terminal xstage DRN] - drain_x1 - drain_x2 drain_y
    put lna_tune xtune [expr {$drain_x2 + 6.0}] [expr {$drain_y + 6.0}]
    lassign [extent lna_tune] tune_x1 tune_y1 tune_x2 tune_y2
    set tune_top [expr {$drain_y + 6.0 + $tune_y2 - $tune_y1}]

    # ---- RF ports --------------------------------------------------------------

    foreach net {GIN SRC DRN} {
        pin $net {*}[terminal xstage $net]
    }
    foreach net {OUTP OUTN} {
        pin $net {*}[terminal xtune $net]
    }

    # ---- bias wires ------------------------------------------------------------

    # VSTEER and VCAS leave the stage on metal4, VSTEER above VCAS, and the
    # VSTEER column lies nearer the stage, so that neither wire crosses the
    # other however high the blocks' pins sit.
    lassign [terminal xstage VSTEER] - x1 y1 x2 y2
    set from_y [expr {$y2 - 2.0}]
    hop metal3 metal4 [expr {($x1 + $x2) / 2.0}] $from_y [expr {$x2 - $x1}] 2.0
    set to_y [land xsteer VSTEER metal4 $landing]
    wire metal4 2.0 [expr {($x1 + $x2) / 2.0}] $from_y $column(vsteer) $from_y $column(vsteer) $to_y $landing $to_y

    lassign [terminal xstage VCAS] - x1 y1 x2 y2
    set from_y [expr {$y1 + 2.5}]
    hop metal3 metal4 [expr {($x1 + $x2) / 2.0}] $from_y [expr {$x2 - $x1}] 2.0
    set to_y [land xbias VCAS metal4 $landing]
    wire metal4 2.0 [expr {($x1 + $x2) / 2.0}] $from_y $column(vcas) $from_y $column(vcas) $to_y $landing $to_y

    lassign [terminal xstage VBN] - x1 y1 x2 y2
    set from_y [expr {($y1 + $y2) / 2.0}]
    set to_y [land xbias VBN metal2 $landing]
    wire metal2 1.5 $x1 $from_y $column(vbn) $from_y $column(vbn) $to_y $landing $to_y

    lassign [terminal xbias IREF] layer x1 y1 x2 y2
    set bias_iref [expr {($x1 + $x2) / 2.0}]
    set bias_end  [expr {$y2 - 0.5}]
    hop $layer metal3 $bias_iref $bias_end [expr {$x2 - $x1}] 1.0
    lassign [terminal xsteer IREF] layer x1 y1 x2 y2
    set steer_iref [expr {($x1 + $x2) / 2.0}]
    set steer_end  [expr {$y1 + 0.5}]
    hop $layer metal3 $steer_iref $steer_end [expr {$x2 - $x1}] 1.0
    set bend [expr {$bias_top + $gap / 2.0}]
    wire metal3 1.5 $bias_iref $bias_end $bias_iref $bend $steer_iref $bend $steer_iref $steer_end

    # ---- VSS -------------------------------------------------------------------

    # One trunk up the channel ties the stage, bias and steering grounds, and
    # the core's VSS pin sits at its foot.
    lassign [terminal xstage VSS] - x1 y1 x2 y2
    set top_tie  [expr {($y1 + $y2) / 2.0}]
    set landings [list 1.0 $top_tie]
    wire metal1 2.0 $x1 $top_tie $column(vss) $top_tie
    foreach name {xbias xsteer} {
        set y [land $name VSS metal1 $landing]
        wire metal1 2.0 $column(vss) $y $landing $y
        set top_tie [expr {max($top_tie, $y)}]
        lappend landings $y
    }
    wire metal1 3.0 $column(vss) 0 $column(vss) $top_tie
    pin VSS metal1 [expr {$column(vss) - 1.5}] 0 [expr {$column(vss) + 1.5}] 1.0

    # Metal3 over the trunk, joined at the pin and at every landing, to cut
    # the drop that the bias currents leave between the pin and MR1
    wire metal3 3.0 $column(vss) 0 $column(vss) $top_tie
    foreach y $landings {
        hop metal1 metal3 $column(vss) $y 3.0 2.0
    }

    # ---- VDD -------------------------------------------------------------------

    # A ring on metal3 from the right edge of the blocks over the top of the
    # core down to the stage's VDD. DRN, OUTP and OUTN stay short below it.
    set bus_y  [expr {max($steer_top, $tune_top) + 3.0}]
    set spine  [expr {$right + 3.0}]
    set bottom $bus_y
    foreach name {xbias xsteer} {
        set x [expr {[lindex [terminal $name VDD] 3] + 1.0}]
        set y [land $name VDD metal3 $x]
        wire metal3 2.0 $x $y $spine $y
        set bottom [expr {min($bottom, $y)}]
    }
    lassign [terminal xstage VDD] layer x1 y1 x2 y2
    set supply [expr {($x1 + $x2) / 2.0}]
    wire metal3 3.0 $spine $bottom $spine $bus_y $supply $bus_y
    wire metal3 [expr {$x2 - $x1}] $supply [expr {$bus_y - 1.5}] $supply $y1
    pin VDD metal3 [expr {$supply - 1.5}] [expr {$bus_y - 1.5}] [expr {$supply + 1.5}] [expr {$bus_y + 1.5}]

    # ---- GSEL ------------------------------------------------------------------

    # GSEL passes under the VDD bus on metal2 to the top edge
    lassign [terminal xsteer GSEL] layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    hop $layer metal2 $x [expr {$y2 - 0.5}] [expr {$x2 - $x1}] 1.0
    set edge [expr {$bus_y + 4.0}]
    wire metal2 1.0 $x [expr {$y2 - 0.5}] $x $edge
    pin GSEL metal2 [expr {$x - 0.5}] [expr {$edge - 1.0}] [expr {$x + 0.5}] $edge
}

# ============================================================================
# Build
# ============================================================================

# Generated devices are named by a hash of their parameters, so stale .mag
# files of an older run would be read back in place of new ones.
file mkdir build/layout
foreach stale [glob -nocomplain build/layout/*.mag build/layout/*.gds] {
    file delete $stale
}
cd build/layout

drc off
units microns
snap internal
lna_stage
lna_tune
lna_steer
lna_bias
lna_core

# Magic's empty start-up cell has no name to be written under
cellname delete (UNNAMED)
writeall force
load lna_core
gds write lna_core.gds
quit -noprompt
