* The phases, the integrator and its start-up. The deck drives vinp, vinn,
* selp and seln.
.include phases.inc
.param half = {period / 2}

Xdut vdd vss vinp vinn vdd vss ph1 ph1e ph2 ph2e selp seln outp outn ibias vb1 vb2 vb3 vcmi vcmo integrator

* The operating point leaves the floating nodes near 0 V, and the first
* cycles would be spent starting up. Bench switches hold them at their
* levels for the first 2 ns instead. The levels of vcmi and vb3 are taken at the
* operating point and kept on bench capacitors, because the replicas carry
* a few uA and sag for some 10 ns under the first phase edges.
Vhold hold 0 pwl(0 1 2n 1 2.1n 0)
Vkeep keep 0 pwl(0 1 10p 1 20p 0)
Ecmi cmicopy 0 vcmi 0 1
Eb3 b3copy 0 vb3 0 1
SKCMI cmicopy hcmi keep 0 hold
SKB3 b3copy hb3 keep 0 hold
CKCMI hcmi 0 1n
CKB3 hb3 0 1n
SHSP xdut.sump hcmi hold 0 hold
SHSN xdut.sumn hcmi hold 0 hold
SHBP xdut.bp hcmi hold 0 hold
SHBN xdut.bn hcmi hold 0 hold
SHOP outp vcmo hold 0 hold
SHON outn vcmo hold 0 hold
SHCM xdut.cm hb3 hold 0 hold
SHGP xdut.xcmfb.rgp hb3 hold 0 hold
SHGN xdut.xcmfb.rgn hb3 hold 0 hold
SHRP xdut.xcmfb.rop vcmo hold 0 hold
SHRN xdut.xcmfb.ron vcmo hold 0 hold
.model hold sw vt=0.5 vh=0 ron=10 roff=1e13
