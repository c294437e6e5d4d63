Settling case: the deck has no node outp
Vn outn 0 0
Vx other 0 1
.control
let tstep = 5n
let tres = 10p
tran 10p 100n 0 10p
.endc
.include $ROOT/benches/settle.inc
.end
