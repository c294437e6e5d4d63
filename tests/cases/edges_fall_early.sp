Edge case: ph1b rises 1.1 ns early, 0.1 ns before ph1e falls
.param d1=-1.1n d2=0.1n ds=0.1n dn=0.1n
.include $ROOT/tests/cases/edges_fake.inc
