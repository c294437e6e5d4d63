Integrator in an ideal loop for 256 cycles, for the transient cost
.include ota_bias.inc
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/integrator.spice
.include int_phases.inc
.include int_loop.inc

* -3 dBFS sine at bin 7 of 2048
.param fin={7 / (2048 * period)}
Vinp vinp 0 sin({vdd / 2} {0.707 * vdd / 2} {fin})
Vinn vinn 0 sin({vdd / 2} {-0.707 * vdd / 2} {fin})

.param cycles=256 tmax=0.5n
.csparam tstop={cycles * period}
.csparam tmax={tmax}
.control
tran $&tmax $&tstop 0 $&tmax
wrdata dac.data v(selp) v(seln) v(compare)
rusage tranpoints traniter
.endc
.end
