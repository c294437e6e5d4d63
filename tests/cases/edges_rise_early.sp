Edge case: ph2b falls 0.6 ns early, 0.1 ns before ph2e rises
.param d1=0.1n d2=-0.6n ds=0.1n dn=0.1n
.include $ROOT/tests/cases/edges_fake.inc
