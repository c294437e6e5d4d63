#!/usr/bin/env tclsh
# res_xhigh_po and res_high_po against temperature, ngspice beside the model card

source [file join [file dirname [file normalize [info script]]] common.tcl]

set devices {
    xhigh sky130_fd_pr__res_xhigh_po
    high sky130_fd_pr__res_high_po
}
set width 1
set length 20
set corners {low nom high}
set temperatures {-40 0 27 50 85 125}
set command "tclsh tables/resistors.tcl doc/resistor_tc.md build/tables"

# as sign-off sets them
set deck_parameters {
    MC_MM_SWITCH 0
    MC_PR_SWITCH 0
    corner_factor 1
    process_mc_factor 1
    mismatch_factor 1
}
# res_high_po keeps its coefficient in ngspice, so a smaller move from the
# coldest to the hottest run means the temperature never reached the models
set witness high
set smallest_witness_move 0.01

proc kit_folder {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.tech combined continuous
}

# sw_polycd comes from the FET parameters, and tt holds it at zero
proc model_files {kit corner} {
    set paths {}
    foreach name [list parameters_fet_tt.spice parameters_res_$corner.spice parameters_cap_nom.spice \
            models_global.spice models_resistors.spice models_capacitors.spice] {
        set path [file join $kit $name]
        if {![file readable $path]} {
            error "no $name in $kit for resistor corner $corner"
        }
        lappend paths $path
    }
    return $paths
}

# SPICE text

proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {;.*$} $line "" line
        set line [string trim $line]
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string trim $rest]"
            }
            continue
        }
        if {$line ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# splits "head a = 1 b = {x + y} ..." into the head and a dict of name = value
proc assignments {text} {
    set marks {}
    foreach {whole name} [regexp -all -inline -indices {(?:^|\s)([A-Za-z_]\w*)\s*=(?!=)} $text] {
        set before [string range $text 0 [lindex $name 0]-1]
        set open [regexp -all {[(\{]} $before]
        set close [regexp -all {[)\}]} $before]
        if {$open == $close && [regexp -all ' $before] % 2 == 0} {
            lappend marks [list {*}$name [lindex $whole 1]]
        }
    }
    if {![llength $marks]} {
        return [list [string trim $text] {}]
    }

    set head [string trim [string range $text 0 [lindex $marks 0 0]-1]]
    set pairs {}
    set count [llength $marks]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $marks $index] first last equal
        set stop [expr {$index + 1 < $count ? [lindex $marks $index+1 0] - 1 : "end"}]
        set name [string tolower [string range $text $first $last]]
        dict set pairs $name [string trim [string range $text $equal+1 $stop]]
    }
    list $head $pairs
}

proc read_spice {text} {
    set spice [dict create parameters {} models {} subcircuits {}]
    set inside ""
    foreach line [logical_lines $text] {
        regexp {^(\S+)\s*(.*)$} $line -> word rest
        set word [string tolower $word]
        switch -- $word {
            .subckt {
                lassign [assignments $rest] head pairs
                set inside [string tolower [lindex $head 0]]
                dict set spice subcircuits $inside [dict create \
                    ports [string tolower [lrange $head 1 end]] defaults $pairs \
                    parameters {} models {} elements {}]
            }
            .ends {
                set inside ""
            }
            .param {
                set pairs [lindex [assignments $rest] 1]
                if {$inside eq ""} {
                    dict set spice parameters [dict merge [dict get $spice parameters] $pairs]
                } else {
                    dict set spice subcircuits $inside parameters \
                        [dict merge [dict get $spice subcircuits $inside parameters] $pairs]
                }
            }
            .model {
                if {![regexp {^(\S+)\s+([A-Za-z]+)\s*(.*)$} $rest -> name type body]} {
                    continue
                }
                regexp {^\((.*)\)$} [string trim $body] -> body
                set model [dict create type [string tolower $type] parameters [lindex [assignments $body] 1]]
                set name [string tolower $name]
                if {$inside eq ""} {
                    dict set spice models $name $model
                } else {
                    dict set spice subcircuits $inside models $name $model
                }
            }
            default {
                if {$inside ne "" && [string is alpha [string index $word 0]]} {
                    dict set spice subcircuits $inside elements $word $line
                }
            }
        }
    }
    return $spice
}

