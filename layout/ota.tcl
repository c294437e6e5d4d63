# Layout of the telescopic cascode OTA, drawn from the sizes in cells/ota_sizes.tcl

set root [file dirname [file dirname [file normalize [info script]]]]

# drawing rules in um
set grid 0.005
set contact_pitch 0.29
set track_width 0.4
set ring_width 0.45
set ring_clearance 0.6
set island_gap 0.5
set dummy_gap 0.4
set row_gap 0.5
set models {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5}
set pad_offset {n 0.275 p 0.32}

proc um {value} {
    format %.3fum [expr {round($value / $::grid) * $::grid}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc port_label {text layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] \
        [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text c $layer
}

proc selection_um {} {
    lmap value [select bbox] {expr {$value * $::grid}}
}

# contacts

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Taps are drawn as one band per side, overlapping at the corners, so each
# layer closes into a ring.
proc ring {kind x0 y0 x1 y1} {
    set tap [dict get {p mvpsd n mvnsd} $kind]
    set cut [dict get {p mvpsc n mvnsc} $kind]
    set half [expr {$::ring_width / 2.0}]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $::ring_width}]] \
        [list $x0 [expr {$y1 - $::ring_width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $::ring_width}] $y1] \
        [list [expr {$x1 - $::ring_width}] $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side left bottom right top
        rect $tap $left $bottom $right $top
        rect m1 $left $bottom $right $top
    }
    foreach side $sides {
        lassign $side left bottom right top
        set inset [expr {$half - 0.085}]
        rect $cut [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
        set inset [expr {$half - 0.165}]
        rect li [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
        set inset [expr {$half - 0.085}]
        rect mcon [expr {$left + $inset}] [expr {$bottom + $inset}] \
            [expr {$right - $inset}] [expr {$top - $inset}]
    }
    list [expr {$x0 + $half}] [expr {$y0 + $half}] [expr {$x1 - $half}] [expr {$y1 - $half}]
}

# device cells

# One cell for each island shape, probed once for where its gates and pads lie.
proc device_cell {type w l nf top bottom} {
    global device_cells
    set key [list $type $w $l $nf $top $bottom]
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    set model [dict get $::models $type]
    box values 0 0 0 0
    magic::gencell sky130::$model probe w $w l $l nf $nf m 1 guard 0 \
        topc $top botc $bottom
    set cell [instance list celldef probe]
    select cell probe
    delete
    load $cell
    select top cell
    select area [dict get {n mvnmos p mvpmos} $type]
    set gate [selection_um]
    select top cell
    select area poly
    set poly [selection_um]
    load ota_draft
    select clear
    set pitch [expr {([lindex $gate 2] - [lindex $gate 0] + $::contact_pitch) / $nf}]
    set device_cells($key) [dict create cell $cell gate $gate poly $poly pitch $pitch]
}

# units and islands

proc unit_shape {role} {
    set size [dict get $::sizes $role]
    set width [expr {round([dict get $size w] / $::grid) * $::grid}]
    list [dict get $size type] $width [dict get $size l] [dict get $size nf]
}

# A unit is given by its strips from left to right. Neighbours of one shape
# share a diffusion where the strip between them is on the same net.
proc islands {units} {
    set result {}
    set shape {}
    set strips {}
    foreach unit $units {
        lassign $unit role gate nets
        set unit_shape [unit_shape $role]
        if {$unit_shape ne $shape || [lindex $nets 0] ne [lindex $strips end]} {
            if {$shape ne {}} {
                lappend result [list $shape $strips $gates]
            }
            set shape $unit_shape
            set strips [lrange $nets 0 0]
            set gates {}
        }
        lappend strips {*}[lrange $nets 1 end]
        lappend gates {*}[lrepeat [expr {[llength $nets] - 1}] $gate]
    }
    lappend result [list $shape $strips $gates]
}

# Islands of a row with their cells, spans along x and shifts in y.
# Islands of unequal width line up on the side that carries the gate
# contacts, so one bar reaches every pad.
proc row_parts {units top bottom} {
    set parts {}
    set tallest 0
    foreach island [islands $units] {
        set tallest [expr {max($tallest, [lindex $island 0 1])}]
    }
    foreach island [islands $units] {
        lassign $island shape strips gates
        lassign $shape type width length
        set cell [device_cell $type $width $length [llength $gates] $top $bottom]
        set span [expr {[llength $gates] * [dict get $cell pitch] + $::contact_pitch}]
        set shift 0.0
        if {$top && !$bottom} {
            set shift [expr {($tallest - $width) / 2.0}]
        } elseif {$bottom && !$top} {
            set shift [expr {($width - $tallest) / 2.0}]
        }
        lappend parts [list $island $cell $span $shift]
    }
    return $parts
}

# Draws a row centred on x = 0 with its tallest gates centred on y and
# returns where its strips, fingers and pads lie.
proc row {units y top bottom {gap {}}} {
    if {$gap eq {}} {
        set gap $::island_gap
    }
    set parts [row_parts $units $top $bottom]
    set total [expr {-$gap}]
    foreach part $parts {
        set total [expr {$total + [lindex $part 2] + $gap}]
    }
    set x [expr {-$total / 2.0}]
    set result [dict create strips {} fingers {} y $y]
    set poly_low {}
    set poly_high {}
    set lows {}
    set highs {}
    foreach part $parts {
        lassign $part island cell span shift
        lassign $island shape strips gates
        lassign $shape type width length
        lassign [dict get $cell gate] gx0 gy0 gx1 gy1
        set pitch [dict get $cell pitch]
        set middle [expr {$y + $shift}]
        set low [expr {$middle - $width / 2.0}]
        set high [expr {$middle + $width / 2.0}]
        set first [expr {$x + $::contact_pitch / 2.0}]
        set origin_x [expr {$first + $::contact_pitch / 2.0 - $gx0}]
        set origin_y [expr {$middle - ($gy0 + $gy1) / 2.0}]
        box values 0 0 0 0
        getcell [dict get $cell cell] child 0 0 parent [um $origin_x] [um $origin_y]
        set index 0
        foreach net $strips {
            dict lappend result strips [list [expr {$first + $index * $pitch}] $net $low $high]
            incr index
        }
        set index 0
        foreach net $gates {
            set left [expr {$first + $::contact_pitch / 2.0 + $index * $pitch}]
            dict lappend result fingers [list $left [expr {$left + $length}] $net]
            incr index
        }
        lassign [dict get $cell poly] px0 py0 px1 py1
        lappend poly_low [expr {$py0 + $origin_y}]
        lappend poly_high [expr {$py1 + $origin_y}]
        lappend lows $low
        lappend highs $high
        set offset [dict get $::pad_offset $type]
        dict set result pad_top [expr {$high + $offset}]
        dict set result pad_bottom [expr {$low - $offset}]
        set x [expr {$x + $span + $gap}]
    }
    dict set result low [tcl::mathfunc::max {*}$lows]
    dict set result high [tcl::mathfunc::min {*}$highs]
    dict set result bottom [tcl::mathfunc::min {*}$poly_low]
    dict set result top [tcl::mathfunc::max {*}$poly_high]
    dict set result left [expr {-$total / 2.0}]
    dict set result right [expr {$total / 2.0}]
    return $result
}

# Reach of a row's poly below and above its gate centre line.
proc row_reach {units top bottom} {
    set low 0
    set high 0
    foreach part [row_parts $units $top $bottom] {
        lassign $part island cell span shift
        lassign [dict get $cell gate] gx0 gy0 gx1 gy1
        lassign [dict get $cell poly] px0 py0 px1 py1
        set middle [expr {($gy0 + $gy1) / 2.0 - $shift}]
        set low [expr {max($low, $middle - $py0)}]
        set high [expr {max($high, $py1 - $middle)}]
    }
    list $low $high
}

# routing helpers

proc strips_of {row net} {
    set result {}
    foreach strip [dict get $row strips] {
        if {[lindex $strip 1] eq $net} {
            lappend result [lindex $strip 0]
        }
    }
    return $result
}

proc fingers_of {row net} {
    set result {}
    foreach finger [dict get $row fingers] {
        if {[lindex $finger 2] eq $net} {
            lappend result [lrange $finger 0 1]
        }
    }
    return $result
}

# Horizontal m2 track of one net over a row: a via on each of the net's
# strips, stretched to reach the given risers.
proc track {row net y {risers {}}} {
    set xs [strips_of $row $net]
    foreach x $xs {
        via1 $x $y
    }
    set low [expr {min([tcl::mathfunc::min {*}$xs] - 0.16, [tcl::mathfunc::min {*}$xs {*}$risers] - 0.2)}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, [tcl::mathfunc::max {*}$xs {*}$risers] + 0.2)}]
    rect m2 $low [expr {$y - $::track_width / 2.0}] $high [expr {$y + $::track_width / 2.0}]
}

