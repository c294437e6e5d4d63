#!/usr/bin/env tclsh
# Transient cost of benches/int_cost.sp at tt on the schematic under each
# option set below, one ngspice run at a time on one thread.
#   tclsh benches/int_cost.tcl build/cost [cycles]

set benches [file dirname [file normalize [info script]]]
source [file join [file dirname $benches] tables build.tcl]

set process tt
set vdd 3.3
set temp 27
set cycles 256
set period 78.125e-9

# Other jobs on the machine move a run's processor time by up to 40 %, so
# each set runs three times and the least time counts. Time points and
# Newton iterations do not depend on the load.
set repeats 3

# name, text changes to the deck, a line added to it; the last set joins
# the two cheapest changes that keep the Sparse solver
set variants {
    baseline    {} {}
    reltol_1e-4 {} {.option reltol=1e-4}
    reltol_1e-5 {} {.option reltol=1e-5}
    tmax_0.2n   {tmax=0.5n tmax=0.2n} {}
    tmax_1n     {tmax=0.5n tmax=1n} {}
    tmax_2n     {tmax=0.5n tmax=2n} {}
    gear        {} {.option method=gear}
    klu         {} {.option klu}
    xspice      {int_loop.inc int_loop_digital.inc} {}
    gear_tmax_2n {tmax=0.5n tmax=2n} {.option method=gear}
}

proc fail {message} {
    error "int_cost: $message"
}

# the deck with its includes as whole paths, models ahead
proc deck {changes extra} {
    set lines [list "* $::process, $::vdd V, $::temp C, written by benches/int_cost.tcl"]
    lappend lines {*}[model_lines $::process] ".temp $::temp" ".param vdd=$::vdd"
    set body [read_text [file join $::benches int_cost.sp]]
    set body [string map [concat [list cycles=256 cycles=$::cycles] $changes] $body]
    foreach line [lrange [split $body \n] 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file normalize [file join $::benches $path]]"
        }
        if {$line eq ".end" && $extra ne ""} {
            lappend lines $extra
        }
        lappend lines $line
    }
    join $lines \n
}

# processor seconds from GNU time's last line, user and system added
proc cpu_seconds {log} {
    set lines [split [string trim $log] \n]
    if {![regexp {^cpu ([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> user system]} {
        fail "no processor time at the end of the run's log"
    }
    expr {$user + $system}
}

# ngspice's own count of time points and Newton iterations
proc work {log} {
    if {![regexp -line {^Transient timepoints = (\d+)$} $log -> points]
            || ![regexp -line {^Transient iterations = (\d+)$} $log -> iterations]} {
        fail "no transient counts in the run's log"
    }
    list $points $iterations
}

# The DAC's choice in each phase 2 (1 for selp, 0 for seln), and the
# smallest comparator input at a strobe with its cycle. The first strobe
# meets the tie that the loop's offset decides, so it is left out.
proc decisions {path} {
    set bits {}
    set cycle 0
    set strobe 1
    set closest {}
    set when [expr {$::period / 2 + 20e-9}]
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            fail "$path: not a line of six numbers: $line"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                fail "$path: not a line of six numbers: $line"
            }
        }
        lassign $line time selp - seln - compare
        if {$strobe < $::cycles && $time >= $strobe * $::period + 0.3e-9} {
            set input [expr {abs($compare - 1e-6)}]
            if {$closest eq "" || $input < [lindex $closest 0]} {
                set closest [list $input $strobe]
            }
            incr strobe
        }
        while {$time >= $when && $cycle < $::cycles} {
            if {$selp > $::vdd / 2 && $seln < $::vdd / 2} {
                append bits 1
            } elseif {$seln > $::vdd / 2 && $selp < $::vdd / 2} {
                append bits 0
            } else {
                fail "$path: no DAC choice at [format %.4g $time] s"
            }
            incr cycle
            set when [expr {($cycle + 0.5) * $::period + 20e-9}]
        }
    }
    if {$cycle != $::cycles} {
        fail "$path: $cycle of $::cycles decisions"
    }
    if {$closest eq ""} {
        fail "$path: no strobe after the first"
    }
    list $bits $closest
}

