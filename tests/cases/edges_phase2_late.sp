Edge case: phase 2's complement the later one
.param d1=0.1n d2=0.3n ds=0.1n dn=0.1n
.include $ROOT/tests/cases/edges_fake.inc
