Edge case: selpb rises 0.7 ns late, later than ph2b
.param d1=0.1n d2=0.1n ds=0.7n dn=0.1n
.include $ROOT/tests/cases/edges_fake.inc