proc differences {bits reference} {
    set count 0
    set first -
    for {set index 0} {$index < [string length $reference]} {incr index} {
        if {[string index $bits $index] ne [string index $reference $index]} {
            incr count
            if {$first eq "-"} {
                set first $index
            }
        }
    }
    list $count $first
}

# One option set, run $repeats times: {times {points iterations} bits closest}
proc measure {name changes extra folder} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    write_text [file join $folder run.sp] [deck $changes $extra]

    set times {}
    for {set repeat 1} {$repeat <= $::repeats} {incr repeat} {
        set log_path [file join $folder run$repeat.log]
        if {[catch {exec sh -c "cd '$folder' && /usr/bin/time -f 'cpu %U %S' ngspice -b run.sp" 2>@1} log]} {
            write_text $log_path $log
            set problem "ngspice failed"
            regexp -line -nocase {timestep too small; time = \S+} $log problem
            fail "$name: $problem, see $log_path"
        }
        write_text $log_path $log
        if {[regexp -line -nocase {^\s*error|timestep too small|aborted|not a valid|undefined parameter|warning} $log problem]} {
            fail "$name: $problem"
        }
        lappend times [cpu_seconds $log]
        lassign [decisions [file join $folder dac.data]] bits closest
        if {$repeat == 1} {
            set first $bits
        } elseif {$bits ne $first} {
            fail "$name: the repeats decided differently"
        }
    }
    write_text [file join $folder bits.txt] $bits\n
    list [lsort -real $times] [work $log] $bits $closest
}

proc unlike {bits reference} {
    lassign [differences $bits $reference] count first
    expr {$count ? "$count (first at $first)" : "none"}
}

proc main {arguments} {
    global cycles repeats variants
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh benches/int_cost.tcl OUTDIR ?CYCLES?"
    }
    set outdir [file normalize [lindex $arguments 0]]
    if {[llength $arguments] == 2} {
        set cycles [lindex $arguments 1]
        if {![string is integer -strict $cycles] || $cycles < 2} {
            fail "cycles must be a whole number of at least 2, not '$cycles'"
        }
    }
    if {[auto_execok ngspice] eq "" || ![file executable /usr/bin/time]} {
        fail "needs ngspice and /usr/bin/time"
    }

    set results {}
    set failed {}
    foreach {name changes extra} $variants {
        if {[catch {measure $name $changes $extra [file join $outdir $name]} result]} {
            puts stderr $result
            lappend failed $name
            dict set results $name [list failed [string map {"int_cost: " ""} $result]]
        } else {
            dict set results $name $result
            lassign $result times counts bits closest
            puts [format "%s: %s s, closest decision %.3g V at cycle %d" $name $times {*}$closest]
        }
    }

    # decisions against the baseline and against the tightest tolerance
    foreach reference {baseline reltol_1e-5} {
        if {$reference in $failed} {
            fail "$reference failed, so nothing is compared"
        }
    }
    set baseline [lindex [dict get $results baseline] 2]
    set tightest [lindex [dict get $results reltol_1e-5] 2]
    set lines {
        "| Options | Core-seconds, least (greatest) | ms per cycle | Time points per cycle | Iterations per point | Decisions unlike the baseline | Unlike reltol 1e-5 | Closest decision (uV, cycle) |"
        "|---|---|---|---|---|---|---|---|"
    }
    dict for {name result} $results {
        if {[lindex $result 0] eq "failed"} {
            lappend lines "| $name | failed: [lindex $result 1] | | | | | | |"
            continue
        }
        lassign $result times counts bits closest
        lassign $counts points iterations
        lappend lines [format "| %s | %.1f (%.1f) | %.0f | %.0f | %.2f | %s | %s | %.0f, %d |" $name \
            [lindex $times 0] [lindex $times end] [expr {1000.0 * [lindex $times 0] / $cycles}] \
            [expr {double($points) / $cycles}] [expr {double($iterations) / $points}] \
            [unlike $bits $baseline] [unlike $bits $tightest] \
            [expr {1e6 * [lindex $closest 0]}] [lindex $closest 1]]
    }
    write_text [file join $outdir cost.md] [join $lines \n]\n
    puts [join $lines \n]
    if {[llength $failed]} {
        fail "[join $failed {, }] failed"
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