# Track heights over a row, spread evenly across the fingers of every island.
proc slots {row count} {
    set low [dict get $row low]
    set high [dict get $row high]
    if {($high - $low) / $count < $::track_width + 0.14} {
        error "fingers of [expr {$high - $low}] um leave no room for $count tracks"
    }
    set result {}
    for {set slot 0} {$slot < $count} {incr slot} {
        lappend result [expr {$low + ($slot + 0.5) * ($high - $low) / $count}]
    }
    return $result
}

proc riser {x y0 y1} {
    foreach y [list $y0 $y1] {
        via2 $x $y
    }
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# m1 bar through the gate pads on one side of the fingers
proc gate_bar {row side x0 x1} {
    set y [dict get $row pad_$side]
    rect m1 $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

proc fingers_span {row net} {
    set spans [fingers_of $row $net]
    list [expr {[lindex $spans 0 0] + 0.02}] [expr {[lindex $spans end 1] - 0.02}]
}

# A via on each gate pad of the net, on the side away from the fingers,
# and an m2 bus through them out to the given x.
proc gate_bus {row side net reach} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $row pad_$side] + $sign * 0.015}]
    set xs {}
    foreach span [fingers_of $row $net] {
        set x [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend xs $x
    }
    set low [expr {min([tcl::mathfunc::min {*}$xs] - 0.16, $reach - 0.2)}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.16, $reach + 0.2)}]
    rect m2 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
    return $y
}

