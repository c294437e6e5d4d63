Edge case: complements 0.3, 0.1, 0.1 and 0.1 ns late
.param d1=0.3n d2=0.1n ds=0.1n dn=0.1n
.include $ROOT/tests/cases/edges_fake.inc
