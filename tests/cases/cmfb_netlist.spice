* integrator, OTA and CMFB cut down to what the probe surgery reads
.subckt ota vdd vss inp inn outp outn ibias vb1 vb2 cmfb
XM1 ndn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=24
XM7 outn cmfb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=2 nf=1 m=30
.ends ota
.subckt cmfb vdd vss outp outn cm vcmo vb3 ph1 ph1b ph2 ph2b
XCCP cm outp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=4
XCRP rgp rop sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=1
XC4PP rgp ph2b cm vdd sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1
XCCN outn cm sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=4
XCRN rgn ron sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 m=1
.ends cmfb
.subckt integrator vdd vss vinp vinn vrefp vrefn ph1 ph1e ph2 ph2e selp seln
+ outp outn ibias vb1 vb2 vb3 vcmi vcmo
* OTA with its common-mode feedback on the load gates
Xota vdd vss sumn sump outp outn ibias vb1 vb2 cm ota
Xcmfb vdd vss outp outn cm vcmo vb3 ph1 ph1b ph2 ph2b cmfb
XCIP sump outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=5
XS2PN bp ph2e sump vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 m=2
.ends integrator
