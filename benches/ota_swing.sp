OTA differential gain at the output swing the integrator needs
.include ota_bias.inc
.include ota_cmloop.inc
.include ../cells/ota.spice

Xdut vdd vss inp inn outp outn ibias vb1 vb2 cmfb ota

* differential input about the replica common mode
Einp inp vcmi vid 0 0.5
Einn inn vcmi vid 0 -0.5

.include swing_figures.inc
.end
