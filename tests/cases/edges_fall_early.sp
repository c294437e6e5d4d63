Edge case: s3_low turns off 1.1 ns early, 0.1 ns before s1
.include $ROOT/tests/cases/edges_fake.inc
.param s3_low_off = -1.1n
.include $ROOT/benches/edges.inc
.end
