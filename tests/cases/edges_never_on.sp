Edge case: s4 peaks at 0.49 uA, 20.4 kohm
.include $ROOT/tests/cases/edges_fake.inc
.param s4_peak = 0.49
.include $ROOT/benches/edges.inc
.end
