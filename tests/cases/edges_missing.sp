Edge case: phase 2 lists s8, which has no vectors
.include $ROOT/tests/cases/edges_fake.inc
.control
set phase2_top = ( s4 s8 )
.endc
.include $ROOT/benches/edges.inc
.end
