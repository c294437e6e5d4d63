Stand-in bench, never simulated: tests/cases/faults/signoff.tcl gives stand/values.csv in its place
.end
