* self-made excerpt: body model without tc1
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param rbody0 = {2000*l/w}
rend1 r0 t1 reshead r = 80
rbody t1 t2 resbody r = {rbody0*(1+0*v(t1,t2))}
rend2 t2 r1 reshead r = 80
.model resbody r tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
