Edge case: s3_low turns off 0.3 ns late
.include $ROOT/tests/cases/edges_fake.inc
.param s3_low_off = 0.3n
.include $ROOT/benches/edges.inc
.end
