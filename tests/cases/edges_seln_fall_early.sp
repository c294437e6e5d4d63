Edge case: selnb rises 1.1 ns early, 0.1 ns before ph2e falls
.param d1=0.1n d2=0.1n ds=0.1n dn=-1.1n
.include $ROOT/tests/cases/edges_fake.inc
