# a stand-in for signoff/integrator.toml in tests/integrator_faults.test
include = "signoff/stand_limits.toml"

[[bench]]
name = "stand"
deck = "stand/stand.sp"

[[spec]]
name = "room"
figure = "stand.room"
min = 0
unit = "V"
about = "a row with a min"
at = {temp = [27, 125], vdd = [3.0, 5.5]}

[[spec]]
name = "offset"
figure = "stand.offset_mv"
min = -50
max = 50
unit = "mV"
about = "a row with both limits"
at = {temp = [27, 125], vdd = [3.0, 5.5]}

[[fault]]
name = "room_past"
patch = "patches/room_past.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "room_inside"
patch = "patches/room_inside.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "room_at"
patch = "patches/room_at.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "offset_past"
patch = "patches/offset_past.patch"
build = "true"
fails = "spec:offset"

[[fault]]
name = "offset_inside"
patch = "patches/offset_inside.patch"
build = "true"
fails = "spec:offset"

[[fault]]
name = "offset_under"
patch = "patches/offset_under.patch"
build = "true"
fails = "spec:offset"

[[fault]]
name = "room_first"
patch = "patches/room_first.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "room_last"
patch = "patches/room_last.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "no_apply"
patch = "patches/no_apply.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "not_deliberate"
patch = "patches/not_deliberate.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "values_gone"
patch = "patches/values_gone.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "values_garbled"
patch = "patches/values_garbled.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "values_nan"
patch = "patches/values_nan.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "point_gone"
patch = "patches/point_gone.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "sim_error"
patch = "patches/sim_error.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "sim_no_verdict"
patch = "patches/sim_no_verdict.patch"
build = "true"
fails = "spec:room"

[[fault]]
name = "build_fails"
patch = "patches/room_past.patch"
build = "echo no netlist; exit 3"
fails = "spec:room"

[[fault]]
name = "build_reads_patch"
patch = "patches/room_past.patch"
build = "grep -q -- -0.001 stand/values.csv && test -L build/tables && test ! -e untracked.txt"
fails = "spec:room"

[[fault]]
name = "no_row"
patch = "patches/room_past.patch"
build = "true"
fails = "spec:nothing"

[[fault]]
name = "not_spec"
patch = "patches/room_past.patch"
build = "true"
fails = "drc"

[[fault]]
name = "sampled_row"
patch = "patches/room_past.patch"
build = "true"
fails = "spec:spread"
