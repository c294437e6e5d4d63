Edge case: s3_high turns on and off 0.2 ns early, s3_low 0.1 ns
.include $ROOT/tests/cases/edges_fake.inc
.param s3_low_on = -0.1n
.param s3_low_off = -0.1n
.param s3_high_on = -0.2n
.param s3_high_off = -0.2n
.include $ROOT/benches/edges.inc
.end
