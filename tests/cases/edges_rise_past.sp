Edge case: s3_high turns on 0.51 ns early, 0.01 ns before s1
.include $ROOT/tests/cases/edges_fake.inc
.param s3_high_on = -0.51n
.include $ROOT/benches/edges.inc
.end
