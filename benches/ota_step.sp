OTA settling in the integrator's feedback network: the 1 V step, and the integrator's largest step out and back at 90 % of the tail current
.include ota_bias.inc
.include ota_cmloop.inc
.include ../cells/ota.spice

Xdut vdd vss sump sumn outp outn ibias vb1 vb2 cmfb ota

* Ci from each output back to the opposite summing node
XCIP outp sumn sky130_fd_pr__cap_mim_m3_1 W={ci_side} L={ci_side}
XCIN outn sump sky130_fd_pr__cap_mim_m3_1 W={ci_side} L={ci_side}

* Cs and Cd per side, each through two switches of 1 kohm
XCSP csp sump sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side}
XCDP cdp sump sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side}
XCSN csn sumn sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side}
XCDN cdn sumn sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side}
RSP drvp csp 2k
RDP drvp cdp 2k
RSN drvn csn 2k
RDN drvn cdn 2k

* CMFB capacitors, comparator input and wiring
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 W={cl_side} L={cl_side}
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 W={cl_side} L={cl_side}

* Summing nodes held at the input common mode until 2 ns, so that the
* operating point is defined. The drive moves each side by amp at 5 ns:
* 1.25 V gives the 1 V step. With back inside the run, it returns at back.
Vreset rst 0 pwl(0 1 2n 1 2.1n 0)
SRP sump vcmi rst 0 hold
SRN sumn vcmi rst 0 hold
.model hold sw vt=0.5 vh=0 ron=10 roff=1e13
.param amp=1.25 back=1
Vdrvp drvp 0 pwl(0 {1.475 - amp / 2} 5n {1.475 - amp / 2} 5.5n {1.475 + amp / 2}
+ {back} {1.475 + amp / 2} {back + 0.5n} {1.475 - amp / 2})
Vdrvn drvn 0 pwl(0 {1.475 + amp / 2} 5n {1.475 + amp / 2} 5.5n {1.475 - amp / 2}
+ {back} {1.475 - amp / 2} {back + 0.5n} {1.475 + amp / 2})

* The largest step is 50 ps. At 10 ps a run on the extracted OTA (about 200
* fingers) took 38 s for a settling time 0.02 to 0.04 ns shorter.
.option reltol=1e-5
.control
let tstep = 5n
let tres = 50p
tran 50p 100n 0 50p
.endc
.include settle.inc

* The integrator's largest step, step_vdd x VDD differential, with the
* mirror fed 90 % of ibias: out from balance at 5 ns, back at 50 ns
.control
alterparam ibias_share = $&ibias_floor
alterparam amp = $&step_amp
alterparam back = 50e-9
reset
tran 50p 95n 0 50p
let tres = 50p
.endc
.include settle_real.inc
.end
