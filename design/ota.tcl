# Telescopic cascode OTA of the integrator: requirements and choices that
# Gomtra sizes from (tclsh gomtra/gomtra.tcl size design/ota.tcl)

set block ota
set topology telescopic
set kit sky130A
set devices {n nfet_g5v0d10v5 p pfet_g5v0d10v5}

# rows and the margins we size to. Settling is the integrator's largest
# step, 0.341 VDD differential, at the bias generator's floor of 90 % of
# the tail current; the locked row's 1 V step is easier than that at every
# supply.
set gain {min_db 60 margin_db 6}
set settle {max_ns 30 margin 0.2 step_vdd 0.341 error 1e-3 tail_floor 0.9}
set phase_margin {min_deg 60 margin_deg 5}

# the step bench's drive: its edge and the switch resistance in series with
# each of Cs and Cd
set drive {edge_ns 0.5 switch_ohm 2000}

# integrator capacitors per side in F, at the nominal corner. cl is the
# output-load budget: the CMFB's Cc and Cr in the integrating phase (150 fF),
# the comparator's input (50 fF) and the wiring to them (50 fF). The
# integrator now has seven units of Ci, 1.75 pF, which leaves its output room
# under the swing above. The OTA keeps the 1.25 pF network and the 0.341 VDD
# step it was sized for, and int_settle holds the cell's own step.
set capacitors {ci 1.25e-12 cs 0.25e-12 cd 0.25e-12 cl 0.25e-12}

# Wiring of the OTA's layout per side in F, fitted to the extractions of
# six size sets (doc/ota_layout.md): for each node a fixed part and a part
# per unit. The pair's nodes count pair units, at L = 1 um; the row grows
# with the finger pitch, so the sizer scales them by (L + 0.9) / 1.9. The
# output counts cascode units, NMOS and PMOS.
set wiring {
    cascode_source  {2.6e-15 1.97e-15}
    pair_gate_drain {0 0.86e-15}
    input           {0 3.18e-15}
    output          {0 1.6e-15}
}

# largest differential output swing as a share of VDD, and the output
# common-mode reference
set swing 0.341
set vcmo {at_3v0 1.75 slope 0.5}

# least VDS - Vdsat in V: balanced outputs for tail, pair and loads, the
# swing's extremes for the cascodes
set margins {tail 0.2 pair 0.2 load 0.2 ncas 0.1 pcas 0.1}

# the bias generator's current into the mirror diode, and the largest
# step of the tail current that one tail unit may make, as a share of it
set ibias 25e-6
set tail_resolution 0.05

# lengths allowed in um; the mirror takes the tail's
set lengths {pair {1 2} ncas {0.5 0.8 1 2} pcas {0.5 0.8 1 2} load {1 2} tail {2 4}}

# what the layout draws: units of two 5 um fingers, the pair in groups of
# four units for its common centroid, at most 64 units per device
set layout {finger 5 fingers 2 pair_group 4 most 64}

# requirements that stand unmet, each with its reason in signoff/pending
set known_misses {}
