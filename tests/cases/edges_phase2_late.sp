Edge case: s4 turns off 0.3 ns late
.include $ROOT/tests/cases/edges_fake.inc
.param s4_off = 0.3n
.include $ROOT/benches/edges.inc
.end
