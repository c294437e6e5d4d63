# MIM capacitance (sky130_fd_pr__cap_mim_m3_1) at the kit's capacitor corners
#
# The kit writes C = ca (w + dw) (l + dw), with ca and dw set per corner as
# nominal + corner_factor * shift; sign-off runs with corner_factor = 1.

namespace eval gomtra {
    variable mim_models
    array set mim_models {}
}

proc gomtra::mim_model {corner {kit sky130A}} {
    variable mim_models
    if {[info exists mim_models($kit,$corner)]} {
        return $mim_models($kit,$corner)
    }
    if {$corner ni {nom low high}} {
        fail "capacitor corner '$corner' is not nom, low or high"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so the kit's capacitor parameters can't be read"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech combined continuous parameters_cap_$corner.spice]
    if {![file readable $path]} {
        fail "no capacitor parameters for kit $kit at corner $corner: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set model {}
    foreach {name key} {sw_cap_mim_ca area sw_cap_mim_dw grow} {
        set number {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?}
        if {![regexp -line "^\\.param $name = \\{($number)\\+corner_factor\\*($number)\\}" \
                $text -> nominal shift]} {
            fail "$path: no line '.param $name = {nominal+corner_factor*shift}'"
        }
        dict set model $key [expr {$nominal + $shift}]
    }
    set mim_models($kit,$corner) $model
}

# Capacitance in F of a square MIM of side um at a corner
proc gomtra::mim {side corner {kit sky130A}} {
    set model [mim_model $corner $kit]
    set edge [expr {$side + [dict get $model grow] * 1e6}]
    expr {[dict get $model area] * $edge * $edge}
}

# The side in um, on the 0.01 um grid, of a square MIM of capacitance F at
# the nominal corner
proc gomtra::mim_side {capacitance {kit sky130A}} {
    set model [mim_model nom $kit]
    set edge [expr {sqrt($capacitance / [dict get $model area])}]
    expr {round(($edge - [dict get $model grow] * 1e6) * 100) / 100.0}
}
