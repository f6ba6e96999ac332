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

    # Gate contacted at both ends
    foreach side {-1 1} {
        set last [expr {$input_fingers - 1}]
        lassign [gate_bar $device $input_x $input_y $finger_width $gate_length $input_fingers 0 $last $side 2.1] x1 x2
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

    # M1's ring to the row's left dummy
    set ring_left [lindex $ring 0]
    rect metal1 [expr {$ring_left - 0.2}] [expr {[lindex $ring 3] - 1.0}] \
                [expr {$ring_left + 0.2}] [expr {$row_y - $half}]

    # RB's own guard ring, tied on its right side
    set bias_ring [expr {$bias_x + 0.74}]
    rect viali  [expr {$bias_ring - 0.085}] [expr {$lower - 1.5}]  [expr {$bias_ring + 0.085}] [expr {$upper + 1.5}]
    rect metal1 [expr {$bias_ring - 0.2}]   [expr {$lower - 1.56}] [expr {$bias_ring + 0.2}]   [expr {$upper + 1.56}]

    # Trunk on the right edge
    set trunk [expr {$edge - 0.6}]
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

proc lna_steer {} {
}

proc lna_bias {} {
}

# ---- leaves in the core ---------------------------------------------------

# Instance of a leaf with its lower-left corner at x, y
proc put {cell name x y} {
    global placed current
    set parent $current
    load $cell
    select top cell
    lassign [box values] cell_x cell_y
    select clear
    load $parent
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

proc lna_core {} {
    open_cell lna_core

    # ---- floor plan ----------------------------------------------------------

    # GIN leaves at the bottom and DRN, OUTP and OUTN at the top, so that the
    # input sits a whole stage away from the outputs. Bias and steering lie
    # right of the stage.
    put lna_stage xstage 0 0
    lassign [terminal xstage DRN] - drain_x1 - drain_x2 drain_y
    set top [expr {$drain_y + 36.0}]
    put lna_tune xtune [expr {$drain_x2 + 6.0}] [expr {$drain_y + 6.0}]

    # ---- RF ports --------------------------------------------------------------

    lassign [terminal xstage GIN] layer x1 y1 x2 y2
    pin GIN $layer $x1 $y1 $x2 $y2
    lassign [terminal xstage SRC] layer x1 y1 x2 y2
    pin SRC $layer $x1 $y1 $x2 $y2
    rect metal4 $drain_x1 $drain_y $drain_x2 $top
    pin DRN metal4 $drain_x1 [expr {$top - 1.0}] $drain_x2 $top
    foreach net {OUTP OUTN} {
        lassign [terminal xtune $net] layer x1 y1 x2 y2
        rect metal4 $x2 $y1 [expr {$x2 + 4.0}] $y2
    }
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
