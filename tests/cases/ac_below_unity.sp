AC case: a gain that never reaches 0 dB from above
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac -0.5
E1 outp 0 inp inn 0.5
Rn outn 0 1
.control
ac dec 50 1 10g
.endc
.include $ROOT/benches/ac_figures.inc
.end
