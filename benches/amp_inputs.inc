* ==========================================================================
* amp_inputs.inc  the amplifier's bitlines and column mux
* ==========================================================================
* Part of the amplifier's fixture: amp_load.inc includes it in its place,
* and the sensitivity bench's amplifier sessions include it with SAE and
* SAE_N driven as a nominal run of the whole fixture drove them
* (benches/sens/amp_driven.inc). The deck gives the sources VDD, VSS, BLS and BLBS
* (the bitline drives); ISO comes from the latch in amp_outputs.inc.

* --------------------------------------------------------------------------
* Bitlines
* --------------------------------------------------------------------------

* source impedance, about 1 kOhm
XRBL0  BLS  BL0  VSS rppd w=0.5u l=2u
XRBLB0 BLBS BLB0 VSS rppd w=0.5u l=2u
XRBL1  VDD  BL1  VSS rppd w=0.5u l=2u
XRBLB1 VDD  BLB1 VSS rppd w=0.5u l=2u

* bitline loads, 16 cells and 61 um at 0.2 fF/um plus junctions
XCBL0  BL0  VSS cparasitic c=20f
XCBLB0 BLB0 VSS cparasitic c=20f
XCBL1  BL1  VSS cparasitic c=20f
XCBLB1 BLB1 VSS cparasitic c=20f

* --------------------------------------------------------------------------
* Column mux, column 0 selected
* --------------------------------------------------------------------------

XTIE  HI VDD VSS sg13g2_tiehi
XTLO  LO VDD VSS sg13g2_tielo
XBSEL0 SEL0_N LO VDD VSS sg13g2_buf_4
XBSEL1 SEL1_N HI VDD VSS sg13g2_buf_4
XMUX BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N ISO DL DLB VDD colmux

