Edge case: s6n turns on the DAC lag and 0.6 ns early, 0.1 ns before s2
.include $ROOT/tests/cases/edges_fake.inc
.param s6n_on = {-dac_lag - 0.6n}
.include $ROOT/benches/edges.inc
.end
