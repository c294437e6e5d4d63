#!/usr/bin/env tclsh
# Device tables for one process corner, swept by tables/sweep.sp
#   tclsh tables/build.tcl CORNER OUTDIR
#   tclsh tables/build.tcl widths OUTDIR     tt, 27 C, at the second width (make accuracy)

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# axes that the sweep walks
set kit sky130A
set corners {tt ss ff sf fs}
set lengths {0.5 0.8 1 2 4}
set bodies {0 0.25 0.5 1.0}
set temps {-40 27 125}
set supplies {3 5.5}
set width 5
set second_width 1
set devices {n nfet_g5v0d10v5 p pfet_g5v0d10v5}
set columns {VGS VDS VSB ID_W GM_ID GDS_ID GMB_ID FT VDSAT VTH CGG_W CGS_W CGD_W CDB_W CDG_W CDS_W CSS_W ISUB_ID GSUB_ID}

# VGS and VDS parts as start, stop and step; every pair of parts is one dc
# sweep. VDS steps 100 mV from 1.1 to 4.0 V, where the substrate current's
# slope rises steeply (1.4 to 2.2 times per 100 mV on an NMOS at ss, 125 C).
set gate_parts {{0 1.5 0.05} {1.6 2.5 0.1} {2.75 5.5 0.25}}
set drain_parts {{0.025 1.0 0.025} {1.1 4.0 0.1} {4.25 5.5 0.25}}

# A finger inside a folded unit shares its source and drain with the next
# finger, so each side gets half of a 0.29 um contacted diffusion, as Magic
# extracts it.
proc diffusion {w} {
    set area [expr {0.145 * $w}]
    set perimeter [expr {$w + 0.29}]
    format "ad=%g as=%g pd=%g ps=%g" $area $area $perimeter $perimeter
}

proc tag {value} {
    format %d [expr {round($value * 1000)}]
}

proc table_name {device corner temp length {width {}}} {
    set name [format "%s_%s_t%s_l%s" $device $corner $temp [tag $length]]
    if {$width ne ""} {
        append name _w[tag $width]
    }
    return $name.tbl.zst
}

# The values of an axis given as parts of start, stop and step
proc axis {parts} {
    set values {}
    foreach part $parts {
        lassign $part start stop step
        set count [expr {round(($stop - $start) / $step)}]
        for {set i 0} {$i <= $count} {incr i} {
            lappend values [expr {round(($start + $i * $step) * 1e6) / 1e6}]
        }
    }
    return $values
}

proc model_lines {process} {
    set kit [file join $::env(PDK_ROOT) $::kit libs.tech combined]
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach file [list parameters_fet_$process parameters_res_nom parameters_cap_nom \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $file.spice]"
    }
    foreach file [list corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    return $lines
}

proc corner_deck {process temps width} {
    set lines [list "* $process models and devices for tables/sweep.sp, written by tables/build.tcl"]
    lappend lines {*}[model_lines $process]

    lappend lines "" "* NMOS bodies below ground, PMOS bodies above"
    foreach body $::bodies {
        set body_tag [tag $body]
        lappend lines "Vbn$body_tag bn$body_tag 0 [expr {-$body}]" "Vbp$body_tag bp$body_tag 0 $body"
    }

    lappend lines ""
    foreach {type device} $::devices {
        foreach length $::lengths {
            foreach body $::bodies {
                lappend lines [format "X%s%sb%s d%s g%s 0 b%s%s sky130_fd_pr__%s W=%g L=%g nf=1 %s" \
                    $type [tag $length] [tag $body] $type $type $type [tag $body] \
                    $device $width $length [diffusion $width]]
            }
        }
    }

    set length_tags [lmap length $::lengths {tag $length}]
    set body_tags [lmap body $::bodies {tag $body}]
    lappend lines "" ".control" \
        "set lengths = ( $length_tags )" \
        "set bodies = ( $body_tags )" \
        "set temps = ( $temps )" \
        "set width = $width" \
        "set gate_parts = ( [join [lmap part $::gate_parts {format {"%s"} $part}]] )" \
        "set drain_parts = ( [join [lmap part $::drain_parts {format {"%s"} $part}]] )" \
        ".endc"
    return "[join $lines \n]\n"
}

# Runs ngspice on the sweep in a folder of its own. An error line, a
# missing end mark or a non-zero exit stops the build.
proc run_sweep {folder process temps width} {
    run_deck $folder $process sweep.sp [corner_deck $process $temps $width]
}

