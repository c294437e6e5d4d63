Swing case: the deck has no node outp
.param vdd=3.0
Rx vid 0 1k
Rn outn 0 1
.include $ROOT/benches/swing_figures.inc
.end
