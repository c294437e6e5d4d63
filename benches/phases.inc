* Non-overlapping phases at the block's pins, as the clock generator will
* give them, with 0.5 ns edges and times between mid-edges. The early phases
* ph1e and ph2e rise 0.5 ns ahead of ph1 and ph2 and fall 1 ns ahead. A
* phase-2 NMOS to vss turns on at a lower gate voltage than the bottom-plate
* NMOS on the summing node, so a common rising edge would let the top plate
* move first. The pins keep 2.5 ns between one phase's last edge and the
* next one's first, so that 2 ns remain after the drivers' inverter.
*
* The DAC control raises selp or seln inside the window dacwin, which opens
* 2.5 ns after ph2 and closes with it. At 5.5 V, Cs and Cd stepping together
* would take the summing node below ground before the OTA can slew. A longer
* lag lets the output run ahead with Cs's charge when the DAC reverses it.
.param period = {1 / 12.8meg} edge = 0.5n gap = 2.5n lead = 0.5n lag = 1n dac_lag = 2.5n
.param early_high = {period / 2 - gap - lag}
.param early_width = {early_high - edge}
.param main_width = {early_high + lag - lead - edge}
Vph1e ph1e 0 pulse(0 {vdd} 0 {edge} {edge} {early_width} {period})
Vph1 ph1 0 pulse(0 {vdd} {lead} {edge} {edge} {main_width} {period})
Vph2e ph2e 0 pulse(0 {vdd} {period / 2} {edge} {edge} {early_width} {period})
Vph2 ph2 0 pulse(0 {vdd} {period / 2 + lead} {edge} {edge} {main_width} {period})
Vdacwin dacwin 0 pulse(0 {vdd} {period / 2 + lead + dac_lag} {edge} {edge} {main_width - dac_lag} {period})
