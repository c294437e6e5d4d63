Edge case: s6p turns off 0.7 ns late, the last of phase 2
.include $ROOT/tests/cases/edges_fake.inc
.param s6p_off = 0.7n
.include $ROOT/benches/edges.inc
.end
