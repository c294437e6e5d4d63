Device tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at one process corner
.include corner.spice

* corner.spice, written by tables/build.tcl, loads the corner's models,
* places one NMOS and one PMOS per length and body bias, and sets the lists
* that the loops below walk.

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
      save {$m}[id] {$m}[gm] {$m}[gds] {$m}[gmbs] {$m}[vth] {$m}[vdsat]
      save {$m}[cgg] {$m}[cgs] {$m}[cgd] {$m}[cgso] {$m}[cgdo] {$m}[cgbo] {$m}[capbd] {$m}[cbd]
    end
  end
end
save v(gn) v(dn)

foreach celsius $temps
  option temp=$celsius

  * VGS steps 50 mV up to 2.5 V and 250 mV above, VDS 25 mV up to 1 V and
  * 250 mV above. Parts 1 to 4 lie inside 3.0 V and are written once, as the
  * low rows; the 5.5 V table is the low rows and the high ones of parts 5
  * to 8, so the two tables are the same sweep where they overlap.
  foreach part 1 2 3 4 5 6 7 8
    if $part = 1
      dc Vgs 0 2.5 0.05 Vds 0.025 1.0 0.025
    end
    if $part = 2
      dc Vgs 2.75 3.0 0.25 Vds 0.025 1.0 0.025
    end
    if $part = 3
      dc Vgs 0 2.5 0.05 Vds 1.25 3.0 0.25
    end
    if $part = 4
      dc Vgs 2.75 3.0 0.25 Vds 1.25 3.0 0.25
    end
    if $part = 5
      dc Vgs 3.25 5.5 0.25 Vds 0.025 1.0 0.025
    end
    if $part = 6
      dc Vgs 3.25 5.5 0.25 Vds 1.25 3.0 0.25
    end
    if $part = 7
      dc Vgs 0 2.5 0.05 Vds 3.25 5.5 0.25
    end
    if $part = 8
      dc Vgs 2.75 5.5 0.25 Vds 3.25 5.5 0.25
    end
    if $part <= 4
      set rows = low
    else
      set rows = high
    end

    foreach type n p
      foreach l $lengths
        foreach b $bodies
          set m = @m.x{$type}{$l}b{$b}.msky130_fd_pr__{$type}fet_g5v0d10v5

          * Overlap capacitances are reported apart from the intrinsic
          * ones, and the intrinsic cgs, cgd and cbd are negative.
          wrdata {$type}_t{$celsius}_{$rows}_l{$l}.rows v(dn) 0*v(dn)+$b/1000
+           abs({$m}[id])/$width
+           {$m}[gm]/abs({$m}[id])
+           {$m}[gds]/abs({$m}[id])
+           {$m}[gmbs]/abs({$m}[id])
+           {$m}[gm]/(2*pi*({$m}[cgg]+{$m}[cgso]+{$m}[cgdo]+{$m}[cgbo]))
+           abs({$m}[vdsat])
+           abs({$m}[vth])
+           ({$m}[cgg]+{$m}[cgso]+{$m}[cgdo]+{$m}[cgbo])/$width
+           ({$m}[cgso]-{$m}[cgs])/$width
+           ({$m}[cgdo]-{$m}[cgd])/$width
+           ({$m}[capbd]-{$m}[cbd])/$width
        end
      end
    end
  end
  destroy all
end
echo "sweep done"
.endc
.end
