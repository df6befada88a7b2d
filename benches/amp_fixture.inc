* ==========================================================================
* amp_fixture.inc  amplifier with its mux, loads and latch, static inputs
* ==========================================================================
* The offset bench and the sensitivity bench's amplifier session. The
* search moves VBL and VBLB by alter, behind about 1 kOhm of rppd; SAE
* rises once, at 1 ns.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VAMP VAMP 0 {vdd}
VLD  VLD  0 {vdd}
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}

VSAE  SAE_IN  0 pwl(0 0       1n 0       1.1n {vdd})
VSAEN SAEN_IN 0 pwl(0 {vdd}   1n {vdd}   1.1n 0)

.include amp_load.inc

* DOUT starts low, so that a read of 1 moves it
.ic v(xol.q)=0 v(xol.qb)={vdd}