# Runs a sweep deck of tables/ in a fresh folder with its corner file;
# returns the log
proc run_deck {folder label deck corner} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    write_text [file join $folder corner.spice] $corner
    file copy [file join $::here $deck] [file join $folder $deck]

    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& sweep.log << ""} message]
    cd $start

    set log [read_text [file join $folder sweep.log]]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|no such vector|not available|failed|singular} $line]} {
            error "tables: $label: ngspice: [string trim $line] (see $folder/sweep.log)"
        }
    }
    if {![regexp -line {^sweep done$} $log]} {
        error "tables: $label: ngspice stopped before the end of the sweep (see $folder/sweep.log)"
    }
    if {$status} {
        error "tables: $label: ngspice failed: $message"
    }
    return $log
}

# The rows of a table in the order the sweep writes them: for each pair of a
# VGS part and a VDS part, each VSB, each VDS of the part and each VGS of the
# part. For every row this gives its VGS, VDS and VSB as ngspice prints them,
# and the rows and weights of its three-point difference along VDS: central
# on the uneven grid, one-sided at the two ends. It is worked out once for
# all the tables of a run.
proc sweep_order {gate_parts drain_parts bodies} {
    variable orders
    set key [list $gate_parts $drain_parts $bodies]
    if {[info exists orders($key)]} {
        return $orders($key)
    }
    set drains [axis $drain_parts]
    set last [expr {[llength $drains] - 1}]
    if {$last < 2} {
        error "tables: substrate slopes need three VDS values, not [llength $drains]"
    }
    for {set j 0} {$j <= $last} {incr j} {
        set centre [expr {min(max($j, 1), $last - 1)}]
        lassign [lrange $drains $centre-1 $centre+1] x0 x1 x2
        set h0 [expr {$x1 - $x0}]
        set h1 [expr {$x2 - $x1}]
        if {$j < $centre} {
            set weights [list [expr {-(2 * $h0 + $h1) / ($h0 * ($h0 + $h1))}] \
                [expr {($h0 + $h1) / ($h0 * $h1)}] [expr {-$h0 / ($h1 * ($h0 + $h1))}]]
        } elseif {$j > $centre} {
            set weights [list [expr {$h1 / ($h0 * ($h0 + $h1))}] \
                [expr {-($h0 + $h1) / ($h0 * $h1)}] [expr {(2 * $h1 + $h0) / ($h1 * ($h0 + $h1))}]]
        } else {
            set weights [list [expr {-$h1 / ($h0 * ($h0 + $h1))}] \
                [expr {($h1 - $h0) / ($h0 * $h1)}] [expr {$h0 / ($h1 * ($h0 + $h1))}]]
        }
        set stencil($j) [list [expr {$centre - 1}] $centre [expr {$centre + 1}] $weights]
    }

    set leads {}
    set places {}
    set row 0
    foreach gate_part $gate_parts {
        set gates [axis [list $gate_part]]
        set first 0
        foreach drain_part $drain_parts {
            set these [axis [list $drain_part]]
            foreach body $bodies {
                foreach drain $these j [lsearch -all $these *] {
                    foreach gate $gates {
                        lappend leads [format "% .3e % .3e % .3e " $gate $drain $body]
                        lappend places $gate $body [expr {$first + $j}]
                        set at($gate,$body,[expr {$first + $j}]) $row
                        incr row
                    }
                }
            }
            incr first [llength $these]
        }
    }
    set neighbours {}
    set weights {}
    foreach {gate body j} $places {
        lassign $stencil($j) j0 j1 j2 these
        lappend neighbours $at($gate,$body,$j0) $at($gate,$body,$j1) $at($gate,$body,$j2)
        lappend weights {*}$these
    }
    set orders($key) [list $leads $neighbours $weights]
}

