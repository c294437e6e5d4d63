Edge case: s6n turns off 1.1 ns early, 0.1 ns before s2
.include $ROOT/tests/cases/edges_fake.inc
.param s6n_off = -1.1n
.include $ROOT/benches/edges.inc
.end
