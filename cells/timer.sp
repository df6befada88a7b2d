* ==========================================================================
* timer.sp  replica-bitline timer and window end
* ==========================================================================

.subckt timer TSTART PRE_N RWL RBL SAE SAE_N TDONE VDD VSS

* --------------------------------------------------------------------------
* replica wordline
* --------------------------------------------------------------------------

* driver
* a copy of the kit's buf_4, so RWL follows TSTART like a real wordline
XMWN1 RWLN TSTART VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMWP1 RWLN TSTART VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2
XMWN2 RWL  RWLN   VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
XMWP2 RWL  RWLN   VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4

* wire
* 38 um at 0.2 fF/um, the length of a real wordline across 16 cells
XCRWL RWL VSS cparasitic c=7.6f

* --------------------------------------------------------------------------
* replica bitline
* --------------------------------------------------------------------------

* precharge
* 1 um restores RBL from ground and drops TDONE within 0.7 ns at ss_cold
XMPRE RBL PRE_N VDD VDD sg13_lv_pmos w=1u l=0.13u

* detector
* The trip point is set near mid-rail (0.49 to 0.56 VDD over the corners),
* where RBL still falls at its full rate and both devices are in strong
* inversion. The wide PMOS with 0.2 um channels sets the trip and keeps its
* mismatch near 3 mV.
XMDN DET RBL VSS VSS sg13_lv_nmos w=0.5u l=0.2u
XMDP DET RBL VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=2

* --------------------------------------------------------------------------
* done flag
* --------------------------------------------------------------------------
* TDONE ends every wordline at its last gate (seventeen NOR2 inputs and
* 20 um of wire, about 80 fF), so its rising edge is the timed one.

XMEN DET_N DET   VSS VSS sg13_lv_nmos w=2u    l=0.13u ng=2
XMEP DET_N DET   VDD VDD sg13_lv_pmos w=1u    l=0.13u
XMTN TDONE DET_N VSS VSS sg13_lv_nmos w=1u    l=0.13u
XMTP TDONE DET_N VDD VDD sg13_lv_pmos w=8u    l=0.13u ng=4

* --------------------------------------------------------------------------
* sense enable
* --------------------------------------------------------------------------
* SAE = nor(TSTART, DET_N). TSTART falls with the wordline, through the
* same kind of gate and a similar load, so SAE rises as the window closes. A read
* whose detector never trips leaves SAE low.

XMSN1 SAE   TSTART VSS  VSS sg13_lv_nmos w=1u  l=0.13u
XMSN2 SAE   DET_N  VSS  VSS sg13_lv_nmos w=1u  l=0.13u
XMSP1 SAEM  DET_N  VDD  VDD sg13_lv_pmos w=6u  l=0.13u ng=4
XMSP2 SAE   TSTART SAEM VDD sg13_lv_pmos w=6u  l=0.13u ng=4

* SAE_N driver
* Rising SAE and falling SAE_N are the timed edges. The 4 um pull-up turns
* the amplifiers' second-stage tails off early in the low half: with 1 um
* they stayed half on for over a nanosecond against the restored DI.
XMNN SAE_N SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNP SAE_N SAE VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

.ends timer
