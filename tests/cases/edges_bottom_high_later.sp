Edge case: s2_high turns on and off 0.2 ns late, s2_low 0.1 ns
.include $ROOT/tests/cases/edges_fake.inc
.param s2_low_on = 0.1n
.param s2_low_off = 0.1n
.param s2_high_on = 0.2n
.param s2_high_off = 0.2n
.include $ROOT/benches/edges.inc
.end
