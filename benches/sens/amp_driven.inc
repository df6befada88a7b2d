* ==========================================================================
* amp_driven.inc  amplifier, mux and latch with SAE and SAE_N as recorded
* ==========================================================================
* The sensitivity bench's amplifier offset and delay sessions. Their runs
* move one device of the amplifier or its latch at a time; the timer, the
* replica column and the seven other amplifiers on SAE and SAE_N are the
* same in every run, so these sessions leave them out and drive SAE and
* SAE_N with the waveforms that the session's nominal run of the whole
* fixture (amp_fixture.inc) gave. The session includes those
* two sources, VSAE and VSAEN, from its own folder. A moved device of this
* amplifier changes the load on SAE by under an eighth of it, which is
* left out here.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VAMP VAMP 0 {vdd}
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}

.include ../amp_inputs.inc
.include ../amp_outputs.inc

* DOUT starts low, as in the whole fixture
.ic v(xol.q)=0 v(xol.qb)={vdd}
