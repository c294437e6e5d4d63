* self-made excerpt: no tnom, a sheet parameter and split lines
.param sheet = {1500.0+corner_factor*500.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* comment between continuation lines
+ 
.param rbody0 = {sheet*l/w} ;  sheet times squares
rend1 r0 t1 reshead r = 80
rbody t1 t2 resbody r = {rbody0*(1+0*v(t1,t2))}
rend2 t2 r1 reshead r = 80
.model resbody r
+ tc1 = {-1.47e-3-5e-7*sheet}
+ tc2 = 2.7e-6
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
