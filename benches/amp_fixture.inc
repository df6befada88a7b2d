* ==========================================================================
* amp_fixture.inc  amplifier with its mux, loads and latch
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and bitlines
* --------------------------------------------------------------------------
* The search moves VBL and VBLB by alter, behind about 1 kOhm of rppd.

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VLD  VLD  0 {vdd}
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}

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
* Sense enable
* --------------------------------------------------------------------------

VSAE  SAE_IN  0 pwl(0 0       1n 0       1.1n {vdd})
VSAEN SAEN_IN 0 pwl(0 {vdd}   1n {vdd}   1.1n 0)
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

XSA  DL DLB SAE SAE_N SO SOB VDD VSS sense_amp
XOL  SO SOB DOUT VDD VSS outlatch

* DOUT wire, 20 um at 0.2 fF/um
XCDOUT DOUT VSS cparasitic c=4f
VCLK CLK 0 0
XFF  Q CLK DOUT VDD VDD VSS sg13g2_dfrbpq_1

* DOUT starts low, so that a read of 1 moves it
.ic v(xol.q)=0 v(xol.qb)={vdd}
