Device tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at one process corner
.include corner.spice

* corner.spice, written by tables/build.tcl, loads the corner's models,
* places one NMOS and one PMOS per length and body bias, and sets the lists
* that the loops below walk, the VGS and VDS steps among them.

* NMOS gate and drain; the PMOS nodes mirror them below ground
Vgs gn 0 0
Vds dn 0 0.025
Egs gp 0 gn 0 -1
Eds dp 0 dn 0 -1

.control
set noaskquit
set wr_singlescale
set appendwrite
set numdgt = 3

* every operating-point value the rows need
foreach type n p
  foreach l $lengths
    foreach b $bodies
      set m = @m.x{$type}{$l}b{$b}.msky130_fd_pr__{$type}fet_g5v0d10v5
      save {$m}[id] {$m}[gm] {$m}[gds] {$m}[gmbs] {$m}[vth] {$m}[vdsat] {$m}[isub]
      save {$m}[cgg] {$m}[cgs] {$m}[cgd] {$m}[cgso] {$m}[cgdo] {$m}[cgbo] {$m}[capbd] {$m}[cbd]
      save {$m}[css] {$m}[capbs] {$m}[cdg] {$m}[cds]
    end
  end
end
save v(gn) v(dn)

* One dc sweep for each pair of a VGS part and a VDS part, each part with a
* step of its own, all appended to one row file per device type and length
foreach celsius $temps
  option temp=$celsius
  foreach gate $gate_parts
    foreach drain $drain_parts
      dc Vgs $gate Vds $drain

      foreach type n p
        foreach l $lengths
          foreach b $bodies
            set m = @m.x{$type}{$l}b{$b}.msky130_fd_pr__{$type}fet_g5v0d10v5

            * Overlap capacitances are reported apart from the intrinsic
            * ones, and the intrinsic cgs, cgd and cbd are negative.
            wrdata {$type}_t{$celsius}_l{$l}.rows v(dn) 0*v(dn)+$b/1000
+             abs({$m}[id])/$width
+             {$m}[gm]/abs({$m}[id])
+             {$m}[gds]/abs({$m}[id])
+             {$m}[gmbs]/abs({$m}[id])
+             {$m}[gm]/(2*pi*({$m}[cgg]+{$m}[cgso]+{$m}[cgdo]+{$m}[cgbo]))
+             abs({$m}[vdsat])
+             abs({$m}[vth])
+             ({$m}[cgg]+{$m}[cgso]+{$m}[cgdo]+{$m}[cgbo])/$width
+             ({$m}[cgso]-{$m}[cgs])/$width
+             ({$m}[cgdo]-{$m}[cgd])/$width
+             ({$m}[capbd]-{$m}[cbd])/$width
+             ({$m}[cgdo]-{$m}[cdg])/$width
+             {$m}[cds]/$width
+             ({$m}[css]+{$m}[cgso]+{$m}[capbs])/$width
+             abs({$m}[isub])/abs({$m}[id])
          end
        end
      end
      destroy all
    end
  end
end
echo "sweep done"
.endc
.end