proc strip_end {row x side} {
    foreach strip [dict get $row strips] {
        lassign $strip strip_x net low high
        if {abs($strip_x - $x) < 0.001} {
            return [expr {$side eq "top" ? $high : $low}]
        }
    }
    error "no strip at $x"
}

# m1 from a strip's end to the rail beyond it
proc strip_to {row x side y} {
    rect m1 [expr {$x - 0.115}] [strip_end $row $x $side] [expr {$x + 0.115}] $y
}

# The strip meets the bar between two gate pads, so the m1 is widened to
# the pads to leave no notch.
proc strip_to_bar {row x side} {
    if {$side eq "top"} {
        set y [expr {[dict get $row pad_top] - 0.115}]
    } else {
        set y [expr {[dict get $row pad_bottom] + 0.115}]
    }
    rect m1 [expr {$x - 0.165}] [strip_end $row $x $side] [expr {$x + 0.165}] $y
}

# Units of a row, the negative half on the left. Each unit has an even
# number of fingers, so it starts and ends on its source.
proc unit_list {role gate drain source count} {
    set nets [list $source]
    for {set finger 0} {$finger < [dict get $::sizes $role nf]} {incr finger} {
        lappend nets [expr {$finger % 2 == 0 ? $drain : $source}]
    }
    lrepeat $count [list $role $gate $nets]
}

proc other_side {net} {
    set swap {ndn ndp ndp ndn outn outp outp outn pdn pdp pdp pdn inp inn inn inp}
    expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}
}

proc mirrored {units} {
    set result {}
    foreach unit [lreverse $units] {
        lassign $unit role gate nets
        lappend result [list $role [other_side $gate] [lmap net [lreverse $nets] {other_side $net}]]
    }
    return $result
}