# Expressions

namespace eval ::spice_math::tcl::mathfunc {
    # outside Monte Carlo a distribution gives its nominal value
    proc nominal {mean args} {
        return $mean
    }
}

set functions {
    exp exp sqrt sqrt abs abs max max min min log log ln log log10 log10
    floor floor ceil ceil pow pow gauss nominal agauss nominal
}
set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}

# Every token is checked and every number rewritten as a double before expr
# sees the text, so nothing in a model file can run as Tcl.
proc spice_value {expression local global {seen {}}} {
    set rest [string map {\{ ( \} ) ' ""} $expression]
    set code ""
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])(.*)$} \
                $rest -> number suffix rest]} {
            set scale [expr {$suffix eq "" ? 1 : [dict get $::suffixes [string tolower $suffix]]}]
            append code [format (%.17e) [expr {double($number) * $scale}]]
        } elseif {[regexp {^([A-Za-z_]\w*)\s*(\(?)(.*)$} $rest -> name call rest]} {
            set name [string tolower $name]
            if {$call ne ""} {
                if {![dict exists $::functions $name]} {
                    error "cannot evaluate '$expression': unknown function $name"
                }
                append code "[dict get $::functions $name]("
            } else {
                append code [format (%.17e) [parameter_value $name $local $global $seen]]
            }
        } elseif {[regexp {^(\*\*|[-+*/(),])(.*)$} $rest -> operator rest]} {
            append code $operator
        } else {
            error "cannot evaluate '$expression': unexpected '[string range $rest 0 9]'"
        }
    }
    if {$code eq ""} {
        error "cannot evaluate '$expression': it is empty"
    }

    if {[catch {namespace eval ::spice_math [list expr $code]} value]} {
        error "cannot evaluate '$expression' ([lindex [split $value \n] 0])"
    }
    if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
        error "cannot evaluate '$expression': it gives $value"
    }
    return $value
}

proc parameter_value {name local global seen} {
    if {$name in $seen} {
        error "parameter loop through $name"
    }
    lappend seen $name
    if {[dict exists $local $name]} {
        return [spice_value [dict get $local $name] $local $global $seen]
    }
    if {[dict exists $global $name]} {
        return [spice_value [dict get $global $name] {} $global $seen]
    }
    error "unknown parameter $name"
}

# Coefficients of the body resistor, as the model file writes them

proc coefficients {files device width length} {
    set global {}
    dict for {name value} $::deck_parameters {
        dict set global [string tolower $name] $value
    }
    set subcircuits {}
    set models {}
    foreach path $files {
        set spice [read_spice [read_text $path]]
        set global [dict merge $global [dict get $spice parameters]]
        set subcircuits [dict merge $subcircuits [dict get $spice subcircuits]]
        set models [dict merge $models [dict get $spice models]]
    }

    if {![dict exists $subcircuits $device]} {
        error "no subcircuit $device in [join [lmap path $files {file tail $path}] {, }]"
    }
    set subcircuit [dict get $subcircuits $device]
    if {![dict exists $subcircuit elements rbody]} {
        error "$device has no rbody element"
    }
    set line [dict get $subcircuit elements rbody]
    if {![regexp {^\S+\s+(\S+)\s+(\S+)\s+([A-Za-z_][\w.]*)(\s*=)?} $line -> first second model equal] || $equal ne ""} {
        error "$device: rbody names no model"
    }
    set model [string tolower $model]
    if {[dict exists $subcircuit models $model]} {
        set card [dict get $subcircuit models $model parameters]
    } elseif {[dict exists $models $model]} {
        set card [dict get $models $model parameters]
    } else {
        error "$device: no model $model for rbody"
    }

    set local [dict merge [dict get $subcircuit defaults] [list w $width l $length] \
        [dict get $subcircuit parameters]]
    set result [dict create device $device ports [dict get $subcircuit ports] \
        nodes [string tolower [list $first $second]] model $model tnom_source model]
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $card $key]} {
            if {$key ne "tnom"} {
                error "$device: model $model has no $key"
            }
            # ngspice's own nominal temperature
            dict set result tnom 27.0
            dict set result tnom_source default
            continue
        }
        set text [dict get $card $key]
        if {[catch {spice_value $text $local $global} value]} {
            error "$device: $key of model $model: $value"
        }
        dict set result $key $value
    }
    return $result
}

