Settling case: the deck has no output node
Vp other 0 pwl(0 0 5n 0 5.5n 1 50n 1 50.5n 0 95n 0)
.control
let tres = 10p
tran 10p 95n 0 10p
.endc
.include $ROOT/benches/settle_real.inc
.end
