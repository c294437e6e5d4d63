Integrator summing-node and bottom-plate excursions at the largest input, at both ends of the input common mode
.include ota_bias.inc
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/integrator.spice
.include int_phases.inc
.include int_loop.inc

* DC input at -3 dBFS, 0.707 VDD differential, positive at the low end of
* the input common-mode range and negative at the high end. The cell is the
* same with its sides swapped, so the two runs hold both signs at both ends.
.param side=1 cm_end=-0.3
Vinp vinp 0 {vdd / 2 + cm_end + side * 0.3535 * vdd}
Vinn vinn 0 {vdd / 2 + cm_end - side * 0.3535 * vdd}

* The kicks of the first cycles after the start-up are milder than later
* ones. Eight cycles hold at least one whole pattern of the 85 % ones
* density, and the cycle after its lone zero.
.param preroll=4 cycles=8
.csparam tfrom={preroll * period}
.csparam tstop={(preroll + cycles) * period}
.option reltol=1e-4
.control
let tres = 0.5n
set vsum_runs = ( )
foreach side 1 -1
  alterparam side=$side
  if $side > 0
    alterparam cm_end=-0.3
  else
    alterparam cm_end=0.3
  end
  reset
  tran 0.1n $&tstop 0 $&tres
  set vsum_runs = ( $vsum_runs $curplot )
end
.endc
.include vsum.inc
.end
