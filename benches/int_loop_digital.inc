* The comparator and DAC of int_loop.inc as XSPICE gates. The DAC's edges
* follow the DAC window by the bridge's threshold, 0.25 ns, and take 0.5 ns.
Vtie tie 0 1u
Ecompare compare tie outp outn 1
Asign [compare] [positive] sign
.model sign adc_bridge(in_low=0 in_high=0)
Aphases [ph1 dacwin] [clock window] logic
.model logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
Adecide positive clock NULL NULL decision negative flop
.model flop d_dff
Aselp [decision window] selpd gate
Aseln [negative window] selnd gate
.model gate d_and
Adrive [selpd selnd] [selp seln] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n)