# Substrate slope of every row: d|isub|/dVDS at the row's VGS and VSB over
# ID, from the isub (ISUB_ID times ID_W) of its VDS neighbours. A difference
# of log(isub), times isub, is exact for an exponential; a plain difference
# of isub stands where one of the three is not positive. Every row must be
# the one the sweep order puts there, so a missing neighbour fails. Only the
# lead, ID_W and ISUB_ID of a row are read: ngspice prints every number in
# 11 characters, and a row that is not 18 of them is read word by word.
# Returns the rows with the slope appended.
proc substrate_slopes {lines source {gate_parts {}} {drain_parts {}} {bodies {}}} {
    foreach name {gate_parts drain_parts bodies} {
        if {[set $name] eq ""} {
            set $name [set ::$name]
        }
    }
    lassign [sweep_order $gate_parts $drain_parts $bodies] leads neighbours weights
    if {[llength $lines] > [llength $leads]} {
        error "tables: $source has [llength $lines] rows, the sweep order [llength $leads]"
    }

    set ratios {}
    set currents {}
    set number 0
    set isubs [lmap line $lines lead $leads {
        incr number
        if {[string length $line] == 198 && [string equal -length 33 $line $lead]} {
            set current [string range $line 33 43]
            set ratio [string range $line 187 197]
        } else {
            lassign [row_fields $line $lead $source $number] current ratio
        }
        lappend ratios $ratio
        lappend currents $current
        expr {$ratio * $current}
    }]

    if {[tcl::mathfunc::min {*}$isubs] > 0} {
        set logs [lmap isub $isubs {expr {log($isub)}}]
        set slopes [lmap ratio $ratios {i0 i1 i2} $neighbours {w0 w1 w2} $weights {
            expr {$ratio * ($w0 * [lindex $logs $i0] + $w1 * [lindex $logs $i1] + $w2 * [lindex $logs $i2])}
        }]
    } else {
        set slopes [lmap ratio $ratios current $currents {i0 i1 i2} $neighbours {w0 w1 w2} $weights {
            lassign [lmap i [list $i0 $i1 $i2] {lindex $isubs $i}] y0 y1 y2
            if {$y0 > 0 && $y1 > 0 && $y2 > 0} {
                expr {$ratio * ($w0 * log($y0) + $w1 * log($y1) + $w2 * log($y2))}
            } else {
                expr {($w0 * $y0 + $w1 * $y1 + $w2 * $y2) / $current}
            }
        }]
    }
    format [row_format [llength $lines]] {*}$lines {*}$slopes
}

# The format that puts each row and its slope on a line, made once for
# each row count, because formatting all slopes in one call is the quickest
proc row_format {count} {
    variable row_formats
    if {![info exists row_formats($count)]} {
        set text {}
        for {set i 1} {$i <= $count} {incr i} {
            append text "%$i\$s%[expr {$i + $count}]\$ .3e \n"
        }
        set row_formats($count) $text
    }
    return $row_formats($count)
}

# ID_W and ISUB_ID of a row read word by word; the row must be the one the
# sweep order puts there
proc row_fields {line lead source number} {
    lassign [lmap value $lead {format %g $value}] gate drain body
    if {$line eq ""} {
        error "tables: $source has no row at VGS $gate, VDS $drain, VSB $body (row $number)"
    }
    if {[catch {llength $line} count] || $count != 18} {
        error "tables: $source, row $number: garbled row '[string trim $line]'"
    }
    foreach value $line {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "tables: $source, row $number: '$value' is not a number"
        }
    }
    lassign $line found_gate found_drain found_body current
    if {[format "% .3e % .3e % .3e " $found_gate $found_drain $found_body] ne $lead} {
        lassign [lmap value [list $found_gate $found_drain $found_body] {format %g $value}] \
            found_gate found_drain found_body
        error "tables: $source has no row at VGS $gate, VDS $drain, VSB $body (row $number is at VGS $found_gate, VDS $found_drain, VSB $found_body)"
    }
    list $current [lindex $line end]
}

# Writes one table: a header that names the generator, the axes and the
# columns, then the rows ngspice wrote with the substrate slope appended,
# compressed by zstd. The row count must be what ngspice reported for the
# sweeps behind the table, and a value that ngspice could not compute stops
# the build. We use zstd because xz took about 7 s of each corner's 30 s,
# ten times as long, for a fifth less space.
proc write_table {text source table_path device process temp length width expected} {
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] != $expected} {
        error "tables: $source has [llength $lines] rows, ngspice swept $expected points"
    }
    foreach word {nan NaN inf Inf} {
        if {[string match *$word* $text]} {
            error "tables: $source has a value ngspice could not compute ($word)"
        }
    }
    set header [list \
        "# device table written by tables/sweep.sp through tables/build.tcl" \
        "# kit $::kit device $device corner $process temp $temp length $length width $width" \
        "# units V, A/um, 1/V, Hz, F/um" \
        "# [join $::columns { }]"]
    set channel [open "|[list zstd -q -2 -T1 -c > $table_path]" w]
    puts $channel [join $header \n]
    puts -nonewline $channel [substrate_slopes $lines $source]
    close $channel
}

