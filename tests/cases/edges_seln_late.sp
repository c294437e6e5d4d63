Edge case: s6n turns off 0.8 ns late, later than s6p
.include $ROOT/tests/cases/edges_fake.inc
.param s6p_off = 0.7n
.param s6n_off = 0.8n
.include $ROOT/benches/edges.inc
.end
