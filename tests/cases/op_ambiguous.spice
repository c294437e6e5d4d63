* The cells of bench ota_op
* ota with two load units whose names show cuts alike
.subckt ota vdd vss inp inn outp outn ibias vb1 vb2 cmfb
X1 ndn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X2 tail inp ndn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X3 ndp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X4 outn vb1 ndn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X5 ndp vb1 outp vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1
X6 outn vb2 pdn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X7 pdp vb2 outp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
Xload_unit_left_1 pdn cmfb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
Xload_unit_left_2 vdd cmfb pdp vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X10 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=2
X11 vss ibias tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=2
X12 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.305 pd=9.29 as=1.305 ps=9.29 w=9 l=2
X13 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=0 ps=0 w=7.5 l=1
X14 ndn inp ndn vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.0875 pd=7.79 as=0 ps=0 w=7.5 l=1
Cw0 cmfb pdn 8.50154e-15
Cw1 ibias tail 1.02626e-14
.ends
