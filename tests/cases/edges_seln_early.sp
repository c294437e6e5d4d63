Edge case: selnb falls 4.6 ns early, 0.1 ns before ph2e rises
.param d1=0.1n d2=0.1n ds=0.1n dn=-4.6n
.include $ROOT/tests/cases/edges_fake.inc
