OTA operating point: each device's VDS - Vdsat margin, gm and gds
.include ota_bias.inc
.include ../cells/ota.spice

Xdut vdd vss vcmi vcmi outp outn ibias vb1 vb2 cmfb ota

.control
op
let pair_id = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[id])
let pair_gm = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let pair_gds = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let pair_vdsat = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let pair_margin = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - pair_vdsat
let pair_vth = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[vth])
let pair_gmbs = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let pair_cgs = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgs])
let pair_cdb = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cbd])
let pair_csb = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cbs])
let pair_cgd = abs(@m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[cgd])
echo "pair_id = $&pair_id"
echo "pair_gm = $&pair_gm"
echo "pair_gds = $&pair_gds"
echo "pair_vdsat = $&pair_vdsat"
echo "pair_margin = $&pair_margin"
echo "pair_vth = $&pair_vth"
echo "pair_gmbs = $&pair_gmbs"
echo "pair_cgs = $&pair_cgs"
echo "pair_cdb = $&pair_cdb"
echo "pair_csb = $&pair_csb"
echo "pair_cgd = $&pair_cgd"
let ncas_id = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id])
let ncas_gm = @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let ncas_gds = @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ncas_vdsat = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let ncas_margin = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - ncas_vdsat
let ncas_vth = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[vth])
let ncas_gmbs = @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let ncas_cgs = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[cgs])
let ncas_cdb = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[cbd])
let ncas_csb = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[cbs])
let ncas_cgd = abs(@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[cgd])
echo "ncas_id = $&ncas_id"
echo "ncas_gm = $&ncas_gm"
echo "ncas_gds = $&ncas_gds"
echo "ncas_vdsat = $&ncas_vdsat"
echo "ncas_margin = $&ncas_margin"
echo "ncas_vth = $&ncas_vth"
echo "ncas_gmbs = $&ncas_gmbs"
echo "ncas_cgs = $&ncas_cgs"
echo "ncas_cdb = $&ncas_cdb"
echo "ncas_csb = $&ncas_csb"
echo "ncas_cgd = $&ncas_cgd"
let pcas_id = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[id])
let pcas_gm = @m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[gm]
let pcas_gds = @m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[gds]
let pcas_vdsat = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let pcas_margin = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - pcas_vdsat
let pcas_vth = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[vth])
let pcas_gmbs = @m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let pcas_cgs = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[cgs])
let pcas_cdb = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[cbd])
let pcas_csb = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[cbs])
let pcas_cgd = abs(@m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[cgd])
echo "pcas_id = $&pcas_id"
echo "pcas_gm = $&pcas_gm"
echo "pcas_gds = $&pcas_gds"
echo "pcas_vdsat = $&pcas_vdsat"
echo "pcas_margin = $&pcas_margin"
echo "pcas_vth = $&pcas_vth"
echo "pcas_gmbs = $&pcas_gmbs"
echo "pcas_cgs = $&pcas_cgs"
echo "pcas_cdb = $&pcas_cdb"
echo "pcas_csb = $&pcas_csb"
echo "pcas_cgd = $&pcas_cgd"
let load_id = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[id])
let load_gm = @m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[gm]
let load_gds = @m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[gds]
let load_vdsat = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let load_margin = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - load_vdsat
let load_vth = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[vth])
let load_gmbs = @m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[gmbs]
let load_cgs = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[cgs])
let load_cdb = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[cbd])
let load_csb = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[cbs])
let load_cgd = abs(@m.xdut.xm7.msky130_fd_pr__pfet_g5v0d10v5[cgd])
echo "load_id = $&load_id"
echo "load_gm = $&load_gm"
echo "load_gds = $&load_gds"
echo "load_vdsat = $&load_vdsat"
echo "load_margin = $&load_margin"
echo "load_vth = $&load_vth"
echo "load_gmbs = $&load_gmbs"
echo "load_cgs = $&load_cgs"
echo "load_cdb = $&load_cdb"
echo "load_csb = $&load_csb"
echo "load_cgd = $&load_cgd"
let tail_id = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[id])
let tail_gm = @m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[gm]
let tail_gds = @m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[gds]
let tail_vdsat = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let tail_margin = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[vds]) - tail_vdsat
let tail_vth = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[vth])
let tail_gmbs = @m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let tail_cgs = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[cgs])
let tail_cdb = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[cbd])
let tail_csb = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[cbs])
let tail_cgd = abs(@m.xdut.xm9.msky130_fd_pr__nfet_g5v0d10v5[cgd])
echo "tail_id = $&tail_id"
echo "tail_gm = $&tail_gm"
echo "tail_gds = $&tail_gds"
echo "tail_vdsat = $&tail_vdsat"
echo "tail_margin = $&tail_margin"
echo "tail_vth = $&tail_vth"
echo "tail_gmbs = $&tail_gmbs"
echo "tail_cgs = $&tail_cgs"
echo "tail_cdb = $&tail_cdb"
echo "tail_csb = $&tail_csb"
echo "tail_cgd = $&tail_cgd"
let tail_v = v(xdut.tail)
echo "tail_v = $&tail_v"
let cmfb_v = v(cmfb)
echo "cmfb_v = $&cmfb_v"
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"
let vb1_v = v(vb1)
echo "vb1_v = $&vb1_v"
let vb2_v = v(vb2)
echo "vb2_v = $&vb2_v"
.endc
.end
