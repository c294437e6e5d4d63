Switch tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at one process corner
.include corner.spice

* corner.spice, written by tables/switch.tcl, loads the corner's models,
* places one NMOS and one PMOS finger with their sources at ground, and sets
* the lists that the loop below walks.

* NMOS gate, drain and body; the PMOS nodes mirror them
Vgs gn 0 0
Vsb sb 0 0
Vds dn 0 0.025
Ebn bn 0 sb 0 -1
Egp gp 0 gn 0 -1
Edp dp 0 dn 0 -1
Ebp bp 0 sb 0 1

.control
set noaskquit
set wr_singlescale
set numdgt = 3

foreach type n p
  set m = @m.x{$type}.msky130_fd_pr__{$type}fet_g5v0d10v5
  save {$m}[id] {$m}[cgg] {$m}[cgso] {$m}[cgdo] {$m}[cgbo]
end
save v(sb)

* VGS and VSB both from 0 to the higher supply; the lower supply's table
* is cut from the same rows
foreach celsius $temps
  option temp=$celsius
  dc Vgs 0 $top $step Vsb 0 $top $step
  foreach type n p
    set m = @m.x{$type}.msky130_fd_pr__{$type}fet_g5v0d10v5
    wrdata {$type}_t{$celsius}.rows v(sb)
+     abs({$m}[id])/(0.025*$width)
+     ({$m}[cgg]+{$m}[cgso]+{$m}[cgdo]+{$m}[cgbo])/$width
  end
  destroy all
end
echo "sweep done"
.endc
.end
