Edge case: s3_low turns off 0.2 ns late, s3_high 0.1 ns
.include $ROOT/tests/cases/edges_fake.inc
.param s3_low_off = 0.2n
.param s3_high_off = 0.1n
.include $ROOT/benches/edges.inc
.end
