OTA operating point: VDS - Vdsat of every device at balance and at the swing extremes
.include ota_bias.inc
.include ota_cmloop.inc
.include ../cells/ota.spice

Xdut vdd vss inp inn outp outn ibias vb1 vb2 cmfb ota

* differential input about the replica common mode
Einp inp vcmi vid 0 0.5
Einn inn vcmi vid 0 -0.5

* with hold = 1 a DC loop holds the outputs side * 0.3414 VDD apart, the
* integrator's largest swing at -3 dBFS; with hold = 0 both inputs sit on vcmi
.param hold=0 side=1
Eloop vid 0 value = {hold * 1e3 * (side * 0.3414 * vdd - v(outp) + v(outn))}

* benches/op_margins.tcl reads the show blocks between the markers
* and finds each device's role from its nets in the netlist
.control
op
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
echo "show balance"
show m : vds vdsat
echo "show end"

alterparam hold=1
reset
op
echo "show swing_high"
show m : vds vdsat
echo "show end"

alterparam side=-1
reset
op
echo "show swing_low"
show m : vds vdsat
echo "show end"
.endc
.end
