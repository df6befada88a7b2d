* ==========================================================================
* amp_fixture.inc  amplifier with its timer and loads, static inputs
* ==========================================================================
* The offset bench and the sensitivity bench's amplifier session. The
* search moves VBL and VBLB by alter, behind about 1 kOhm of rppd.
* Precharge ends at 0.15 ns and the enable rises at 0.4 ns; the timer fires
* SAE about half a nanosecond later. Both edges stood 0.7 ns later until
* the offset bench's runs were shortened by as much: SAE moved by exactly
* 0.7 ns, and the searched offsets of the 30 samples at ss_cold and ff_hot
* were compared one by one (design failure log, section 5.6).

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VAMP VAMP 0 {vdd}
VLD  VLD  0 {vdd}
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}

VPRE PRE_IN 0 pwl(0 0 0.05n 0 0.15n {vdd})
VEN  EN_IN  0 pwl(0 0 0.3n  0 0.4n  {vdd})

.include amp_load.inc

* DOUT starts low, so that a read of 1 moves it
.ic v(xol.q)=0 v(xol.qb)={vdd}
