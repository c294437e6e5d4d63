* Edge order at the switches' gates. An edge is its crossing of half the
* supply: on the pins for the NMOS gates and ph1e and ph2e, and on the
* drivers' outputs (xdut.ph1b, ...) for the PMOS gates. Needs a tran run
* over three cycles and the vectors half (V) and start (s), the first
* phase 1's start to look at.
.control
let period = 1 / 12.8meg

* phase 1 from start, phase 2 half a period later, the next phase 1 after it
meas tran on1e when v(ph1e)=$&half rise=1 from=$&start
meas tran on1 when v(ph1)=$&half rise=1 from=$&start
meas tran on1b when v(xdut.ph1b)=$&half fall=1 from=$&start
meas tran off1e when v(ph1e)=$&half fall=1 from=$&start
meas tran off1 when v(ph1)=$&half fall=1 from=$&start
meas tran off1b when v(xdut.ph1b)=$&half rise=1 from=$&start
let start2 = start + period / 2 - 5n
meas tran on2e when v(ph2e)=$&half rise=1 from=$&start2
meas tran on2 when v(ph2)=$&half rise=1 from=$&start2
meas tran on2b when v(xdut.ph2b)=$&half fall=1 from=$&start2
meas tran onsel when v(selp)=$&half rise=1 from=$&start2
meas tran onselb when v(xdut.selpb)=$&half fall=1 from=$&start2
meas tran off2e when v(ph2e)=$&half fall=1 from=$&start2
meas tran off2 when v(ph2)=$&half fall=1 from=$&start2
meas tran off2b when v(xdut.ph2b)=$&half rise=1 from=$&start2
meas tran offsel when v(selp)=$&half fall=1 from=$&start2
meas tran offselb when v(xdut.selpb)=$&half rise=1 from=$&start2
let start3 = start + period - 5n
meas tran next1e when v(ph1e)=$&half rise=1 from=$&start3
meas tran next1 when v(ph1)=$&half rise=1 from=$&start3
meas tran next1b when v(xdut.ph1b)=$&half fall=1 from=$&start3
let start4 = start + 1.5 * period - 5n
meas tran onseln when v(seln)=$&half rise=1 from=$&start4
meas tran onselnb when v(xdut.selnb)=$&half fall=1 from=$&start4
meas tran on2n when v(ph2e)=$&half rise=1 from=$&start4
meas tran offseln when v(seln)=$&half fall=1 from=$&start4
meas tran offselnb when v(xdut.selnb)=$&half rise=1 from=$&start4

* the early phase closes no later than the first top-plate gate of its phase
let first1 = min(on1, on1b)
let first2 = min(min(on2, on2b), min(onsel, onselb))
let lead1 = first1 - on1e
let lead2 = first2 - on2e
let leadn = min(onseln, onselnb) - on2n
let rise_lead_ns = min(min(lead1, lead2), leadn) * 1e9

* and opens before the first of them opens
let last1 = min(off1, off1b)
let lastsel = min(min(offsel, offselb), min(offseln, offselnb) - period)
let last2 = min(min(off2, off2b), lastsel)
let fall_lead_ns = min(last1 - off1e, last2 - off2e) * 1e9

* every gate of one phase is off before any gate of the next turns on;
* seln's phase 2 comes a period after selp's, so its edges move back by one
let end1 = max(max(off1e, off1), off1b)
let endsel = max(max(offsel, offselb), max(offseln, offselnb) - period)
let end2 = max(max(max(off2e, off2), off2b), endsel)
let beginsel = min(min(onsel, onselb), min(onseln, onselnb) - period)
let begin2 = min(min(min(on2e, on2), on2b), beginsel)
let begin1 = min(min(next1e, next1), next1b)
let gap_ns = min(begin2 - end1, begin1 - end2) * 1e9

echo "rise_lead_ns = $&rise_lead_ns"
echo "fall_lead_ns = $&fall_lead_ns"
echo "gap_ns = $&gap_ns"
.endc
