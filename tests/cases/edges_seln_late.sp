Edge case: selnb rises 0.8 ns late, the latest of phase 2
.param d1=0.1n d2=0.1n ds=0.7n dn=0.8n
.include $ROOT/tests/cases/edges_fake.inc
