# gm/ID tables of the 5 V devices: the reader and look_up
#
#   set nch [gomtra::load_tables nfet_g5v0d10v5 -corner ss -temp 125 -vdd 3]
#   gomtra::look_up $nch ID_W VGS 0.9 L 1 VDS 0.5 VSB 0.25
#   gomtra::look_up $nch VGS GM_ID 12 L 1 VDS 0.5
#
# Outputs are a table column (ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W
# CGS_W CGD_W CDB_W CDG_W CDS_W CSS_W ISUB_ID GSUB_ID), VGS, or a ratio of
# ID GM GDS GMB ISUB GSUB CGG CGS CGD CDB CDG CDS CSS W such as GM_CGG,
# GM_GDS or GSUB_GDS. As in
# the gm/ID starter kit, L defaults to the shortest length, VDS to half the
# supply and VSB to 0. PMOS values are magnitudes: VGS is VSG, VDS is VSD
# and VSB is VBS.

namespace eval gomtra {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kits {sky130A}
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable supplies {3 5.5}
    variable columns {VGS VDS VSB ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W
        CDG_W CDS_W CSS_W ISUB_ID GSUB_ID}
    variable quantities {ID_W GM_ID GDS_W GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W
        CDG_W CDS_W CSS_W ISUB_W GSUB_W}

    # Quantities interpolated as logarithms: drain current and fT rise
    # exponentially with VGS in weak inversion, gds moves by decades with
    # VDS near the saturation edge, and the substrate current and its slope
    # rise exponentially with VDS and steeply with VGS. Along VDS the drain
    # current is close to linear in triode, so it stays linear there.
    variable log_along_vgs {ID_W GDS_W FT ISUB_W GSUB_W}
    variable log_along_vds {GDS_W ISUB_W GSUB_W}

    # files: path -> the file's rows, checked; sheets: path and supply ->
    # the grid of the rows inside the supply
    variable files
    variable sheets
    array set files {}
    array set sheets {}
}

proc gomtra::fail {message} {
    return -code error -errorcode {GOMTRA TABLE} $message
}

proc gomtra::tag {value} {
    format %d [expr {round($value * 1000)}]
}

# Chooses device, corner, temperature and supply once; returns a handle
proc gomtra::load_tables {device args} {
    variable kits
    variable devices
    variable supplies
    variable root
    set options [dict create -corner {} -temp {} -vdd {} -kit sky130A \
        -dir [file join $root build tables] -width {}]
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            fail "load_tables: unknown option '$name', expected one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    dict with options {}
    if {$device ni $devices} {
        fail "load_tables: unknown device '$device', the tables hold [join $devices { and }]"
    }
    set kit ${-kit}
    if {$kit ni $kits} {
        fail "load_tables: unknown kit '$kit', the tables are built for [join $kits { and }]"
    }
    foreach name {-corner -temp -vdd} {
        if {[dict get $options $name] eq ""} {
            fail "load_tables: $device needs $name"
        }
    }
    foreach name {-temp -vdd} {
        if {![string is double -strict [dict get $options $name]]} {
            fail "load_tables: $name must be a number, not '[dict get $options $name]'"
        }
    }
    set pattern [format "%s_%s_t%s_l*" $device ${-corner} [format %g ${-temp}]]
    if {${-width} ne ""} {
        append pattern _w[tag ${-width}]
    }
    set paths [glob -nocomplain -directory ${-dir} $pattern.tbl.zst $pattern.tbl]
    if {${-width} eq ""} {
        set paths [lsearch -all -inline -not -regexp $paths {_w\d+\.tbl}]
    }
    if {[lsearch -exact -real $supplies ${-vdd}] < 0} {
        set paths {}
    }
    if {![llength $paths]} {
        fail "load_tables: no table for $device at corner ${-corner}, ${-temp} C, ${-vdd} V in ${-dir} (make tables builds them)"
    }
    set lengths {}
    foreach path $paths {
        regexp {_l(\d+)(_w\d+)?\.tbl} [file tail $path] -> nanometres
        dict set lengths [expr {$nanometres / 1000.0}] $path
    }
    dict create kit $kit device $device corner ${-corner} temp ${-temp} vdd ${-vdd} \
        lengths [lsort -real -stride 2 -index 0 $lengths]
}