# Magic stays at its prompt after an error in a script, so the drawing
# runs under catch and a failure exits with status 1.
if {[catch {
    source [file join $root cells ota_sizes.tcl]

    # size checks
    foreach role {pair ncas pcas load tail mirror} {
        if {![dict exists $sizes $role]} {
            error "sizes have no entry for $role"
        }
        foreach key {type w l nf m} {
            if {![dict exists $sizes $role $key]} {
                error "$role has no $key"
            }
        }
        lassign [lmap key {type w l nf m} {dict get $sizes $role $key}] type width length fingers count
        if {$type ni {n p} || ![string is double -strict $width] || $width <= 0 \
                || ![string is double -strict $length] || $length <= 0 \
                || ![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2 != 0 \
                || ![string is integer -strict $count] || $count < 1} {
            error "$role has a bad size: [dict get $sizes $role]"
        }

        # Magic would snap a finger width that is off the grid, and LVS would
        # then fail on it, so it is refused here.
        if {abs(round($width / $grid) * $grid - $width) > 1e-9} {
            error "$role: w $width is off the $grid um grid"
        }
        if {$width < 0.42} {
            error "$role: w $width is narrower than a 0.42 um finger"
        }
    }
    set pair_units [dict get $sizes pair m]
    if {$pair_units % 4 != 0} {
        error "the common-centroid pair needs m to be a multiple of 4, not $pair_units"
    }

    load ota_draft
    units internal
    snap internal
    box values 0 0 0 0

    set dummy [unit_list pair vss vss vss 1]
    set a_unit [lindex [unit_list pair inp ndn tail 1] 0]
    set b_unit [lindex [unit_list pair inn ndp tail 1] 0]
    set pair_row_1 {}
    set pair_row_2 {}
    for {set group 0} {$group < $pair_units / 4} {incr group} {
        lappend pair_row_1 $a_unit $b_unit $b_unit $a_unit
        lappend pair_row_2 $b_unit $a_unit $a_unit $b_unit
    }
    set pair_row_1 [concat $dummy $pair_row_1 $dummy]
    set pair_row_2 [concat $dummy $pair_row_2 $dummy]

    # The tail row mirrors about the axis with the mirror in its middle. An
    # odd tail count puts one tail unit on the axis between the mirror's
    # halves. With an odd mirror too, no whole units can mirror, so that
    # tail unit is split into two halves of its fingers, one at each end of
    # the row. With two fingers to a unit, each half is one finger with its
    # drain outermost.
    set tail_count [dict get $sizes tail m]
    set mirror_count [dict get $sizes mirror m]
    set tail_side [unit_list tail ibias tail vss [expr {$tail_count / 2}]]
    set mirror_units [unit_list mirror ibias ibias vss $mirror_count]
    if {$tail_count % 2 == 0} {
        set tail_middle $mirror_units
    } elseif {$mirror_count % 2 == 0} {
        set mirror_side [lrange $mirror_units 0 [expr {$mirror_count / 2 - 1}]]
        set tail_middle [concat $mirror_side [unit_list tail ibias tail vss 1] $mirror_side]
    } else {
        set tail_middle $mirror_units
        set nets [lindex [unit_list tail ibias tail vss 1] 0 2]
        set half [lreverse [lrange $nets 0 [expr {[llength $nets] / 2}]]]
        set tail_side [concat [list [list tail ibias $half]] $tail_side]
    }
    set tail_units [concat $tail_side $tail_middle [mirrored $tail_side]]

    set ncas_half [unit_list ncas vb1 outn ndn [dict get $sizes ncas m]]
    set ncas_units [concat $ncas_half [mirrored $ncas_half]]
    set pcas_half [unit_list pcas vb2 outn pdn [dict get $sizes pcas m]]
    set pcas_units [concat $pcas_half [mirrored $pcas_half]]
    set load_half [unit_list load cmfb pdn vdd [dict get $sizes load m]]
    set load_units [concat $load_half [mirrored $load_half]]

    # vertical plan, bottom up
    set y_vss 0.0
    lassign [row_reach $tail_units 1 0] low high
    set y_tail [expr {$y_vss + $ring_width + $ring_clearance + $low}]
    set tail_top [expr {$y_tail + $high}]

    set y_guard [expr {$tail_top + $ring_clearance}]
    lassign [row_reach $pair_row_1 1 1] low high
    set y_pair_1 [expr {$y_guard + $ring_width + $ring_clearance + $low}]
    set y_pair_2 [expr {$y_pair_1 + $high + $row_gap + $low}]
    set guard_top [expr {$y_pair_2 + $high + $ring_clearance + $ring_width}]

    lassign [row_reach $ncas_units 1 0] low high
    set y_ncas [expr {$guard_top + $ring_clearance + $low}]
    set p_ring_top [expr {$y_ncas + $high + $ring_clearance + $ring_width}]

    # N-tap to P-tap needs 0.76 um, and the well holds the N-tap by 0.33 um
    set y_well_ring [expr {$p_ring_top + 0.9}]
    lassign [row_reach $pcas_units 0 1] low high
    set y_pcas [expr {$y_well_ring + $ring_width + $ring_clearance + $low}]
    set pcas_top [expr {$y_pcas + $high}]
    lassign [row_reach $load_units 0 1] low high
    set y_load [expr {$pcas_top + $row_gap + $low}]
    set n_ring_top [expr {$y_load + $high + $ring_clearance + $ring_width}]

    # rows
    set tail_row [row $tail_units $y_tail 1 0]
    set pair_1 [row $pair_row_1 $y_pair_1 1 1 $dummy_gap]
    set pair_2 [row $pair_row_2 $y_pair_2 1 1 $dummy_gap]
    set ncas_row [row $ncas_units $y_ncas 1 0]
    set pcas_row [row $pcas_units $y_pcas 0 1]
    set load_row [row $load_units $y_load 0 1]

    # pair guard ring
    set guard_half [expr {max(-[dict get $pair_1 left], [dict get $pair_1 right]) + $ring_clearance + $ring_width}]
    lassign [ring p -$guard_half $y_guard $guard_half $guard_top] guard_left guard_bottom guard_right guard_upper

    # NMOS ring, also the vss rail
    set widest [expr {max($guard_half + 1.0, -[dict get $tail_row left] + $ring_clearance + $ring_width, \
        -[dict get $ncas_row left] + $ring_clearance + $ring_width)}]
    lassign [ring p -$widest $y_vss $widest $p_ring_top] p_left p_bottom p_right p_upper
    foreach side {-1 1} {
        set y [expr {($y_pair_1 + $y_pair_2) / 2.0}]
        rect m1 [expr {$side * $guard_half}] [expr {$y - 0.25}] [expr {$side * $widest}] [expr {$y + 0.25}]
    }

    # PMOS well and ring, also the vdd rail
    set well_half [expr {-[dict get $load_row left] + $ring_clearance + $ring_width}]
    set well_half [expr {max($well_half, -[dict get $pcas_row left] + $ring_clearance + $ring_width)}]
    lassign [ring n -$well_half $y_well_ring $well_half $n_ring_top] n_left n_bottom n_right n_upper
    rect nwell [expr {-$well_half - 0.4}] [expr {$y_well_ring - 0.4}] \
        [expr {$well_half + 0.4}] [expr {$n_ring_top + 0.4}]

    # tail row: sources down to the rail, gates and the mirror drain on one bar
    foreach x [strips_of $tail_row vss] {
        strip_to $tail_row $x bottom $p_bottom
    }
    gate_bar $tail_row top {*}[fingers_span $tail_row ibias]
    foreach x [strips_of $tail_row ibias] {
        strip_to_bar $tail_row $x top
    }
    set tail_track [lindex [slots $tail_row 1] 0]
    track $tail_row tail $tail_track 0

    # pair rows
    set riser_n 1.0
    set pair_slots {}
    foreach pair_row [list $pair_1 $pair_2] {
        lassign [slots $pair_row 3] y_ndn y_tail_slot y_ndp
        track $pair_row ndn $y_ndn -$riser_n
        track $pair_row tail $y_tail_slot 0
        track $pair_row ndp $y_ndp $riser_n
        set y_inp [gate_bus $pair_row bottom inp $guard_left]
        set y_inn [gate_bus $pair_row top inn $guard_right]
        via2 $guard_left $y_inp
        via2 $guard_right $y_inn
        lappend pair_slots [list $y_ndn $y_tail_slot $y_ndp $y_inp $y_inn]
    }
    lassign $pair_slots slots_1 slots_2
    rect m3 [expr {$guard_left - 0.2}] [lindex $slots_1 3] [expr {$guard_left + 0.2}] [lindex $slots_2 3]
    rect m3 [expr {$guard_right - 0.2}] [lindex $slots_1 4] [expr {$guard_right + 0.2}] [lindex $slots_2 4]
    port_label inp m3 $guard_left [expr {([lindex $slots_1 3] + [lindex $slots_2 3]) / 2.0}]
    port_label inn m3 $guard_right [expr {([lindex $slots_1 4] + [lindex $slots_2 4]) / 2.0}]

    # pair dummies: gates by m1 bars and strips by an m2 strap, both to the guard ring
    foreach pair_row [list $pair_1 $pair_2] {
        set xs [strips_of $pair_row vss]
        set spans [fingers_of $pair_row vss]
        set y [dict get $pair_row y]
        foreach side {-1 1} edge [list $guard_left $guard_right] {
            set own {}
            foreach x $xs {
                if {$x * $side > 0} {
                    lappend own $x
                    via1 $x $y
                }
            }
            set inner [expr {$side < 0 ? [tcl::mathfunc::max {*}$own] : [tcl::mathfunc::min {*}$own]}]
            rect m2 [expr {$inner - $side * 0.16}] [expr {$y - $track_width / 2.0}] $edge [expr {$y + $track_width / 2.0}]
            via1 $edge $y
            set finger_edge {}
            foreach span $spans {
                if {[lindex $span 0] * $side > 0} {
                    lappend finger_edge [expr {$side < 0 ? [lindex $span 1] - 0.02 : [lindex $span 0] + 0.02}]
                }
            }
            set finger_edge [expr {$side < 0 ? [tcl::mathfunc::max {*}$finger_edge] : [tcl::mathfunc::min {*}$finger_edge]}]
            gate_bar $pair_row top $finger_edge $edge
            gate_bar $pair_row bottom $finger_edge $edge
        }
    }

    # tail riser
    riser 0 $tail_track [lindex $slots_2 1]
    via2 0 [lindex $slots_1 1]

    # NMOS cascodes
    lassign [slots $ncas_row 2] y_ncas_source y_ncas_drain
    set riser_out 2.0
    track $ncas_row ndn $y_ncas_source -$riser_n
    track $ncas_row ndp $y_ncas_source $riser_n
    track $ncas_row outn $y_ncas_drain -$riser_out
    track $ncas_row outp $y_ncas_drain $riser_out
    gate_bar $ncas_row top {*}[fingers_span $ncas_row vb1]

    # PMOS cascodes
    lassign [slots $pcas_row 2] y_pcas_drain y_pcas_source
    set riser_p 3.0
    track $pcas_row outn $y_pcas_drain -$riser_out
    track $pcas_row outp $y_pcas_drain $riser_out
    track $pcas_row pdn $y_pcas_source -$riser_p
    track $pcas_row pdp $y_pcas_source $riser_p
    gate_bar $pcas_row bottom {*}[fingers_span $pcas_row vb2]

    # loads: sources up to the rail
    set y_load_track [lindex [slots $load_row 1] 0]
    track $load_row pdn $y_load_track -$riser_p
    track $load_row pdp $y_load_track $riser_p
    foreach x [strips_of $load_row vdd] {
        strip_to $load_row $x top $n_upper
    }
    gate_bar $load_row bottom {*}[fingers_span $load_row cmfb]

    # risers between rows, mirrored
    foreach side {-1 1} {
        riser [expr {$side * $riser_n}] [lindex $slots_1 [expr {$side < 0 ? 0 : 2}]] $y_ncas_source
        via2 [expr {$side * $riser_n}] [lindex $slots_2 [expr {$side < 0 ? 0 : 2}]]
        riser [expr {$side * $riser_out}] $y_ncas_drain $y_pcas_drain
        riser [expr {$side * $riser_p}] $y_pcas_source $y_load_track
    }

    # ports
    set y_out [expr {($y_ncas_drain + $y_pcas_drain) / 2.0}]
    port_label outn m3 -$riser_out $y_out
    port_label outp m3 $riser_out $y_out
    port_label vss m1 0 [expr {$y_vss + $ring_width / 2.0}]
    port_label vdd m1 0 $n_upper
    port_label ibias m1 [expr {[lindex [fingers_span $tail_row ibias] 0] + 0.2}] [dict get $tail_row pad_top]
    port_label vb1 m1 [expr {[lindex [fingers_span $ncas_row vb1] 0] + 0.2}] [dict get $ncas_row pad_top]
    port_label vb2 m1 [expr {[lindex [fingers_span $pcas_row vb2] 0] + 0.2}] [dict get $pcas_row pad_bottom]
    port_label cmfb m1 [expr {[lindex [fingers_span $load_row cmfb] 0] + 0.2}] [dict get $load_row pad_bottom]

    # The gencells are flattened into the cell first, because Magic writes
    # the thick-oxide marker inconsistently where it spans parent and child.
    select top cell
    flatten ota
    load ota
    file mkdir [file join $root build gds]
    gds write [file join $root build gds ota.gds]
} message]} {
    puts stderr "ota layout: $message"
    exit 1
}
quit -noprompt
