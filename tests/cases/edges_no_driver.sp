Edge case: the stand-in has no ph2b
.param d1=0.1n d2=0.1n ds=0.1n dn=0.1n
.include $ROOT/tests/cases/edges_fake_no_driver.inc
