Edge case: s2_high turns off 0.99 ns late, 0.01 ns before s4
.include $ROOT/tests/cases/edges_fake.inc
.param s2_high_off = 0.99n
.include $ROOT/benches/edges.inc
.end
