* ==========================================================================
* amp_outputs.inc  the amplifier, its output latch and DOUT's load
* ==========================================================================
* Part of the amplifier's fixture: amp_load.inc includes it in its place,
* and the sensitivity bench's amplifier sessions include it with SAE and
* SAE_N driven as a nominal run of the whole fixture drove them
* (benches/sens/amp_driven.inc). The deck gives the sources VDD, VSS and VAMP
* (the amplifier and its latch).

* --------------------------------------------------------------------------
* Amplifier, latch and flip-flop load
* --------------------------------------------------------------------------

XSA  DL DLB SAE SAE_N SO SOB VAMP VSS sense_amp
XOL  SO SOB DOUT ISO VAMP VSS outlatch

* DOUT wire, 20 um at 0.2 fF/um
XCDOUT DOUT VSS cparasitic c=4f
VCLK CLK 0 0
XFF  Q CLK DOUT VDD VDD VSS sg13g2_dfrbpq_1
