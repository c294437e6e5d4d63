OTA open-loop AC gain with the integrating-phase load
.include ota_bias.inc
.include ota_cmloop.inc
.include ../cells/ota.spice

Xdut vdd vss inp inn outp outn ibias vb1 vb2 cmfb ota

* differential drive at the replica input common mode
Vinp inp vcmi dc 0 ac 0.5
Vinn inn vcmi dc 0 ac -0.5

* integrating-phase load per side: Ci in series with Cs + Cd, plus CMFB, comparator and wiring
XCIP outp lp sky130_fd_pr__cap_mim_m3_1 W={ci_side} L={ci_side}
XCSP lp vcmi sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side}
XCDP lp vcmi sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side}
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 W={cl_side} L={cl_side}
XCIN outn ln sky130_fd_pr__cap_mim_m3_1 W={ci_side} L={ci_side}
XCSN ln vcmi sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side}
XCDN ln vcmi sky130_fd_pr__cap_mim_m3_1 W={cd_side} L={cd_side}
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 W={cl_side} L={cl_side}

* DC path for the nodes between the capacitors, far below 1 Hz in effect
RLP lp vcmi 1g
RLN ln vcmi 1g

.control
op
ac dec 50 1 10g
.endc
.include ac_figures.inc
.end
