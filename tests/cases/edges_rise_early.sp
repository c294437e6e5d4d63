Edge case: s4 turns on 0.6 ns early, 0.1 ns before s2
.include $ROOT/tests/cases/edges_fake.inc
.param s4_on = -0.6n
.include $ROOT/benches/edges.inc
.end
