Trasens drawn sense amplifier input offset search
* ==========================================================================
* core_offset.sp  offset of the drawn sense amplifier alone
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../cells/sense_amp.sp

* vdd comes from the corner
.csparam vsupply={vdd}
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Supplies and inputs
* --------------------------------------------------------------------------

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VBL  BLS  0 {vdd}
VBLB BLBS 0 {vdd}
VEN  EN   0 pwl(0 0 1n 0 1.05n {vdd})

* bitline through about 1 kOhm of rppd, the mux held closed
XRBL  BLS  DL  VSS rppd w=0.5u l=2u
XRBLB BLBS DLB VSS rppd w=0.5u l=2u
XCBL  DL   VSS cparasitic c=22f
XCBLB DLB  VSS cparasitic c=22f

* --------------------------------------------------------------------------
* Enables from kit cells, each with 20 fF of wire
* --------------------------------------------------------------------------

XBSAE  SAE   EN  VDD VSS sg13g2_buf_4
XISAEN SAE_N SAE VDD VSS sg13g2_inv_2
XCSAE  SAE   VSS cparasitic c=20f
XCSAEN SAE_N VSS cparasitic c=20f

* --------------------------------------------------------------------------
* Amplifier and its latch's input inverters
* --------------------------------------------------------------------------

XSA  DL DLB SAE SAE_N SO SOB VDD VSS sense_amp
XLS  SN  SO  VDD VSS sg13g2_inv_1
XLR  RN  SOB VDD VSS sg13g2_inv_1

* --------------------------------------------------------------------------
* Search, +-120 mV down to 0.06 mV, each call read 3.9 ns into its run (2.9
* ns after the enable, as in the offset bench), at most 10 ps a time step
* --------------------------------------------------------------------------
* Read 2 ns after the enable, every sample at ss_cold, ss_hot and sf_hot
* ended on an undecided call a few millivolts from its trip point, so the
* search stopped short.

.csparam search_v=0.12
.csparam call_s=3.9n
.csparam max_step_s=10p
.csparam step_v=0.1m
.include offset_search.inc

.end
