* ==========================================================================
* amp_fixture.inc  amplifier with its timer and loads, static inputs
* ==========================================================================
* The offset bench and the sensitivity bench's amplifier session. The
* search moves VBL and VBLB by alter, behind about 1 kOhm of rppd.
* Precharge ends at 0.5 ns and the enable rises at 1 ns; the timer fires
* SAE about half a nanosecond later.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VAMP VAMP 0 {vdd}
VLD  VLD  0 {vdd}
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}

VPRE PRE_IN 0 pwl(0 0 0.5n 0 0.6n {vdd})
VEN  EN_IN  0 pwl(0 0 1n   0 1.1n {vdd})

.include amp_load.inc

* DOUT starts low, so that a read of 1 moves it
.ic v(xol.q)=0 v(xol.qb)={vdd}
