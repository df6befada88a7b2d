* ==========================================================================
* amp_load.inc  amplifier with its mux, loads, drivers and latch
* ==========================================================================
* Shared by the amplifier's block bench and the offset fixture. The deck
* that includes it gives the sources: VDD, VSS, VLD (the loads' wells),
* VAMP (the amplifier and its latch), BLS and BLBS (the bitline drives)
* and SAE_IN and SAEN_IN (the sense enables).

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

VSEL0 SEL0_IN 0 0
VSEL1 SEL1_IN 0 {vdd}
XBSEL0 SEL0_N SEL0_IN VDD VSS sg13g2_buf_2
XBSEL1 SEL1_N SEL1_IN VDD VSS sg13g2_buf_2
XMUX BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N DL DLB VDD colmux

* data lines, 10 um at 0.2 fF/um
XCDL  DL  VSS cparasitic c=2f
XCDLB DLB VSS cparasitic c=2f

* --------------------------------------------------------------------------
* Sense enable drivers
* --------------------------------------------------------------------------

XBSAE  SAE   SAE_IN  VDD VSS sg13g2_buf_4
XBSAEN SAE_N SAEN_IN VDD VSS sg13g2_buf_4

* seven more amplifiers on the drivers, as gates of the same area
XMLT  VSS SAE   VSS VSS sg13_lv_nmos w=7u    l=0.13u ng=7
XMLR  VLD SAE   VLD VLD sg13_lv_pmos w=4.2u  l=0.13u ng=14
XMLS  VLD SAE_N VLD VLD sg13_lv_pmos w=56u   l=0.3u  ng=28

* enable wires, 8 amplifiers at 4.8 um pitch
XCSAE  SAE   VSS cparasitic c=8f
XCSAEN SAE_N VSS cparasitic c=8f

* --------------------------------------------------------------------------
* Amplifier, latch and flip-flop load
* --------------------------------------------------------------------------

XSA  DL DLB SAE SAE_N SO SOB VAMP VSS sense_amp
XOL  SO SOB DOUT VAMP VSS outlatch

* DOUT wire, 20 um at 0.2 fF/um
XCDOUT DOUT VSS cparasitic c=4f
VCLK CLK 0 0
XFF  Q CLK DOUT VDD VDD VSS sg13g2_dfrbpq_1