# The rows ngspice wrote, read as bytes, which is quicker and the same for
# plain ASCII
proc read_rows {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Points of each dc sweep at each temperature, in the order the sweep runs
# them; each must be its parts' grid
proc swept_points {folder temps} {
    set counts [regexp -all -inline {No\. of Data Rows : (\d+)} [read_text [file join $folder sweep.log]]]
    set counts [lmap {- count} $counts {set count}]
    set parts [expr {[llength $::gate_parts] * [llength $::drain_parts]}]
    if {[llength $counts] != $parts * [llength $temps]} {
        error "tables: $folder/sweep.log reports [llength $counts] sweeps, expected [expr {$parts * [llength $temps]}]"
    }
    set grid {}
    foreach gate $::gate_parts {
        foreach drain $::drain_parts {
            lappend grid [expr {[llength [axis [list $gate]]] * [llength [axis [list $drain]]]}]
        }
    }
    set result {}
    foreach temp $temps {
        set these [lrange $counts 0 $parts-1]
        set counts [lrange $counts $parts end]
        if {$these ne $grid} {
            error "tables: $folder/sweep.log at $temp C reports sweeps of $these points, expected $grid"
        }
        dict set result $temp [tcl::mathop::+ {*}$these]
    }
    return $result
}

proc build {process outdir temps width {second 0}} {
    set folder [file join $outdir run [expr {$second ? "${process}_w[tag $width]" : $process}]]
    run_sweep $folder $process $temps $width
    set points [swept_points $folder $temps]
    set written 0
    foreach {type device} $::devices {
        foreach temp $temps {
            foreach length $::lengths {
                set path [file join $folder [format "%s_t%s_l%s.rows" $type $temp [tag $length]]]
                if {![file exists $path]} {
                    error "tables: ngspice wrote no rows for $device at $process, $temp C, L $length"
                }
                set expected [expr {[dict get $points $temp] * [llength $::bodies]}]
                set name [table_name $device $process $temp $length [expr {$second ? $width : ""}]]
                write_table [read_rows $path] $path [file join $outdir $name] \
                    $device $process $temp $length $width $expected
                file delete $path
                incr written
            }
        }
    }
    return $written
}

# A few rows of one table, for the reader's and the sizer's tests: the
# points of a small VGS x VDS x VSB grid, in the table's own format
proc sample {tables outdir device process temp length gates drains bodies} {
    set name [table_name $device $process $temp $length]
    set text [exec zstd -dcq [file join $tables $name]]
    set lines [split [string trimright $text \n] \n]
    set kept [list "# device table written by tables/sweep.sp through tables/build.tcl, cut to a few rows by tables/build.tcl sample"]
    lappend kept {*}[lrange $lines 1 3]
    foreach line [lrange $lines 4 end] {
        lassign $line gate drain body
        if {[lsearch -exact -real $gates $gate] >= 0 && [lsearch -exact -real $drains $drain] >= 0
                && [lsearch -exact -real $bodies $body] >= 0} {
            lappend kept $line
        }
    }
    set expected [expr {4 + [llength $gates] * [llength $drains] * [llength $bodies]}]
    if {[llength $kept] != $expected} {
        error "tables: $name gave [expr {[llength $kept] - 4}] sample rows, expected [expr {$expected - 4}]"
    }
    write_text [file join $outdir [file rootname $name]] "[join $kept \n]\n"
}

proc samples {tables outdir} {
    set gates {}
    for {set i 14} {$i <= 24} {incr i} {
        lappend gates [format %.2f [expr {$i * 0.05}]]
    }
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        sample $tables $outdir $device ss 125 1 $gates {0.2 0.225 0.25 0.275 0.3} $::bodies
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 3 && [lindex $argv 0] eq "sample"} {
        if {[catch {samples [lindex $argv 1] [lindex $argv 2]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tables/build.tcl CORNER|widths OUTDIR"
        puts stderr "       tclsh tables/build.tcl sample TABLEDIR OUTDIR"
        exit 2
    }
    lassign $argv what outdir
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    file mkdir $outdir
    if {[catch {
        if {$what eq "widths"} {
            set count [build tt $outdir 27 $second_width 1]
        } elseif {$what in $corners} {
            set count [build $what $outdir $temps $width]
        } else {
            error "tables: unknown corner '$what', expected one of $corners or widths"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts "tables: $what: $count tables in $outdir"
}