proc gomtra::read_table {path} {
    # zstd skips a file it is given by a symbolic link, so it reads stdin
    set tools {.zst {zstd -dcq} .xz {xz -dc}}
    set extension [file extension $path]
    if {[dict exists $tools $extension]} {
        if {[catch {exec {*}[dict get $tools $extension] < $path} text]} {
            fail "table $path is truncated or corrupt: [lindex [split $text \n] 0]"
        }
    } else {
        set channel [open $path]
        set text [read $channel]
        close $channel
    }
    return $text
}

# A table row of count numbers, or a failure naming the table and line
proc gomtra::numeric_row {what number line count} {
    if {[catch {llength $line} found]} {
        fail "$what, line $number: garbled row '[string trim $line]'"
    }
    if {$found != $count} {
        fail "$what, line $number: garbled row '[string trim $line]' ($found numbers, not $count)"
    }
    foreach value $line {
        if {![string is double -strict $value]} {
            fail "$what, line $number: '$value' is not a number"
        }
    }
}

# The rows of one table file, each checked. The header must name the file's
# own kit, device, corner, temperature and length, and the column line
# every column; every row must hold one number for each column.
proc gomtra::table_rows {handle length path} {
    variable files
    variable columns
    if {[info exists files($path)]} {
        return $files($path)
    }
    set lines [split [string trimright [read_table $path] \n] \n]

    set expected [format "kit %s device %s corner %s temp %s length %s" \
        [dict get $handle kit] [dict get $handle device] [dict get $handle corner] \
        [format %g [dict get $handle temp]] [format %g $length]]
    foreach line [lrange $lines 0 3] {
        if {[string index $line 0] ne "#"} {
            fail "table $path: header ends early at '$line'"
        }
    }
    set described [lindex $lines 1]
    if {![regexp {^# kit (\S+) device (\S+) corner (\S+) temp (\S+) length (\S+) width } \
            $described -> kit device corner temp file_length]
        || ![string is double -strict $temp] || ![string is double -strict $file_length]
        || [format "kit %s device %s corner %s temp %g length %g" \
            $kit $device $corner $temp $file_length] ne $expected} {
        fail "table $path, line 2: header '[string range $described 2 end]' does not match $expected"
    }
    if {[lindex $lines 3] ne "# [join $columns { }]"} {
        fail "table $path, line 4: column line '[lindex $lines 3]' is not '# [join $columns { }]'"
    }

    set rows {}
    set number 4
    set count [llength $columns]
    foreach line [lrange $lines 4 end] {
        incr number
        numeric_row "table $path" $number $line $count
        lappend rows $line
    }
    set files($path) $rows
}

# The grid of one length inside the handle's supply: VSB, VDS and VGS values
# and, for every VSB and VDS, its rows along VGS and their gm/ID. A 3 V
# handle reads the rows of the file with VGS and VDS up to 3 V; the rows
# must fill the whole grid.
proc gomtra::sheet {handle length} {
    variable sheets
    set path [dict get $handle lengths $length]
    set vdd [dict get $handle vdd]
    if {[info exists sheets($path,$vdd)]} {
        return $sheets($path,$vdd)
    }
    set limit [expr {$vdd + 1e-9}]
    set buckets {}
    foreach row [table_rows $handle $length $path] {
        lassign $row gate drain body
        if {$gate <= $limit && $drain <= $limit} {
            dict lappend buckets [list $body $drain] $row
        }
    }

    set bodies [lsort -real -unique [lmap key [dict keys $buckets] {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key [dict keys $buckets] {lindex $key 1}]]
    set gates {}
    set grid [dict create path $path bodies $bodies drains $drains]
    dict for {key rows} $buckets {
        set rows [lsort -real -index 0 $rows]
        set these [lmap row $rows {lindex $row 0}]
        if {$gates eq ""} {
            set gates $these
        } elseif {$these ne $gates} {
            fail "table $path is not a whole grid: VSB [lindex $key 0], VDS [lindex $key 1] has [llength $these] VGS points, not [llength $gates]"
        }
        set place [lsearch -exact -real $bodies [lindex $key 0]],[lsearch -exact -real $drains [lindex $key 1]]
        dict set grid rows $place $rows
        dict set grid ratios $place [lmap row $rows {lindex $row 4}]
    }
    if {[dict size $buckets] != [llength $bodies] * [llength $drains]} {
        fail "table $path is not a whole grid: [dict size $buckets] VSB and VDS pairs, not [llength $bodies] x [llength $drains]"
    }
    if {[llength [lsort -unique $gates]] != [llength $gates]} {
        fail "table $path repeats a VGS point"
    }
    dict set grid gates $gates
    set sheets($path,$vdd) $grid
}

# interpolation

# Cubic Hermite interpolation on a grid of any spacing: the slope at each
# inner point is that of the parabola through its neighbours, and the end
# intervals use the secant.
proc gomtra::cubic {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    set i [lsearch -sorted -real -bisect $xs $x]
    if {$i < 0} {
        set i 0
    } elseif {$i >= $last} {
        set i [expr {$last - 1}]
    }
    if {$last == 0} {
        return [lindex $ys 0]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    set h [expr {$x1 - $x0}]
    set secant [expr {($y1 - $y0) / $h}]
    set m0 $secant
    set m1 $secant
    if {$i > 0} {
        set hp [expr {$x0 - [lindex $xs $i-1]}]
        set dp [expr {($y0 - [lindex $ys $i-1]) / $hp}]
        set m0 [expr {($h * $dp + $hp * $secant) / ($h + $hp)}]
    }
    if {$i + 1 < $last} {
        set hn [expr {[lindex $xs $i+2] - $x1}]
        set dn [expr {([lindex $ys $i+2] - $y1) / $hn}]
        set m1 [expr {($hn * $secant + $h * $dn) / ($h + $hn)}]
    }
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $h * $m0
        + (-2 * $t3 + 3 * $t2) * $y1 + ($t3 - $t2) * $h * $m1}
}

# Interpolates with the quantity's own transform on this axis
proc gomtra::along {quantity axis xs ys x} {
    variable log_along_$axis
    if {$quantity in [set log_along_$axis]} {
        set positive 1
        foreach y $ys {
            if {$y <= 0} {
                set positive 0
                break
            }
        }
        if {$positive} {
            return [expr {exp([cubic $xs [lmap y $ys {expr {log($y)}}] $x])}]
        }
    }
    cubic $xs $ys $x
}

# The indices of the grid points that a cubic at x uses
proc gomtra::neighbours {xs x} {
    set last [expr {[llength $xs] - 1}]
    set i [lsearch -sorted -real -bisect $xs $x]
    set i [expr {max(0, min($i, $last - 1))}]
    set first [expr {max(0, $i - 1)}]
    set end [expr {min($last, $i + 2)}]
    set result {}
    for {set k $first} {$k <= $end} {incr k} {
        lappend result $k
    }
    return $result
}

# Every quantity of one VDS column at a VGS, from the four rows around it
proc gomtra::in_column {grid body drain gate {wanted {}}} {
    variable quantities
    variable columns
    if {$wanted eq ""} {
        set wanted $quantities
    }
    set gates [dict get $grid gates]
    set rows [dict get $grid rows $body,$drain]
    set used [neighbours $gates $gate]
    set xs [lmap k $used {lindex $gates $k}]
    set rows [lmap k $used {lindex $rows $k}]
    set values {}
    foreach quantity $wanted {
        switch $quantity {
            GDS_W - ISUB_W - GSUB_W {
                set index [lsearch -exact $columns [string map {_W _ID} $quantity]]
                set ys [lmap row $rows {expr {[lindex $row $index] * [lindex $row 3]}}]
            }
            default {
                set index [lsearch -exact $columns $quantity]
                set ys [lmap row $rows {lindex $row $index}]
            }
        }
        dict set values $quantity [along $quantity vgs $xs $ys $gate]
    }
    return $values
}

# Every quantity at one VSB of the grid, a VDS and, for each VDS column, its
# own VGS (a list of the same length as the columns used)
proc gomtra::across_columns {grid body drain gate_of {wanted {}}} {
    variable quantities
    if {$wanted eq ""} {
        set wanted $quantities
    }
    set drains [dict get $grid drains]
    set exact [lsearch -exact -real $drains $drain]
    if {$exact >= 0} {
        set used [list $exact]
    } else {
        set used [neighbours $drains $drain]
    }

    # Near the ends of the gm/ID range an outer column may not reach the
    # target; the two columns around VDS must.
    set upper [lsearch -sorted -real -bisect $drains $drain]
    set kept {}
    set gates {}
    foreach j $used {
        if {[catch {{*}$gate_of $grid $body $j} gate]} {
            if {$exact >= 0 || $j == $upper || $j == $upper + 1} {
                return -code error -errorcode {GOMTRA TABLE} $gate
            }
            continue
        }
        lappend kept $j
        lappend gates $gate
    }
    set used $kept
    set xs [lmap j $used {lindex $drains $j}]
    set points [lmap j $used gate $gates {in_column $grid $body $j $gate $wanted}]
    set values [dict create VGS [cubic $xs $gates $drain]]
    foreach quantity $wanted {
        set ys [lmap point $points {dict get $point $quantity}]
        dict set values $quantity [along $quantity vds $xs $ys $drain]
    }
    return $values
}

proc gomtra::fixed_gate {gate grid body column} {
    return $gate
}

# The VGS of one column where gm/ID equals the target, on the branch above
# the gm/ID peak. A target above the peak or below the value at the highest
# VGS is outside the table.
proc gomtra::gate_at_ratio {target where grid body column} {
    set gates [dict get $grid gates]
    set ratios [dict get $grid ratios $body,$column]
    set peak 0
    foreach ratio $ratios index [lsearch -all $ratios *] {
        if {$ratio > [lindex $ratios $peak]} {
            set peak $index
        }
    }
    set drain [lindex [dict get $grid drains] $column]
    set body_value [lindex [dict get $grid bodies] $body]
    if {$target > [lindex $ratios $peak]} {
        fail "look_up: GM_ID $target is above the table's largest, [format %g [lindex $ratios $peak]], $where at VDS [format %g $drain], VSB [format %g $body_value]"
    }
    if {$target < [lindex $ratios end]} {
        fail "look_up: GM_ID $target is below the table's smallest, [format %g [lindex $ratios end]] at VGS [format %g [lindex $gates end]], $where at VDS [format %g $drain], VSB [format %g $body_value]"
    }
    for {set i $peak} {$i < [llength $ratios] - 1} {incr i} {
        if {[lindex $ratios $i+1] <= $target} {
            break
        }
    }
    set low [lindex $gates $i]
    set high [lindex $gates $i+1]
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[cubic $gates $ratios $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Lagrange cubic through all four VSB values, which follows the square-root
# body effect closely
proc gomtra::across_bodies {quantity bodies ys body} {
    variable log_along_vgs
    set logarithm [expr {$quantity in $log_along_vgs}]
    if {$logarithm} {
        foreach y $ys {
            if {$y <= 0} {
                set logarithm 0
            }
        }
    }
    if {$logarithm} {
        set ys [lmap y $ys {expr {log($y)}}]
    }
    set result 0.0
    foreach xi $bodies yi $ys {
        set term $yi
        foreach xj $bodies {
            if {$xj != $xi} {
                set term [expr {$term * ($body - $xj) / ($xi - $xj)}]
            }
        }
        set result [expr {$result + $term}]
    }
    expr {$logarithm ? exp($result) : $result}
}

proc gomtra::output {values name where} {
    set direct {ID_W GM_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W CDG_W CDS_W CSS_W VGS VDS VSB}
    if {$name in $direct} {
        return [dict get $values $name]
    }
    set id [dict get $values ID_W]
    set base [dict create ID $id GM [expr {[dict get $values GM_ID] * $id}] \
        GDS [dict get $values GDS_W] GMB [expr {[dict get $values GMB_ID] * $id}] \
        ISUB [dict get $values ISUB_W] GSUB [dict get $values GSUB_W] \
        CGG [dict get $values CGG_W] CGS [dict get $values CGS_W] \
        CGD [dict get $values CGD_W] CDB [dict get $values CDB_W] CDG [dict get $values CDG_W] CDS [dict get $values CDS_W] \
        CSS [dict get $values CSS_W] W 1.0]
    if {![regexp {^([A-Z]+)_([A-Z]+)$} $name -> top bottom]
            || ![dict exists $base $top] || ![dict exists $base $bottom]} {
        fail "look_up: unknown output '$name' $where"
    }
    expr {[dict get $base $top] / [dict get $base $bottom]}
}

proc gomtra::look_up {handle name args} {
    set where "for [dict get $handle device] at [dict get $handle corner], [dict get $handle temp] C, [dict get $handle vdd] V"
    set results [lmap values [operating_points $handle {*}$args] {
        output $values $name "$where, L [dict get $values L]"
    }]
    if {[llength $results] == 1} {
        return [lindex $results 0]
    }
    return $results
}

# Every quantity at one bias, as a dict with the inputs L, VGS, VDS and VSB
proc gomtra::operating_point {handle args} {
    set points [operating_points $handle {*}$args]
    if {[llength $points] != 1} {
        fail "operating_point: give one bias, not [llength $points]"
    }
    lindex $points 0
}

# ID/W alone at a VGS, for the searches that solve for a current
proc gomtra::current_density {handle length gate drain body} {
    set values [lindex [operating_points $handle -only ID_W L $length VGS $gate VDS $drain VSB $body] 0]
    dict get $values ID_W
}

proc gomtra::operating_points {handle args} {
    set where "for [dict get $handle device] at [dict get $handle corner], [dict get $handle temp] C, [dict get $handle vdd] V"
    set lengths [dict keys [dict get $handle lengths]]
    set inputs [dict create L [lindex $lengths 0] VDS [expr {[dict get $handle vdd] / 2.0}] VSB 0]
    set wanted {}
    if {[lindex $args 0] eq "-only"} {
        set wanted [lindex $args 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args] % 2} {
        fail "look_up: inputs come in name and value pairs, not '$args'"
    }
    foreach {input value} $args {
        if {$input ni {L VGS GM_ID VDS VSB}} {
            fail "look_up: unknown input '$input', expected L, VGS or GM_ID, VDS and VSB"
        }
        foreach item $value {
            if {![string is double -strict $item]} {
                fail "look_up: $input must be a number, not '$item'"
            }
        }
        dict set inputs $input $value
    }
    if {[dict exists $inputs VGS] == [dict exists $inputs GM_ID]} {
        fail "look_up: give either VGS or GM_ID $where"
    }
    set length [dict get $inputs L]
    set match [lsearch -exact -real $lengths $length]
    if {$match < 0} {
        fail "look_up: L $length is not a table length ([join $lengths {, }]) $where"
    }
    set grid [sheet $handle [lindex $lengths $match]]
    set where "$where, L $length"

    set drain [dict get $inputs VDS]
    set body [dict get $inputs VSB]
    set drains [dict get $grid drains]
    set bodies [dict get $grid bodies]
    set gates [dict get $grid gates]
    if {$drain < [lindex $drains 0] || $drain > [lindex $drains end]} {
        fail "look_up: VDS $drain is outside the table's [format %g [lindex $drains 0]] to [format %g [lindex $drains end]] V $where"
    }
    if {$body < [lindex $bodies 0] || $body > [lindex $bodies end]} {
        fail "look_up: VSB $body is outside the table's [format %g [lindex $bodies 0]] to [format %g [lindex $bodies end]] V $where"
    }

    if {[dict exists $inputs VGS]} {
        set primary VGS
    } else {
        set primary GM_ID
    }
    set results {}
    foreach value [dict get $inputs $primary] {
        if {$primary eq "VGS" && ($value < [lindex $gates 0] || $value > [lindex $gates end])} {
            fail "look_up: VGS $value is outside the table's [format %g [lindex $gates 0]] to [format %g [lindex $gates end]] V $where"
        }
        if {$primary eq "VGS"} {
            set values [at_bias $grid $primary $value $drain $body $where $wanted]
        } else {
            set values [at_bias $grid $primary $value $drain $body $where]
        }
        dict set values VDS $drain
        dict set values VSB $body
        dict set values L $length
        lappend results $values
    }
    return $results
}

# Every quantity at a VGS or gm/ID, a VDS and a VSB. Between VSB grid values
# every VSB sheet is read at the same overdrive VGS - VTH, or at the same
# gm/ID, and each quantity is interpolated across the four sheets. At a
# fixed VGS the current in weak inversion moves with the threshold, which
# is not linear in VSB.
proc gomtra::at_bias {grid primary value drain body where {wanted {}}} {
    variable quantities
    if {$wanted eq ""} {
        set wanted $quantities
    }
    set bodies [dict get $grid bodies]
    set gates [dict get $grid gates]
    set exact [lsearch -exact -real $bodies $body]
    set all [lsearch -all $bodies *]
    if {$primary eq "GM_ID"} {
        set gate_of [list gate_at_ratio $value $where]
        if {$exact >= 0} {
            return [across_columns $grid $exact $drain $gate_of]
        }
        # A gm/ID near the peak may lie beyond the sheets further from the
        # VSB asked for, so only the two around it must reach it.
        set upper [lsearch -sorted -real -bisect $bodies $body]
        set used {}
        set sheets {}
        foreach k $all {
            if {[catch {across_columns $grid $k $drain $gate_of} sheet]} {
                if {$k == $upper || $k == $upper + 1} {
                    return -code error -errorcode {GOMTRA TABLE} $sheet
                }
                continue
            }
            lappend used [lindex $bodies $k]
            lappend sheets $sheet
        }
        set bodies $used
    } else {
        if {$exact >= 0} {
            set values [across_columns $grid $exact $drain [list fixed_gate $value] $wanted]
            dict set values VGS $value
            return $values
        }
        set thresholds [lmap k $all {
            dict get [across_columns $grid $k $drain [list fixed_gate $value] VTH] VTH
        }]
        set threshold [across_bodies VTH $bodies $thresholds $body]
        set sheets [lmap k $all own $thresholds {
            set shifted [expr {min(max($value - $threshold + $own, [lindex $gates 0]), [lindex $gates end])}]
            across_columns $grid $k $drain [list fixed_gate $shifted] $wanted
        }]
    }
    set values {}
    foreach quantity [list {*}$wanted VGS] {
        dict set values $quantity [across_bodies $quantity $bodies \
            [lmap sheet $sheets {dict get $sheet $quantity}] $body]
    }
    if {$primary eq "VGS"} {
        dict set values VGS $value
        dict set values VTH $threshold
        return $values
    }
    refine $grid $value $drain $body $where [dict get $values VGS]
}

# Between VSB grid values the gm/ID lookup is made the inverse of the VGS
# lookup: from the blended estimate, secant steps on VGS until the VGS
# lookup gives the target gm/ID. Near the gm/ID peak the slope vanishes and
# the estimate stands.
proc gomtra::refine {grid target drain body where gate} {
    set gates [dict get $grid gates]
    set values [at_bias $grid VGS $gate $drain $body $where]
    set step 0.002
    for {set iteration 0} {$iteration < 8} {incr iteration} {
        set miss [expr {[dict get $values GM_ID] - $target}]
        if {abs($miss) <= 1e-6 * $target} {
            break
        }
        set next [at_bias $grid VGS [expr {$gate + $step}] $drain $body $where]
        set slope [expr {([dict get $next GM_ID] - [dict get $values GM_ID]) / $step}]
        if {$slope >= 0} {
            break
        }
        set gate [expr {min(max($gate - $miss / $slope, [lindex $gates 0]), [lindex $gates end])}]
        set values [at_bias $grid VGS $gate $drain $body $where]
        set step [expr {max(1e-4, min(0.002, abs($miss / $slope)))}]
    }
    return $values
}
