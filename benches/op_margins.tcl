#!/usr/bin/env tclsh
# VDS - Vdsat of the OTA's devices by role, from ngspice's show blocks and the netlist's nets

set cell ota
set instance xdut
set models {sky130_fd_pr__nfet_g5v0d10v5 n sky130_fd_pr__pfet_g5v0d10v5 p}
set blocks {balance swing_high swing_low}

proc fail {message} {
    puts stderr "op_margins: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# netlist: one entry per kit device inside the cell, keyed by its name in show

proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        set line [string trim $line]
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc cell_devices {path} {
    set inside 0
    set found 0
    set devices {}
    foreach line [logical_lines [string tolower [read_text $path]]] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq $::cell} {
            if {$found} {
                fail "$path defines $::cell twice"
            }
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match x* [lindex $fields 0]] || [llength $fields] < 6} {
            continue
        }
        lassign $fields name drain gate source bulk model
        if {![dict exists $::models $model]} {
            continue
        }
        set key "m.$::instance.$name.m$model"
        if {[dict exists $devices $key]} {
            fail "$name is defined twice in subcircuit $::cell in $path"
        }
        dict set devices $key [dict create name $name type [dict get $::models $model] \
            drain $drain gate $gate source $source]
    }
    if {!$found} {
        fail "no subcircuit $::cell in $path"
    }
    if {$inside} {
        fail "subcircuit $::cell in $path has no .ends"
    }
    if {![dict size $devices]} {
        fail "no kit devices in subcircuit $::cell in $path"
    }
    return $devices
}

# role by type and nets; dummies have drain and source on one net
proc role {device} {
    dict with device {}
    if {$drain eq $source} {
        return dummy
    }
    set ends [lsort [list $drain $source]]
    switch -- $type,$gate {
        n,ibias {
            if {$ends eq {tail vss}} {
                return tail
            }
            if {$ends eq {ibias vss}} {
                return mirror
            }
        }
        n,inp - n,inn {
            return pair
        }
        n,vb1 {
            return ncas
        }
        p,vb2 {
            return pcas
        }
        p,cmfb {
            return load
        }
    }
    fail "device $name ($type, drain $drain, gate $gate, source $source) fits no role"
}

# run.log: each block lies between "show NAME" and "show end", and holds
# groups of a device line, a model line and one line per parameter

proc show_blocks {path} {
    set blocks {}
    set block ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set text [string trim $line]
        if {$block eq ""} {
            if {[regexp {^show (\w+)$} $text -> name]} {
                if {$name eq "end"} {
                    fail "$path line $number: show end without a block"
                }
                if {[dict exists $blocks $name]} {
                    fail "$path line $number: a second show block $name"
                }
                set block $name
                set values {}
                set group {}
            }
            continue
        }
        if {$text eq "show end"} {
            foreach {shown figures} $values {
                foreach parameter {vds vdsat} {
                    if {![dict exists $figures $parameter]} {
                        fail "show block $block has no $parameter for $shown"
                    }
                }
            }
            dict set blocks $block $values
            set block ""
            continue
        }
        if {[string match "show *" $text]} {
            fail "$path line $number: show block $block not closed"
        }
        if {$text eq ""} {
            set group {}
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        set first [lindex $fields 0]
        if {$first eq "device"} {
            set group [lrange $fields 1 end]
            foreach shown $group {
                if {[dict exists $values $shown]} {
                    fail "$path line $number: two devices are shown as $shown in block $block"
                }
                dict set values $shown {}
            }
            continue
        }
        if {$first eq "model" && [llength $group]} {
            continue
        }
        if {$first in {vds vdsat} && [llength $group]} {
            set numbers [lrange $fields 1 end]
            if {[llength $numbers] != [llength $group]} {
                fail "$path line $number: [llength $numbers] values for [llength $group] devices"
            }
            foreach shown $group value $numbers {
                if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                    fail "$path line $number: $first of $shown is '$value'"
                }
                dict set values $shown $first $value
            }
            continue
        }
        if {[regexp {^\w+:\s} $text] && ![llength $group]} {
            continue
        }
        fail "$path line $number: cannot read '$text'"
    }
    if {$block ne ""} {
        fail "show block $block in $path not closed"
    }
    return $blocks
}

# show cuts names short, so a shown name must begin exactly one device's name
proc full_name {shown devices} {
    set matches {}
    foreach key [dict keys $devices] {
        if {[string first $shown $key] == 0} {
            lappend matches $key
        }
    }
    if {[llength $matches] == 0} {
        fail "$shown is in no subcircuit $::cell device"
    }
    if {[llength $matches] > 1} {
        fail "$shown may be any of [join $matches {, }]"
    }
    return [lindex $matches 0]
}

# least |VDS| - |Vdsat| of each role in one block
proc block_margins {block values devices} {
    set seen {}
    foreach {shown figures} $values {
        if {![string match "m.$::instance.*" $shown]} {
            continue
        }
        set key [full_name $shown $devices]
        if {[dict exists $seen $key]} {
            fail "[dict get $devices $key name] shown twice in block $block"
        }
        dict set seen $key $figures
    }

    set least {}
    dict for {key device} $devices {
        if {![dict exists $seen $key]} {
            fail "[dict get $device name] is missing from show block $block"
        }
        set role [role $device]
        if {$role in {dummy mirror}} {
            continue
        }
        set figures [dict get $seen $key]
        set margin [expr {abs([dict get $figures vds]) - abs([dict get $figures vdsat])}]
        if {![dict exists $least $role] || $margin < [dict get $least $role]} {
            dict set least $role $margin
        }
    }
    return $least
}

proc need {least role block} {
    if {![dict exists $least $role]} {
        fail "no $role device in show block $block"
    }
    dict get $least $role
}

# run.log and cells.spice of a signoff run folder, or two files given
if {[llength $argv] == 2} {
    lassign $argv log netlist
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
    set netlist [file join $env(SIGNOFF_DIR) cells.spice]
} else {
    fail "give RUN_LOG NETLIST, or set SIGNOFF_DIR"
}
set devices [cell_devices $netlist]
set shown [show_blocks $log]
foreach block $blocks {
    if {![dict exists $shown $block]} {
        fail "no show block $block in $log"
    }
}

# balanced outputs
set least [block_margins balance [dict get $shown balance] $devices]
set figures {}
foreach role {tail pair ncas pcas load} {
    dict set figures ${role}_margin [need $least $role balance]
}
dict set figures least_margin [expr {min([dict get $figures tail_margin], \
    [dict get $figures pair_margin], [dict get $figures load_margin])}]

# swing extremes, both signs
set high [block_margins swing_high [dict get $shown swing_high] $devices]
set low [block_margins swing_low [dict get $shown swing_low] $devices]
foreach role {ncas pcas} {
    dict set figures ${role}_swing_margin [expr {min([need $high $role swing_high], \
        [need $low $role swing_low])}]
}
dict set figures cascode_margin [expr {min([dict get $figures ncas_swing_margin], \
    [dict get $figures pcas_swing_margin])}]

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
