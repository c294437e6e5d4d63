* Stand-in integrator outputs for the int_steps.inc cases: an adding step
* at 100.5 ns settling with tau_add (tau_high in the second run), a reversal
* at 200.5 ns falling by a fifth of it with tau_rev, a bump of the
* differential output and a common-mode offset
.param run=0 step=1 tau_add=2n tau_high=2n tau_rev=3n rev_share=0.2
.param bump=0 bump_at=150n bump_width=2n cm=0 cm_high=0
.param tau={run > 0.5 ? tau_high : tau_add}
.param offset={run > 0.5 ? cm_high : cm}
Vsupply vdd 0 3.0
Vcmo vcmo 0 1.5
Bsd sd 0 V = {(time >= 100.5n && time < 200.5n ? step * (1 - exp(-(time - 100.5n) / tau)) : 0)
+ + (time >= 200.5n ? step * (1 - rev_share + rev_share * exp(-(time - 200.5n) / tau_rev)) : 0)
+ + (time >= bump_at && time < bump_at + bump_width ? bump : 0)}
Boutp outp 0 V = {1.5 + offset + v(sd) / 2}
Boutn outn 0 V = {1.5 + offset - v(sd) / 2}
.csparam wadd=100n
.csparam wrev=200n
.csparam wlen=80n
.csparam wdac=10n
.csparam wone=50n
.csparam wkick=1n
.csparam swing=0.3414