# ngspice deck and log

proc deck_node {short ports node} {
    set index [lsearch -exact $ports $node]
    if {$index == 0} {
        return ${short}_top
    }
    if {$index > 0} {
        return ${short}_bottom
    }
    return x$short.$node
}

proc deck {corner files coefficients temperatures} {
    set lines [list "* res_xhigh_po and res_high_po against temperature, resistor corner $corner"]
    dict for {name value} $::deck_parameters {
        lappend lines ".param $name=$value"
    }
    foreach path $files {
        lappend lines ".include $path"
    }

    # 1 V across, substrate at the low end
    dict for {short card} $coefficients {
        set ports [dict get $card ports]
        set nodes [lmap port $ports {deck_node $short $ports $port}]
        lappend lines "V$short ${short}_top 0 1" "V${short}_bottom ${short}_bottom 0 0" \
            "X$short [join $nodes] [dict get $card device] w=$::width l=$::length"
    }

    lappend lines .control
    foreach temperature $temperatures {
        lappend lines "option temp=$temperature" op "echo \"temperature = $temperature\""
        dict for {short card} $coefficients {
            set ports [dict get $card ports]
            lassign [lmap node [dict get $card nodes] {deck_node $short $ports $node}] first second
            set current "i(v${short}_bottom)"
            lappend lines \
                "let ${short}_total = (v(${short}_top) - v(${short}_bottom)) / $current" \
                "let ${short}_body = (v($first) - v($second)) / $current" \
                "print ${short}_total" "print ${short}_body"
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

set ngspice_errors {^\s*(error|fatal)\y|simulation\(s\) aborted|interrupted due to error|no such vector|not available or has zero length|can't evaluate|failed!}

proc run_ngspice {folder deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    write_text [file join $folder .spiceinit] [spice_init]
    write_text [file join $folder run.sp] $deck

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} log options]
    cd $here
    write_text [file join $folder run.log] $log

    if {$status} {
        set first [lsearch -inline -nocase -regexp [split $log \n] $::ngspice_errors]
        if {$first eq ""} {
            set first [lindex [lsearch -all -inline -regexp [split $log \n] {\S}] end]
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with [lindex $code 2] on [file join $folder run.sp]: [string trim $first]"
        }
        error "ngspice failed on [file join $folder run.sp]: [lindex [split $log \n] 0]"
    }
    return $log
}

proc read_log {log temperatures names} {
    set records {}
    set analysis ""
    set current ""
    foreach line [split $log \n] {
        if {[regexp -nocase $::ngspice_errors $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {Doing analysis at TEMP = (\S+)} $line -> analysis]} {
            continue
        }
        if {[regexp {^\s*temperature = (.*)$} $line -> current]} {
            set current [string trim $current]
            if {$current ni $temperatures} {
                error "ngspice log has an unexpected temperature '$current'"
            }
            if {[dict exists $records $current]} {
                error "ngspice log has $current C twice"
            }
            if {![string is double -strict $analysis] || abs($analysis - $current) > 1e-6} {
                error "ngspice ran at '$analysis' C where $current C was asked"
            }
            dict set records $current {}
            continue
        }
        if {[regexp {^\s*(\w+) = (.*)$} $line -> name value] && $name in $names} {
            set value [string trim $value]
            if {$current eq ""} {
                error "ngspice log has $name before any temperature"
            }
            if {![string is double -strict $value]} {
                error "ngspice log has $name = '$value' at $current C"
            }
            dict set records $current $name $value
        }
    }

    foreach temperature $temperatures {
        if {![dict exists $records $temperature]} {
            error "ngspice log has no result at $temperature C"
        }
        foreach name $names {
            if {![dict exists $records $temperature $name]} {
                error "ngspice log has no $name at $temperature C"
            }
        }
    }
    return $records
}

# Model card

proc model_card {resistance tc1 tc2 tnom temperature} {
    set delta [expr {$temperature - $tnom}]
    expr {$resistance * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}
}

# The heads are plain resistors whose coefficients ngspice applies, so they
# stay as simulated and only the body is taken from the card.
proc card_total {records card short temperature} {
    set tnom [format %g [dict get $card tnom]]
    set total [dict get $records $temperature ${short}_total]
    set body [dict get $records $temperature ${short}_body]
    set head [expr {$total - $body}]
    set body_tnom [dict get $records $tnom ${short}_body]
    expr {$head + [model_card $body_tnom [dict get $card tc1] [dict get $card tc2] \
        [dict get $card tnom] $temperature]}
}

proc simulate {kit build} {
    set names {}
    foreach short [dict keys $::devices] {
        lappend names ${short}_total ${short}_body
    }
    set results {}
    foreach corner $::corners {
        set files [model_files $kit $corner]
        set coefficients {}
        set temperatures $::temperatures
        dict for {short device} $::devices {
            set card [coefficients $files $device $::width $::length]
            dict set coefficients $short $card
            lappend temperatures [format %g [dict get $card tnom]]
        }
        set temperatures [lsort -real -unique $temperatures]
        set log [run_ngspice [file join $build resistors $corner] \
            [deck $corner $files $coefficients $temperatures]]
        dict set results $corner [dict create coefficients $coefficients \
            temperatures $temperatures records [read_log $log $temperatures $names]]
    }
    return $results
}

# Checks

proc check_results {results} {
    foreach corner $::corners {
        if {![dict exists $results $corner]} {
            error "no results for resistor corner $corner"
        }
        set records [dict get $results $corner records]
        dict for {temperature values} $records {
            dict for {short device} $::devices {
                set total [dict get $values ${short}_total]
                set body [dict get $values ${short}_body]
                if {$total <= 0 || $body <= 0} {
                    error "$device at $corner, $temperature C: ngspice gives $total ohm, body $body ohm"
                }
                if {$body > $total} {
                    error "$device at $corner, $temperature C: body $body ohm exceeds the whole $total ohm"
                }
            }
        }

        lassign [span [dict get $results $corner temperatures]] coldest hottest
        set name ${::witness}_total
        set move [expr {[dict get $records $hottest $name] / [dict get $records $coldest $name] - 1}]
        if {abs($move) < $::smallest_witness_move} {
            error [format "[dict get $::devices $::witness] moves %.2f %% from %s to %s C at corner %s in ngspice, so the temperature did not reach the models" \
                [expr {100 * $move}] $coldest $hottest $corner]
        }
    }
}

proc span {values} {
    set sorted [lsort -real $values]
    list [lindex $sorted 0] [lindex $sorted end]
}

# greatest |card / ngspice - 1| over every corner and temperature
proc largest_gap {results short} {
    set gaps {}
    foreach corner $::corners {
        set card [dict get $results $corner coefficients $short]
        set records [dict get $results $corner records]
        foreach temperature $::temperatures {
            set simulated [dict get $records $temperature ${short}_total]
            lappend gaps [expr {abs([card_total $records $card $short $temperature] / $simulated - 1)}]
        }
    }
    lindex [span $gaps] 1
}

# share of the card's body change from cold to hot that ngspice shows
proc body_change {results corner short cold hot} {
    set records [dict get $results $corner records]
    set card [dict get $results $corner coefficients $short]
    set simulated [expr {[dict get $records $hot ${short}_body] / [dict get $records $cold ${short}_body] - 1}]
    set body [dict get $records [format %g [dict get $card tnom]] ${short}_body]
    lassign [lmap key {tc1 tc2 tnom} {dict get $card $key}] tc1 tc2 tnom
    set model [expr {[model_card $body $tc1 $tc2 $tnom $hot] / [model_card $body $tc1 $tc2 $tnom $cold] - 1}]
    if {$model == 0} {
        error "[dict get $card device]: the model card gives the body no change from $cold to $hot C"
    }
    expr {$simulated / $model}
}

# Output

proc figures {results corner short temperature} {
    set records [dict get $results $corner records]
    set card [dict get $results $corner coefficients $short]
    set simulated [dict get $records $temperature ${short}_total]
    set simulated_27 [dict get $records 27 ${short}_total]
    set model [card_total $records $card $short $temperature]
    set model_27 [card_total $records $card $short 27]
    list $simulated $model [expr {$simulated / $simulated_27}] [expr {$model / $model_27}]
}

proc data_text {results} {
    set lines [list \
        "# generated by tables/resistors.tcl; ohm, w = $::width um, l = $::length um, 1 V across" \
        "# device corner temperature ngspice ngspice_body card tc1 tc2 tnom"]
    dict for {short device} $::devices {
        foreach corner $::corners {
            set card [dict get $results $corner coefficients $short]
            set records [dict get $results $corner records]
            foreach temperature [dict get $results $corner temperatures] {
                lappend lines [format "%s %s %s %.3f %.3f %.3f %.6g %.6g %g" $device $corner $temperature \
                    [dict get $records $temperature ${short}_total] \
                    [dict get $records $temperature ${short}_body] \
                    [card_total $records $card $short $temperature] \
                    [dict get $card tc1] [dict get $card tc2] [dict get $card tnom]]
            }
        }
    }
    return "[join $lines \n]\n"
}

proc short_name {device} {
    string map {sky130_fd_pr__ ""} $device
}

proc percent {ratio} {
    format %+.2f [expr {100 * ($ratio - 1)}]
}

proc document {results version} {
    check_results $results
    set lines [list \
        "<!-- generated by tables/resistors.tcl; do not edit, regenerate with: $::command -->" \
        "# Resistor temperature coefficients" "" \
        "The bias generator sets its current with res_xhigh_po, so the resistor's temperature coefficient reaches the current directly (DR-8). This table compares the resistance ngspice simulates with the one the kit's model card gives, for res_xhigh_po and res_high_po at each resistor corner. The generator also writes the figures to `resistors.txt` in its build folder for the own check bias_tc." "" \
        "Each device is $::width um wide and $::length um long, with 1 V across it and its substrate terminal on the low end. The figures come from `$::command`, which runs $version in batch mode, one thread, once per resistor corner. The models are loaded from `\$PDK_ROOT/sky130A/libs.tech/combined/continuous` as sign-off loads them, with the FET corner at tt and the capacitors nominal. The width of res_high_po also takes sw_polycd from the FET parameters, which is zero at tt, sf and fs but not at ss and ff, so sign-off's res_high_po moves slightly with the FET corner as well." "" \
        "The model card value takes the body resistor at its model's tnom as ngspice gives it there and scales it by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, with tc1, tc2 and tnom read from `models_resistors.spice`. The two contact heads are added as ngspice simulates them, because they are plain resistors whose own coefficients ngspice applies. The body of res_xhigh_po is written in the model file as an expression of the voltage across it, while the body of res_high_po is a plain resistor." "" \
        "## Coefficients" "" \
        "| Device | Corner | Body model | tc1 (1/K) | tc2 (1/K^2) | tnom (C) |" \
        "|---|---|---|---|---|---|"]
    dict for {short device} $::devices {
        foreach corner $::corners {
            set card [dict get $results $corner coefficients $short]
            set tnom [format %g [dict get $card tnom]]
            if {[dict get $card tnom_source] eq "default"} {
                append tnom " (ngspice default)"
            }
            lappend lines [format "| %s | %s | %s | %.4g | %.4g | %s |" [short_name $device] \
                $corner [dict get $card model] [dict get $card tc1] [dict get $card tc2] $tnom]
        }
    }

    dict for {short device} $::devices {
        lappend lines "" "## [short_name $device]" "" \
            "| Corner | T (C) | ngspice (kohm) | Model card (kohm) | ngspice / 27 C | Model card / 27 C |" \
            "|---|---|---|---|---|---|"
        foreach corner $::corners {
            foreach temperature $::temperatures {
                lassign [figures $results $corner $short $temperature] simulated model simulated_ratio model_ratio
                lappend lines [format "| %s | %s | %.3f | %.3f | %.4f | %.4f |" $corner $temperature \
                    [expr {$simulated / 1e3}] [expr {$model / 1e3}] $simulated_ratio $model_ratio]
            }
        }
    }

    lassign [span $::temperatures] cold hot
    lappend lines "" "## What the table shows" ""
    dict for {short device} $::devices {
        set name [short_name $device]
        set records [dict get $results nom records]
        set card [dict get $results nom coefficients $short]
        lassign [figures $results nom $short $cold] cold_simulated cold_model cold_simulated_ratio cold_model_ratio
        lassign [figures $results nom $short $hot] hot_simulated hot_model hot_simulated_ratio hot_model_ratio
        set nominal [dict get $records 27 ${short}_total]
        set model_nominal [card_total $records $card $short 27]
        set low [expr {[dict get $results low records 27 ${short}_total] / $nominal}]
        set high [expr {[dict get $results high records 27 ${short}_total] / $nominal}]

        set simulated_values {}
        set model_values {}
        foreach corner $::corners {
            foreach temperature $::temperatures {
                lassign [figures $results $corner $short $temperature] simulated model
                lappend simulated_values [expr {$simulated / $nominal}]
                lappend model_values [expr {$model / $model_nominal}]
            }
        }
        lassign [span $simulated_values] simulated_least simulated_greatest
        lassign [span $model_values] model_least model_greatest

        lappend lines [format "For %s, ngspice shows %.1f %% of the change the model card gives the body resistor from %s to %s C at the nominal corner. There ngspice gives the whole device %.4f and %.4f of its 27 C value at %s and %s C, where the model card gives %.4f and %.4f. A device that follows the model card is %s %% off sign-off's value at %s C and %s %% off at %s C, and at most %.2f %% off over every corner and temperature. The model card's tnom is %g C, and at 27 C it is %s %% off sign-off's value. The low and high corners move the 27 C value by %s %% and %s %%. Over corners and temperature, sign-off sees %.3f to %.3f of the nominal 27 C value and the model card gives %.3f to %.3f." \
            $name [expr {100 * [body_change $results nom $short $cold $hot]}] $cold $hot \
            $cold_simulated_ratio $hot_simulated_ratio $cold $hot $cold_model_ratio $hot_model_ratio \
            [percent [expr {$cold_model / $cold_simulated}]] $cold [percent [expr {$hot_model / $hot_simulated}]] $hot \
            [expr {100 * [largest_gap $results $short]}] [dict get $card tnom] [percent [expr {$model_nominal / $nominal}]] \
            [percent $low] [percent $high] $simulated_least $simulated_greatest $model_least $model_greatest] ""
    }
    set lines [lreplace $lines end end]
    return "[join $lines \n]\n"
}

proc ngspice_version {} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {[catch {exec ngspice -v 2>@1} text] || ![regexp {ngspice-(\d+)} $text version]} {
        error "cannot read the ngspice version from 'ngspice -v'"
    }
    return $version
}

proc main {output build} {
    set version [ngspice_version]
    set results [simulate [kit_folder] $build]
    set text [document $results $version]
    file mkdir $build [file dirname $output]
    write_text [file join $build resistors.txt] [data_text $results]
    write_text $output $text
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tables/resistors.tcl OUTPUT.md BUILD_FOLDER"
        exit 2
    }
    if {[catch {main {*}$argv} message]} {
        puts stderr "resistors: [lindex [split $message \n] 0]"
        exit 1
    }
}
