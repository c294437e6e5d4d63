Edge case: s2_high turns on 0.3 ns early
.include $ROOT/tests/cases/edges_fake.inc
.param s2_high_on = -0.3n
.include $ROOT/benches/edges.inc
.end
