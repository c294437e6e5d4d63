Swing case: gain 1000 for a positive output, 100 for a negative one
.param vdd=3.0
Bp outp 0 V = {v(vid) > 0 ? 1000 * v(vid) : 100 * v(vid)}
Rn outn 0 1
.include $ROOT/benches/swing_figures.inc
.end
