Edge case: s2_high turns off 1.01 ns late, 0.01 ns after s4
.include $ROOT/tests/cases/edges_fake.inc
.param s2_high_off = 1.01n
.include $ROOT/benches/edges.inc
.end
