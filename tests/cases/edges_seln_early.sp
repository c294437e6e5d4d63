Edge case: s6n turns on 4.6 ns early, 0.1 ns before s2
.include $ROOT/tests/cases/edges_fake.inc
.param s6n_on = -4.6n
.include $ROOT/benches/edges.inc
.end
