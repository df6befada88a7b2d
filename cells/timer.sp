* ==========================================================================
* timer.sp  replica-bitline sense-enable timer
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
* The trip point is set near mid-rail (0.49 to 0.56 VDD over the corners).
* There RBL still falls at its full rate, both devices are in strong
* inversion, and the 0.5 V swing over four replica cells leaves about 200 mV
* of bitline split. The wide PMOS with 0.2 um channels sets the trip and
* keeps its mismatch near 3 mV.
XMDN DET RBL VSS VSS sg13_lv_nmos w=0.5u l=0.2u
XMDP DET RBL VDD VDD sg13_lv_pmos w=2.4u l=0.2u ng=2

* --------------------------------------------------------------------------
* sense enable
* --------------------------------------------------------------------------

* predriver
* the falling edge is the timed one
XMBN1 FIRE_N DET VSS VSS sg13_lv_nmos w=1u l=0.13u
XMBP1 FIRE_N DET VDD VDD sg13_lv_pmos w=1u l=0.13u

* SAE driver
* PMOS drives eight 2 um tail gates and 38 um of wire, about 30 fF
XMSN SAE FIRE_N VSS VSS sg13_lv_nmos w=1u l=0.13u
XMSP SAE FIRE_N VDD VDD sg13_lv_pmos w=5u l=0.13u ng=4

* SAE_N predriver and driver
* rising FIRE and falling SAE_N are timed, the other devices only reset
XMCN FIRE FIRE_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCP FIRE FIRE_N VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMNN SAE_N FIRE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNP SAE_N FIRE VDD VDD sg13_lv_pmos w=1u l=0.13u

* --------------------------------------------------------------------------
* done flag
* --------------------------------------------------------------------------

* taken from SAE, so the wordline cannot end before the amplifiers fire
* sized for one standard-cell input, about 3 fF
XMTN1 SAE_B SAE   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMTP1 SAE_B SAE   VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMTN2 TDONE SAE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMTP2 TDONE SAE_B VDD VDD sg13_lv_pmos w=1u   l=0.13u

.ends timer
